# UGB attempt 1: input pairs at half their length

The circuit is the one with the gma tails servoed (Cc 0.75 pF, CXN 7 pF, Ca1 1 pF, Ca2 3.9 pF, commit
f2f89fd, before the hold clamps and the trim of the high steering mirror), with
both input pairs at half their length and the same width and tail current, so gm1 rises at no
cost in current:

```
-XMN1 FTO INP TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1
-XMN2 FTM INN TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1
-XMP1 FBO INP TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1
-XMP2 CCS INN TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1
+XMN1 FTO INP TN VSS sg13_hv_nmos w=16u l=1u ng=2 m=1
+XMN2 FTM INN TN VSS sg13_hv_nmos w=16u l=1u ng=2 m=1
+XMP1 FBO INP TP VDD sg13_hv_pmos w=60u l=1u ng=6 m=1
+XMP2 CCS INN TP VDD sg13_hv_pmos w=60u l=1u ng=6 m=1
```

Fit: `fit/attempt-1-slow.toml`, written by `make fit CORNER=slow` on these sources. gm1 at slow
is 0.673 to 0.750 mS over the three levels against 0.467 to 0.545 mS with the original pairs (the fit
of attempt 3, whose input stage is unchanged). The model gives 22.8 MHz at 10 pF and a worst
margin of 49.9 deg (`python -m model.smallsignal notes/ugb/fit/attempt-1-slow.toml`).

Transistors, `signoff sim signoff/pelad.toml ac --corner C --samples 0` on the extracted core:

| corner | UGB at 10 pF (MHz) | worst PM, 2 to 20 pF (deg) |
|---|---|---|
| slow | 21.9 | 50.8 (20 pF) |
| slow_cold | 30.2 | 49.1 (20 pF) |
| fast | 47.2 | 48.4 (20 pF) |

The UGB at slow rises by 42 %, and the margin at 20 pF falls by 6 to 8 deg at every corner,
below the 55 deg of phase_margin. This is the PMP trade: with gma2 unchanged, gma2/gm1 falls
from about 8.9 to 6.3 at slow, and the output pole does not move. Not kept.
