# The first FVFs rang at 200 to 500 MHz

At typical, each follower alone (XGN and XGP from sources, OUT held) gave 27 % overshoot on GN and
35 % on GP for a 10 mV input step, with GP ringing near 200 MHz. In the closed buffer the shunt
loops' internal nodes swung 2.5 Vpp in the oscillation described in "The buffer oscillated at 100
to 150 MHz".

At 150 uA the follower's gm (0.55 mS) against the output PMOS gate (about 1.1 pF) put the
follower's output pole near 90 MHz, below the shunt loop's crossover (the shunt's gm over its
small internal node capacitance).

The followers run at 300 uA (80u/0.5u PMOS, 24u/0.5u NMOS), and 0.5 pF on each shunt loop's
internal node (CD1, CD2) makes that node dominant (pelad_fvf). Overshoot fell to 8 % on GN and
19 % on GP. GP's remaining overshoot is what Rm-Cm is for (part 2 of the compensation).
