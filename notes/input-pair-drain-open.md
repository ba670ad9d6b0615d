# pMOS input pair carried no current (netlist slip)

At the buffer's first operating point at typical, OUT sat at 0 V, both summing nodes were near
3 V, and the pMOS pair's INN device had Vds = 0 and 4e-14 A.

When the mirror-side folding node was renamed CCS, the drain of XMP2 kept the old name FB1, a net
that nothing else touched, so the pMOS pair's INN side was open.

XMP2's drain is on CCS (pelad_input). The buffer then settled at 1.6503 V for a 1.65 V input.
