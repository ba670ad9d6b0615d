# Extracted core: no operating point

With the extracted core, iq, noise and localloop (10 pF) stopped at typical before any analysis:
dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient fallback
ended with every node at NaN ("Timestep too small; trouble with node gb"). The same decks find
their operating point on the schematic core by dynamic gmin stepping alone.

The two netlists hold the same devices: summed by kind, terminal nets, gate and length, every
transistor's width agrees. Trials on the noise deck's operating point showed the following:

| netlist of the core | gmin stepping | transient fallback |
|---|---|---|
| as extracted | fails | NaN |
| without the six dummies whose four terminals are on one net (X178, X196, X277, X287, X315, X366) | fails | converges |
| without every shorted dummy, wiring capacitors and junction areas | fails | converges |
| fingers turned to one orientation | fails | converges |
| fingers merged into one device per transistor (w and ng summed) | converges | |

So the fully shorted dummies, which Magic extracts with the diffusion area of their whole net
(X178 has as = 131 um2 and ps = 863 um), turn the fallback into NaN, and the split into fingers
alone is enough to defeat gmin stepping. Neither is a fault of the benches. The benches are left
as they are and the rows stay unmeasured on the extracted core until the extraction or the
layout's dummies are settled. Until then the extracted figures were taken by hand, outside
signoff, on the extracted netlist without those six dummies.
