# Phase margin with gma RB held: the summing-node and PMB capacitors

Seen: with gma1 RB1 and gma2 RB2 held at their typical values over the corners, the old network
(Cc 0.5 pF, CXN and CXP 6 pF, Ca1 0.5 pF) gave 51.9 deg at slow and 53.5 deg at fast at 20 pF,
and the PMP local loop fell to 43.5 deg at fast, 2 pF (row: 45). Before, the local loop held only
because at fast the rsil RB2 was 0.68 of typical and gma2 RB2 was 0.81 of its typical value.

Cause: the PMP local loop crosses near the output pole, p2 = gm3 Ceff/(C_X CL), so its crossing
at 2 pF is ten times p2 at 20 pF. C_X that lifts p2 at 20 pF lifts the local crossing at 2 pF
into the FB2 pole, the top folding nodes and FVF2 by the same factor. Ceff carried by the PMB
path (gma1 RB1 Ca1) lifts p2 without loading FB2.

Fix: Cc 0.75 pF, CXN 7 pF and Ca1 1 pF, the rest as before. Every variant below was run on the
schematic core, with RB1 and RB2 drawn 0.865, 1.005 and 1.233 times as long at slow, slow_cold
and fast, so that gma RB stays at its typical value, before the constant-gm servo of the tails
was built. PM is the worst of the three levels at 20 pF, LL the local_loop_pm bench at fast,
2 pF, and settle the settle bench at slow.

| network (changes from the old one) | PM typ | PM slow | PM slow_cold | PM fast | LL fast | settle slow (ns) |
|---|---|---|---|---|---|---|
| old network | 55.3 |  51.9 |  | 53.5 | 43.5 | 48.8 |
| CXN removed | 67.9 | 66.8 | 66.0 | 68.9 | | |
| CXN 0.3 pF |  | 65.5 |  | 68.3 |  | |
| CXN 1 pF |  | 62.7 |  | 65.7 | 31.4 | |
| CXN 2 pF |  |  |  |  | 23.9 | |
| CXN 3 pF |  |  |  |  | 27.1 | |
| CXN 3.6 pF | 59.8 | 55.3 | 55.4 | 57.6 | | |
| CXN 8 pF, Ca1 1 pF | 58.2 | 56.1 | 56.6 | 58.0 | 50.0 | 55.9 |
| CXN 8 pF, Ca1 1.5 pF |  | 61.4 |  | 63.8 | 46.8 | 65.2 |
| Ca1 1 pF |  | 57.9 |  | 60.3 | 40.2 | |
| Cc 1 pF |  | 52.1 |  | 54.0 | 48.1 | |
| Cc 1 pF, Ca1 0.75 pF |  | 55.1 |  | 57.4 | 44.6 | 48.5 |
| Cc 1 pF, Ca1 1 pF |  | 57.9 |  | 60.6 | 41.6 | 53.0 |
| Cc 1 pF, Ca1 1 pF, RB2 0.8 times |  | 50.3 |  | 52.4 | 66.1 | 57.3 |
| Cc 2.35 pF, Ca1 1 pF |  | 57.9 |  | 61.1 | 15.9 | 53.9 |
| Cc 0.75 pF, CXN 7 pF, Ca1 1 pF (taken) | 59.6 | 56.9 | 57.4 | 59.1 | 47.9 | 52.5 |

With CXN removed, the open loop at fast, 2 pF, 2.65 V crossed 0 dB again at 624 and 654 MHz.
Ca1 above 1 pF slows the step, because gma1's 0.1 mA tail saturates on each edge while Ca1 pulls
FB1 away from VMID (the notes under ugb/ give the PMB-heavy network that the fitted model
prefers). Cc above 1 pF is not predicted by the fitted model, which gave 51 deg for the local
loop where the transistors gave 15.9 deg, and it did not predict the second crossing with CXP
at 3.6 pF either: the bottom folding nodes are missing an element above 30 MHz (the note 'The
sizing network held VMID at AC ground'). Cc and CXP are therefore set on the transistors.

Not taken either: the top folding sources at half length and the same width ratio carried
0.3 mA more each, and at 186u/0.5u they left saturation with 0.5 V across them and the margin at
slow fell to 49.6 deg.
