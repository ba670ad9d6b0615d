# wake: the power-down operating point was a transient's end

The wake deck found its operating point only through ngspice's transient fallback at typical,
slow_cold and fast, and at slow gmin stepping converged on the level shifters' metastable point
(LEN, LENB, LHD and LHDB all at 2.85 V, EN_H and ENB_H both near 0 V). At the other corners the
fallback left each latch half set (LEN 2.35 V, LENB 3.3 V at typical) and ENB_H at 13 mV, so the
power-down devices were off at time zero and NB, NC, ABN and VMID sat at 0.05 to 0.4 V until EN_N
rose 0.3 ns later.

Cause, in two parts. The d_cosim bridges give EN, EN_N, HOLD and HOLD_N all low at the operating
point, before Icarus has run, so neither pull-down of a latch is on. This is the bench's doing:
from its first event the sequencer gives EN_N and HOLD_N high. And in power-down the input
stage (TN, TP, SDH, SDL, MIR, the steering replicas), the bias replica stacks (Y1, Y2, Z1, Z2), the
folding nodes and XGN and XGP see only off devices. With the enables driven as the sequencer
drives them, the operating point still fell back to the transient at slow_cold and fast, because
at -40 C those nodes' leakage is below gmin, and at typical the last gmin step needed more than
100 iterations.

Fix: `.ic` holds LEN and LHD at VSS for the operating point, `.option rshunt=1e12` gives every
node 1 TOhm to ground, and `itl1=1000`. Every corner, on the extracted core and on the schematic,
now converges by gmin or source stepping, with ENB_H and HOLDB_H at VDD and every bias line at its
rail, and the deck prints no figure when ENB_H or HOLDB_H is not at VDD at time zero. The wake
time moved by 0.14 to 0.76 ns: the undriven nodes now start the release from their DC levels.
With a 0.25 ns step in place of 0.5 ns the change stays 0.7 ns at typical, so it is not the step.

The circuit leaves those nodes to leakage in power-down, so the wake time depends on how long the
part was off. A switch to its rail on each of them (ENB_H NMOS on TN, SDH, MIR, Y1 and Y2, EN_H PMOS
on TP, SDL, Z1 and Z2) would define them. That change is in pelad_bias and pelad_input and is not
made here.
