# The buffer oscillated through VMID's follower

Seen: with the reworked core in the buffer, the closed-loop step of the ac bench oscillated at
every load at typical (about 0.8 V peak to peak at 2 pF, 0.16 V at 10 pF, near 240 MHz), while
the broken loop's .ac showed 45 to 90 deg of margin. Probing the step, VMID swung 195 mV, more
than OUT, and FB1 and FB2 followed it. With an ideal 1 nF on VMID the same circuit was quiet.

Cause: VMID came from a flipped-voltage follower, a two-pole loop of its own, lightly damped by
the Ca2 load that it sees through RB2 (notes: VMID rings near 350 MHz). Inside the buffer that
loop and the active-feedback paths through RB form one loop. The open-loop .ac is taken around
the same operating point and cannot show it.

Fix: VMID is driven by a diamond follower (two complementary input followers from the VDD/2
divider drive a complementary output pair), which has no loop, with 10 pF of cap_cmim on VMID.
CB1 returns to VMID instead of VSS, so that a move of VMID reaches both inputs of gma1 alike.
Cost: VMID's impedance at 100 MHz is about 110 Ohm at typical against the 50 Ohm aimed at, and
stays listed.

A diamond with twice the output fingers (about 0.6 mA in the bias block) gave the same
113 Ohm at 100 MHz and 84 Ohm at 1 MHz at typical: the output NMOS follows from VDD with its
body on VSS, so its threshold rises with VMID, it carries little of the current, and VMID sits
about 0.1 V below VDD/2 on the PMOS side's conductance alone. The first sizing was kept.

The impedance at 100 MHz was brought below 50 Ohm later (notes: VMID's diamond follower lost its
output gates near 100 MHz).
