# VMID's diamond follower lost its output gates near 100 MHz

Seen: vmid bench, typical: 167 Ohm at 1 MHz and 112 Ohm at 100 MHz (102 to 112 Ohm at 100 MHz
over the corners, against the row's 50 Ohm). A narrower XVA (2 um), which raised the output
pair's current from 0.24 to about 0.67 mA, brought 1 MHz down to 91 Ohm but left 106 Ohm at
100 MHz. With 30 pF on VMID and no other change the bench read 45 to 49 Ohm, with no margin at
fast, where cap_cmim is smallest.

Cause: the output NMOS XVON has its body on VSS and its source at VMID, so its threshold sits
about 0.13 V above that of XVB, whose fingers it copies. The pair ran at 0.24 mA in place of
the 0.4 mA aimed at, and VMID sat 105 mV below VDD/2. The input followers (0.1 to 0.2 mS at
20 uA) alone hold the output gates, so near 100 MHz the gates follow VMID through Cgs and the
pair's gm is lost there, whatever its current.

Fix: XVA is half as wide (4 um), so that its larger |Vgs| makes up XVON's body effect, and XVB
twice as wide (8 um), which lifts VMID to within 50 mV of VDD/2. The output pair has twice the
fingers and runs at 0.66 mA at typical (0.42 mA more for the bias block). Each output gate
carries 0.5 pF to VSS (XCVA, XCVB), and XCVM is 40 pF. The bench reads 32 to 37 Ohm at 100 MHz
and 56 to 83 Ohm at 1 MHz over the corners. Enable settling rose to 210 to 218 ns, because the
gate capacitors charge from the 20 uA followers. Without XCVA and XCVB the same sizes gave
46 Ohm at 100 MHz at fast.
