# VMID rings near 350 MHz

Seen: vmid bench, every corner: the impedance peaks above 100 MHz at 423 to 687 Ohm (584 Ohm
near 320 MHz at typical, 687 Ohm near 400 MHz at fast; 769 Ohm at fast, 105 C and 3.0 V), and
VMID rings for about 20 ns after the 1 ns edges of the 0.3 mA test pulses, 18 to 44 mV at the
first swing.
Cause: the follower is a two-pole loop, Y and VMID. Its damping is about
0.5 sqrt(gm1 C_Y / (gm2 C_L)), and the load C_L is mostly Ca2 (3 pF) seen through RB2, whose
zero (about 640 MHz) lies above the resonance. An RC snubber at VMID (40 to 100 Ohm, 2 to 5 pF)
and a faster sense path (a ratio of five, 63 uA more) each lowered the peak by a fifth at most.
A slower sense path (1 pF on G) halved the peak but raised the impedance at 100 MHz to 67 Ohm.
Fix: none yet. Capacitance on Y (0.2 pF to VSS, or 0.1 to 0.2 pF to VMID) pulls the resonance
down into the band and raises the impedance at 100 MHz to 120 to 260 Ohm at slow. More gm in XVF1
works: at 120 uA (VMID then draws 0.42 to 0.46 mA, above its 0.2 to 0.4 mA budget) the peak falls
by about a quarter (436 to 315 Ohm at slow, 673 to 495 Ohm at fast, both read with the hold
closed), and the impedance at 100 MHz to 37 Ohm at slow. XVF1 stays
at 80 uA within the budget; the impedance row holds up to 100 MHz (47 Ohm at slow against 50), and
the peak is listed in signoff/pending.
