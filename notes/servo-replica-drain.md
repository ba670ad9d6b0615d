# gma tail servo low at cold

Seen: gma bench with the cascoded servo: gma2 RB2 read 0.729 at typical but 0.660 at slow_cold
(ss, -40 C) and 0.702 at fast, while gm(XSA) RS of the loop itself moved from 0.916 (slow) to
0.835 (slow_cold).
Cause: the replica XSA was a plain diode, so its drain sat at its gate (0.69 V), while the
cascode held the degenerated device XSB's drain near 0.46 to 0.72 V. The two devices of the loop
saw different Vds, and the difference in their currents at equal Vgs changed with temperature
and process, which the loop read as a change of K.
Fix: XSA gets the same NC-gated cascode as XSB (XSAC), the diode taken at the cascode's drain,
so both drains sit at the same level. gm(XSA) RS then stays within 0.905 to 0.924 over the four
corners, and gma2 RB2 within 0.720 to 0.749 before the tail mirror was mended (the note 'gma2
tail short of the servo at slow_cold').
