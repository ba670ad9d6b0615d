# gma tail servo moved with the supply

Seen: gma bench, typical, first servo (no cascodes): gma2 RB2 read 0.747 at 3.0 V and 0.827 at
3.6 V, and the gma2 tail 687 and 785 uA.
Cause: in the constant-gm loop the PMOS mirror's diode sat at its own Vsg while its output ran
at VDD less the replica's gate, and the degenerated device's drain followed VDD. Channel-length
modulation moved the mirror ratio with VDD, and the loop's current with it.
Fix: both mirror halves are cascoded from PC (XSC1, XSC2) and the degenerated device from NC
(XSBC), so every Vds in the loop is set by a bias line (cells/pelad_bias.spice). gma2 RB2 then
read 0.583 to 0.602 from 3.0 to 3.6 V with the first RS, before RS was set for 0.754.
