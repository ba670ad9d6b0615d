# UGB attempt 2: input tails at 160 uA

The circuit is that of commit f2f89fd (gma tails servoed, before the hold clamps and the trim of
the high steering mirror), with both input tails raised from 120 to 160 uA and the top folding
sources from 350 to 400 uA, so the cascodes keep their current at full steer. The supply rises
by about 0.18 mA, within the headroom under the 6 mA row:

```
-XMNT TN NB VSS VSS sg13_hv_nmos w=24u l=1u ng=12 m=1
-XMPT TP PB VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1
-XMP3 FTM PB VDD VDD sg13_hv_pmos w=280u l=1u ng=35 m=1
-XMP4 FTO PB VDD VDD sg13_hv_pmos w=280u l=1u ng=35 m=1
+XMNT TN NB VSS VSS sg13_hv_nmos w=32u l=1u ng=16 m=1
+XMPT TP PB VDD VDD sg13_hv_pmos w=128u l=1u ng=16 m=1
+XMP3 FTM PB VDD VDD sg13_hv_pmos w=320u l=1u ng=40 m=1
+XMP4 FTO PB VDD VDD sg13_hv_pmos w=320u l=1u ng=40 m=1
```

Fit: `fit/attempt-2-slow.toml`, written by `make fit CORNER=slow` on these sources. gm1 at slow
is 0.529 to 0.645 mS. The model gives 18.0 MHz at 10 pF and a worst margin of 53.5 deg.

Transistors, `signoff sim signoff/pelad.toml ac --corner C --samples 0` on the extracted core:

| corner | UGB at 10 pF (MHz) | worst PM, 2 to 20 pF (deg) |
|---|---|---|
| slow | 17.4 | 53.2 (20 pF) |
| fast | 36.2 | 53.0 (20 pF) |

A third more tail current buys 13 % of UGB at slow, because the pairs sit near moderate
inversion at gm/Id of about 5, and the margin at 20 pF falls below 55 deg. Not kept.
