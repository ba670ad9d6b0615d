# The model in time settled too fast with VMID held ideal

Seen: the first model in time (the network at 1.65 V, the input and gma pairs limited by their
tails, the output devices' law from their sweep) settled the 1.15 to 2.15 V step in 27.7 ns and
the step back in 26.9 ns at typical, against 33.4 ns and 40.6 ns for the transistors. The slew
matched, the last few millivolts did not: the transistors' falling step kept a tail of 2 to
20 mV from 20 to 40 ns after the edge.

Cause: VMID dips by about 40 mV on the falling edge, because (Ca1 + Ca2) times the slew rate runs
through RB1 and RB2 into it, and the diamond follower's output NMOS carries little current.
VMID then recovers over about 20 ns. Ca2 returns to OUT, not to VMID, so while VMID moves gma2
sees a small FB2 - VMID and puts gma2 times that into stage 1, which the loop reads as an input
error. The model held VMID at AC ground.

Fix: VMID is a node of the model in time with its capacitance and the current that its follower
pair sources against VMID, from copies of the two output devices swept in the same run. RB1,
RB2, CB1 and both gma pairs' reference gates return to it. The falling step then took 40.9 ns.
