# pMOS input pair carried no current (netlist slip)

Seen: first operating point of the buffer at typical: OUT at 0 V, both summing nodes near 3 V,
the pMOS pair's INN device with Vds = 0 and 4e-14 A.
Cause: when the mirror-side folding node was renamed CCS, the drain of XMP2 kept the old name
FB1, a net that nothing else touched; the pMOS pair's INN side was open.
Fix: XMP2's drain on CCS (cells/pelad_input.spice). The buffer then settled at 1.6503 V for a
1.65 V input.
