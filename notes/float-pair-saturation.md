# The floating pair leaves saturation at fast

Seen: outstage bench, fast (3.6 V, -40 C): the floating class-AB pair's least margin Vds - Vdsat
was -0.128 V over 3.0 to 3.6 V (typical 0.042 V, slow_cold 0.338 V). At the fast, hot, 3.0 V
crossing it was -0.222 V (make crossings).

Cause: the pair sees the sum of four gate-source voltages less VDD (the architecture, Class-AB
levels), and at fast and 3.6 V the four are smallest while VDD is largest. At fast the pair had
85 mV across it, against a Vdsat of 0.17 V (XMFN) and 0.21 V (XMFP).

Attempts that did not close it:
1. FVF followers at 0.45 V overdrive (M21 14u, M11 48u, replicas 0.47u and 1.6u): the narrow
   replica of M21 sat 46 mV off its copy's Vgs (its threshold differs at that width), which
   halved the output NMOS current in the core bench, and the follower's output pole with the
   output gate rang near 350 MHz inside the buffer.
2. Output pair at 420u/140u (replicas 4.2u and 1.4u): margin -0.080 V at fast.
3. Output pair at 300u/100u (replicas 3u and 1u): margin -0.010 V at fast, but the peak current
   fell to 3.7 mA at slow_cold and the margin at 20 pF fell from 51 to 45 deg at typical, with
   the UGB 2 to 4 MHz lower.
4. Followers at 450 uA with the replica stacks at 20 uA: margin about -0.02 V at fast. A wider
   floating pair on top of it (80u/240u) lowered its Vdsat by 40 mV, but the quiescent current
   fell from 1.67 to 1.46 mA and took the output Vgs down with it, so the margin did not move.
   The replica of M21 was the limit (see "The narrow replica of FVF2's follower").

Fix: both followers run at 450 uA (45 bias units in XMB1 and XMB2), which raises their Vgs by
about 60 mV each and also their gm. The floating pair is twice as wide (XMFN 80u, XMFP 240u). In
pelad_bias the replica of M21 is one 6 um finger of M21 at its current density (110 uA), and the
other replicas run at 20 uA, with XMR1 and XMR4 sized for 1.1 to 1.9 mA of quiescent current over
the corners. The supply current rises by about 0.5 mA (5.0 mA on the worst typical sample).

Outstage bench, schematic core on both sides:

| Corner | float_sat before (V) | after (V) | Iq range before (mA) | after (mA) | Peak source / sink after (mA) |
|---|---|---|---|---|---|
| typ | 0.042 | 0.234 | 0.91 to 1.55 | 1.11 to 1.62 | 10.7 / 13.5 |
| slow | 0.177 | 0.370 | 1.04 to 1.52 | 1.10 to 1.48 | 9.3 / 7.8 |
| slow_cold | 0.338 | 0.593 | 0.65 to 1.22 | 1.07 to 1.61 | 9.5 / 12.3 |
| fast | -0.128 | 0.057 | 0.99 to 1.92 | 1.42 to 1.86 | 11.5 / 17.4 |

The higher XGN costs stage 1's top cascode (XMP6) headroom at slow, where its Vds - Vdsat falls
from 0.18 to 0.09 V. The fast, hot, 3.0 V crossing still misses (-0.124 V at 3.6 V, against
-0.222 V before), because the Vdsat of the floating devices grows when hot. Its quiescent current
peak fell from 2.7 to 1.9 mA.
