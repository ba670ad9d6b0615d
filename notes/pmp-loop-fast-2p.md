# The PMP loop rang at fast, 2 pF

Seen: ac bench at fast, 2 pF, 2.65 V: the closed-loop step rang on, and the open loop crossed
0 dB again at 135 and 175 MHz. The local loop bench gave 35.6 deg for the loop through gma2 at
136 MHz.

Cause: broken at FB2 at fast, 2 pF, 2.65 V, the loop's phase at 136 MHz split into the FB2
high-pass (60 deg left of 90), the folding node (about -19 deg), the output stage and FVF2. FVF2
alone (XGN to GN) lost 31 deg there and peaked by 14 dB near 300 MHz, so the loop's second
crossing sat on FVF2's resonance. A larger CD2 made it worse (48 deg lost at 1 pF). Below the FB2
pole the local gain rises with RB2, which sets the crossing.

Fix: two changes, each measured on the schematic core with the corners' decks.

1. FVF followers at 450 uA with the floating pair doubled (the note 'The floating pair leaves
   saturation at fast'): local loop 33.8 to 46.8 deg at fast, 2 pF, and no ringing.
2. RB2 from 167 to 117 Ohm (gma2 RB2 about 0.75) and Ca2 from 3.0 to 3.9 pF. Ceff falls by a
   tenth, which gives settling at slow back the margin that the non-overlapping steering took.

| circuit | local loop, fast 2 pF (deg) | PM fast 10 pF | PM typ 20 pF | PM slow_cold 20 pF | settling slow (ns) | settling slow_cold (ns) |
|---|---|---|---|---|---|---|
| before both | 33.8 | 58.9 | 51.7 | 36.3 | 60.5 | 54.3 |
| followers, VMID, steering | 42.7 | 60.8 | 59.6 | 56.3 | 61.8 | 40.8 |
| and RB2 117 Ohm, Ca2 3.9 pF | 62.4 | 55.4 | 55.3 | 51.9 | 53.2 | 39.3 |

Tried and not taken: RB2 at 0.5 with Ca2 at 1.8 times (local loop 68 deg, but settling at
slow_cold went from 54 to 63 ns before the steering rework), CXN and CXP at 4 pF (20 pF gains 8
deg, fast 2 pF rings again), and Ca1 at 0.75 pF (PM at 20 pF up by 3 deg, settling at slow 61 ns).
PM at fast, 20 pF stays near 43 deg, the worst load and corner of the phase_margin row.
