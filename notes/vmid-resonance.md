# VMID rings near 350 MHz

Seen: vmid bench, with XVF1 at 80 uA: the impedance peaked above 100 MHz at 423 to 687 Ohm over
the four corners (769 Ohm at fast, 105 C and 3.0 V), the impedance at 100 MHz was 47 Ohm at slow
against the row's 50 Ohm, and VMID rang for about 20 ns after the 1 ns edges of the 0.3 mA test
pulses, 18 to 44 mV at the first swing.
Cause: the follower is a two-pole loop, Y and VMID. Its damping is about
0.5 sqrt(gm1 C_Y / (gm2 C_L)), and the load C_L is mostly Ca2 (3 pF) seen through RB2, whose
zero (about 640 MHz) lies above the resonance. An RC snubber at VMID (40 to 100 Ohm, 2 to 5 pF)
and a faster sense path (a ratio of five, 63 uA more) each lowered the peak by a fifth at most.
A slower sense path (1 pF on G) halved the peak but raised the impedance at 100 MHz to 67 Ohm,
and capacitance on Y (0.2 pF to VSS, or 0.1 to 0.2 pF to VMID) pulled the resonance down into the
band (120 to 260 Ohm at 100 MHz at slow).
Fix, in part: XVF1 runs at 120 uA and XVP is eleven XVG units, so that the source side still
gives 0.32 mA (VMID draws 0.36 to 0.41 mA). The impedance at 100 MHz is 41 Ohm at slow, and the
peak 306 to 641 Ohm (521 Ohm at fast, 105 C and 3.0 V). The ringing stays; it is listed in
signoff/pending.
