# The sequencer's flow stopped at the power grid

The first floorplan sized the core for the synthesised cells (782 um2 of 40 cells, ten of them
flip-flops) at 28.8 by 30.2 um. The flow stopped in pdn.tcl with PDN-0185: insufficient width to
add straps on TopMetal1. A core of 57.6 by 56.7 um stopped the same way on TopMetal2, with 52.9 um
of room for 13.6 um of offset and 40 um of straps.

The platform's grid puts a ring and TopMetal1 and TopMetal2 straps (pitch 75.6 um, offset 13.6 um)
in every block, and it needs about 55 um of core each way for them.

The core is now 57.6 by 64.3 um (about 22 % of it filled), and the flow routes it cleanly. Its
lower left corner lies on a whole row (18.90 um), since the floorplan moves a corner that does not
(IFP-0028).
