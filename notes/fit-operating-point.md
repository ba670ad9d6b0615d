# The fit lost its operating point at 2.65 V

Seen: after the gma tail servo and the hold clamps went in, `make fit` failed at typ and
slow_cold. At 2.65 V dynamic gmin stepping, true gmin stepping, source stepping and the
transient fallback all failed ("Timestep too small; trouble with node gb"), and at 0.65 V the
operating point came only from the transient fallback. slow and fast converged.

Cause: not traced to one node. The same deck with the clamp devices removed failed the same way,
and pull-downs on the clamps' switched-off nodes did not help, so the clamps are not the cause.
Like the wake deck in power-down, the buffer has nodes held only by off devices, whose leakage
is below gmin at some corners.

Fix: the fit's deck (model/fit.py) sets `.option rshunt=1e12 itl1=1000`, as the wake deck does.
With it, dynamic gmin stepping converges at 2.65 V at typ on the first try. The shunt is
1 TOhm on every node, 3.6 pA at most.
