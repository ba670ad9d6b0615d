# outstage: no operating point at full sink drive

The outstage bench stopped in part three on the schematic at typical, before the core was drawn
too. The `op` with the open-loop copy driven to sink (INP 1.45 V, INN 1.85 V, OUT held at 0.3 V)
failed through gmin stepping, source stepping and the transient fallback, and ngspice reported
"Timestep too small; trouble with node gb". The source side converged. The same `op` alone, with
parts one and two left out, failed in the same way.

The open-loop copy starts from a state far from its solution, with stage 1 at its limit and the
output NMOS sinking about 10 mA. A dc sweep of the drive from balance (1.45 V on both inputs) to
1.85 V converges at every point by dynamic gmin stepping, because each point starts from the last.

Part three now reaches each drive by such a sweep and reads the last point, which is the same
operating point that the `op` was asked for. At typical on the schematic the sink side gives
10.1 mA with GN at 1.39 V.
