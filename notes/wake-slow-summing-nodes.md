# wake missed at slow: the summing nodes started the release from the bottom rail

Seen: after CXN went from 6 to 7 pF and Cc from 0.5 to 0.75 pF for the phase margin, the wake row
read 1007.8 ns at slow and ready_margin -2.4 ns. During the hold (output pair parked, loop open,
input 2.65 V, OUT at 0.57 V), XGN sat at 0.13 V and XGP at 0.12 V, against quiescent levels of
2.12 and 1.11 V. When HOLD fell, OUT went to VDD and stayed there until about 1150 ns, because XGN
climbed only about 15 mV/ns into CXN and Cc. OUT came within 1 mV at 1213 ns.

Cause: stage 1 stays up in the hold with its inputs 2 V apart, so it saturates and pulls both
summing nodes to the bottom rail. The larger compensation capacitors made the climb back slower.

Fix: the hold clamps of the plan (review R13), placed in pelad_bias, which gains the ports XGN and
XGP. The compensation network is unchanged. During the hold, XGN is held on a copy of Y2 and XGP on
a copy of Z2 by two unity-follower pairs that can source and sink 0.4 mA. Outside the hold every
node of the clamps is held at a rail, with the pair device on each summing node off. The designs
that were tried on the way are in `hold-clamp-followers.md` and `hold-clamp-tail-current.md`.

With the clamps (schematic of pelad_input and pelad_bias, extracted core, 10 pF):

| row | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| wake (at most 1000 ns) | 913.5 | 934.2 | 907.2 | 899.7 |
| ready_margin (at least 0 ns) | 91.9 | 71.2 | 98.3 | 105.7 |

In the hold at slow, XGN now sits at 2.04 V and XGP at 1.00 V. After the release OUT rises to its
final value with 5 to 7 mV of overshoot at every corner, and it stays at least 0.34 V below
VDD. What is left of the wake time after the rise is the amplifier's own release, which moves NB,
PB, Y2 and Z2 by 30 to 150 mV, and those lines recover with a time constant of about 30 ns.
