# Rm's rsil warnings during the operating point

Seen: in the localloop, wake and outstage logs, the rsil of Rm (XRm, between XGP and the Rm-Cm
midpoint RMC) makes the OSDI r3_cmc model print "V(i1,c) / V(i2,c) voltage is greater than
specified by vmax", and ngspice prints "singular matrix: check node xamp.xcore.rmc". Both appear
only while ngspice searches for the operating point (during gmin or source stepping), and in the
decks whose starting point is far from the answer: the broken local loops with their 1 GF and
1 GH elements, the power-down state of the wake bench, and the open-loop full-drive runs.

Cause: the kit's rsil card does not set vmax, so r3_cmc keeps its default of 9.9e9 V
(libs.tech/verilog-a/r3_cmc/r3_cmc.va, parameter vmax). The warning therefore fires only for a
trial point of Newton's method near 1e10 V, never for a physical voltage. RMC is joined to the
rest of the circuit at DC through Rm alone, because Cm is open at DC. At such a trial point the
resistor's velocity-saturation term makes its conductance almost zero, so RMC floats for that
iteration and the matrix is singular there. The stepping then moves on.

Check: at the converged operating point of the buffer at 0.65, 1.65 and 2.65 V (the fit deck of
`make fit CORNER=typ`, with `print v(xamp.xcore.rmc)-v(xamp.xgp)` added), RMC equals XGP within
2e-16 V and no warning is printed. The benches' logs were not checked one by one for an operating point
that failed after these lines.

Fix: none needed. Tying Rm's body elsewhere would not change it, since the trial voltages are
not set by the body. The body stays on VSS, the substrate, as drawn.
