# offset: the sweep's first point fell back to a transient

In the 30 mismatch samples at typical, the offset deck's dc sweep (0.65, 1.65, 2.65 V) found no
operating point at 0.65 V in sample 28: dynamic gmin, true gmin and source stepping failed, and
ngspice took the end of its 10 us transient instead, with no error. That point was not a DC
solution. The steering mirror's input SDH, a diode that carries almost nothing with XMSP off at
0.65 V, was at 0.244 V where an `op` at the same level gives 0.118 V, and the offset read
-4.773 mV against -5.035 mV. Sample 6 needed source stepping. The four corners without mismatch
converged by gmin stepping.

An `op` from scratch at each level mended the samples, but on the schematic at fast the `op` at
0.65 V found no operating point at all ("Timestep too small; trouble with node gb"), where the
sweep had converged.

Fix: two sweeps start at 1.65 V, one to 0.65 V and one to 2.65 V, so that each outer level starts
from the mid level's solution. Every run then converges by gmin stepping: the four corners on the
extracted core and on the schematic, and the 30 samples at typical. The figures agree with the
old sweep's to within 0.06 uV where that had converged. offset_swing reads 11.858 mV at 3 sigma
(11.865 mV before), because sample 28's swing is now 1.303 mV (1.146 mV before).
