# Power-down current of 72.5 uA at fast, 105 C

Seen: pd bench (clock stopped, IBIAS from VDD through a compliance-limited source), fast corner
at 105 C: 72.5 uA from VDD against the 2 uA row; 41.9 uA at typical, 105 C.
Cause: in off, pelad_bias pulled ABP to VDD. ABP is the drain of the replica XMR6, a PMOS whose
well sits at its source Y2; with Y2 low, the drain-to-well junction conducted and the current ran
down the stack XMR6, XMR5, XMR4 to VSS.
Fix: ABP is pulled to VSS in off (an NMOS on ENB_H, cells/pelad_bias.spice); the floating PMOS is
then on, which is harmless with every source of current off. pd at fast, 105 C: 0.031 uA.
