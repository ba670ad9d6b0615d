# Power-down current of 72.5 uA at fast, 105 C

The pd bench (clock stopped, IBIAS from VDD through a compliance-limited source) drew 72.5 uA from
VDD at the fast corner and 105 C, against the 2 uA row, and 41.9 uA at typical, 105 C.

In off, pelad_bias pulled ABP to VDD. ABP is the drain of the replica XMR6, a PMOS whose well sits
at its source Y2. With Y2 low, the drain-to-well junction conducted and the current ran down the
stack XMR6, XMR5, XMR4 to VSS.

ABP is pulled to VSS in off by an NMOS on ENB_H (pelad_bias). The floating PMOS is then on, which
is harmless with every source of current off. pd at fast, 105 C, reads 0.031 uA.
