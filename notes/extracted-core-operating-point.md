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
alone is enough to defeat gmin stepping. Neither is a fault of the benches, and the benches are
left as they are.

Through signoff at typical, ac_comp_removed finds all eight operating points by source stepping.
fit finds those at 0.65 and 1.65 V and fails at 2.65 V. outstage fails at the first point of its
supply sweep (VDD 3.0 V), runs its transient, and in part three settles into a state with no
output current (0.01 nA, GP at 1.645 V) before the sink sweep fails. localloop fails at 2.65 V,
and at 1.65 V and 20 pF the loop gain is noise. Run by hand on the netlist without the six
dummies, noise and fit complete, while outstage and localloop (2.65 V) fail as before. The rows on
the extracted core stay unmeasured until the extraction or the layout's dummies and the
operating point of the split core are settled.
