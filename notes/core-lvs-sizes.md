# Core LVS: the compensation network's sizes differ from the drawing

`signoff extract signoff/pelad_core.toml pelad_core` fails its match after the compensation
network was resized in spice/pelad_core.spice. netgen reports Ca1 at 334.89 um2 in the schematic
and 331.24 um2 in the layout, CB1 665.64 against 655.36, Ca2 1998.1 against 2025, RB1 142.9 um
long against 140 um and RB2 95.4 um against 93 um. layout/pelad_core.tcl still holds the earlier
values (Ca1 18.2 um, CB1 25.6 um, Ca2 45 um, RB1 140 um, RB2 93 um).

`signoff sim` simulates the extracted netlist all the same, with the layout's values, so the
benches' extracted figures are those of the drawn sizes until layout/pelad_core.tcl follows the
schematic. The drawing is to be updated with the sizes that the resizing settles on.
