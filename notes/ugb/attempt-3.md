# UGB attempt 3: Ca2 of 3.0 pF

The circuit is that of commit f2f89fd (gma tails servoed, before the hold clamps and the trim of
the high steering mirror), with Ca2 cut from 3.9 to 3.0 pF (drawn as a 44.7 um square, and the
core's layout passes DRC and LVS with it), so the PMP path's Miller capacitance gma2 RB2 Ca2
falls and the UGB rises at no cost in current:

```
-XCa2 OUT FB2 cap_cmim w=51u l=51u m=1
+XCa2 OUT FB2 cap_cmim w=44.7u l=44.7u m=1
```

Fit: `fit/attempt-3-slow.toml`, written by `make fit CORNER=slow` on these sources. gm1 at slow
is 0.467 to 0.545 mS, as on the base circuit. The model gives 18.4 MHz at 10 pF and a worst margin of
48.9 deg.

Transistors, `signoff sim signoff/pelad.toml ac --corner C --samples 0` on the extracted core:

| corner | UGB at 10 pF (MHz) | worst PM, 2 to 20 pF (deg) |
|---|---|---|
| slow | 17.8 | 48.3 (20 pF) |
| fast | 37.6 | 48.2 (20 pF) |

The UGB at slow rises by 15 % and the margin at 20 pF falls by 8.6 deg. A smaller Ca2 lowers
Ca2/Ca2' (the gma2 pair's own capacitance at FB2 stays) as well as Ceff, so it costs more margin than
a higher gm1 for the same UGB. Not kept.
