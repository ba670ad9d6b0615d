# The floating pair leaves saturation at fast

Seen: outstage bench, fast (3.6 V, -40 C): the floating class-AB pair's least margin Vds - Vdsat
is -0.128 V over 3.0 to 3.6 V (typical 0.042 V, slow_cold 0.338 V); at the fast, hot, 3.0 V
crossing it is -0.222 V (make crossings).

Cause: the pair sees the sum of four gate-source voltages less VDD (the architecture, Class-AB
levels), and at fast and 3.6 V the four are smallest while VDD is largest.

Attempts:
1. FVF followers at 0.45 V overdrive (M21 14u, M11 48u, replicas 0.47u and 1.6u): the narrow
   replica of M21 sat 46 mV off its copy's Vgs (its threshold differs at that width), which
   halved the output NMOS current in the core bench, and the follower's output pole with the
   output gate rang near 350 MHz inside the buffer.
2. Output pair at 420u/140u (replicas 4.2u and 1.4u): margin -0.080 V at fast.
3. Output pair at 300u/100u (replicas 3u and 1u): margin -0.010 V at fast, but the peak current
   fell to 3.7 mA at slow_cold and the margin at 20 pF fell from 51 to 45 deg at typical, with
   the UGB 2 to 4 MHz lower.

The buffer keeps the 600u/200u pair; the float_sat row stays listed. The architecture's fallback,
a minimum selector driving ABN and ABP from replicas of the output devices, is not built.
