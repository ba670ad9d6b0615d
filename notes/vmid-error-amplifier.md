# VMID from a two-stage error amplifier was inductive from a few MHz

Seen: vmid bench, typical: 6.7 Ohm at 1 MHz but 29 Ohm at 10 MHz and 352 Ohm at 100 MHz, with a
peak of 693 Ohm near 140 MHz.
Cause: the first VMID was a PMOS pair with an NMOS mirror driving a class-AB output (an op-amp
follower). Its output impedance rises as L = C_Y/(gm_pair gm_out) above the loop's dominant pole,
and the pair's drain, the mirror pole and the output gate put about 0.2 pF and an extra pole on
Y, so L was about 0.46 uH.
Fix: VMID is a flipped-voltage follower (cells/pelad_bias.spice): the sensing PMOS XVF1 has
VMID on its source, so one high-impedance node (Y) sits in the loop and XVF1's gm also damps
VMID directly. An NMOS-input version with a PMOS shunt was tried on the way and gave 126 Ohm at
100 MHz, since the PMOS shunt ran at a gm/Id of 5; the NMOS shunt XVN is kept.
