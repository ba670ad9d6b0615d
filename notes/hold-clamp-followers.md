# Source-follower hold clamps had no headroom

Tried: each summing node held by a pair of source followers, an NMOS that sources into the node
and a PMOS that sinks from it, their gates from a small replica stack in pelad_bias (a copy of Y2
or Z2 with a diode of each follower's type on either side), switched in their drains by HOLD_H and
HOLDB_H.

Seen in a DC sweep of pelad_bias with HOLD high, before any wake run:

| node | corner | level | clamp gate needed | clamp gate reached |
|---|---|---|---|---|
| XGN, NMOS follower | slow | Y2 2.16 V | about 3.1 V | 2.90 V, Y2's copy 0.30 V low |
| XGP, PMOS follower | slow | Z2 1.07 V | below 0 V | 0.11 V, Z2's copy 0.35 V high |

Cause: the NMOS follower on XGN has its source near 2.2 V and its body at VSS, so its Vgs with the
body effect is about 1 V and its gate must sit above a 3.0 V supply. The PMOS follower on XGP
mirrors the problem at the bottom rail at slow_cold, where Z2 is 0.92 V. The replica stacks went
into triode and the levels they gave were wrong by 0.3 V.

Fix: each clamp is a small differential pair wired as a unity follower (see
`hold-clamp-tail-current.md`). An NMOS pair works for XGN, because its common source sits about
1 V below the node. A PMOS pair works for XGP, because its common source sits 1.0 to 1.35 V above the
node and its tail still has 0.7 V from VDD at slow_cold.
