# The first FVFs rang at 200 to 500 MHz

Seen: typical, each follower alone (XGN, XGP from sources, OUT held): a 10 mV input step gave
27 % overshoot on GN and 35 % on GP, GP ringing near 200 MHz; in the closed buffer the shunt
loops' internal nodes swung 2.5 Vpp in the oscillation of local-loop-oscillation.md.
Cause: at 150 uA the follower's gm (0.55 mS) against the output PMOS gate (about 1.1 pF) put
the follower's output pole near 90 MHz, below the shunt loop's crossover (gm of the shunt over
its small internal node capacitance).
Fix: followers at 300 uA (80u/0.5u PMOS, 24u/0.5u NMOS) and 0.5 pF on each shunt loop's internal
node (CD1, CD2), which makes that node dominant (cells/pelad_fvf.spice). Overshoot fell to 8 %
(GN) and 19 % (GP); GP's remaining overshoot is what Rm-Cm is for (part 2).
