# gma2 pair at minimum length: 4 to 5 mV of offset

Seen: gma bench, typical, 30 mismatch samples: sigma(Vos) of the gma2 pair was 3.8 mV at
400u/0.45u, five times the Pelgrom estimate from the kit's threshold mismatch (0.74 mV), so the
pair put 24 uA (1 sigma) into the folding nodes.
Cause: besides the area-scaled threshold term (7 mV um for NMOS, 4.5 mV um for PMOS), the kit
draws each device's length with a 3 nm sigma that does not scale with area. Near 0.45 um that
moves the current factor and the threshold (short-channel roll-off) by far more than the area
term.
Fix: gma2 is 600u/0.6u (cells/pelad_gma.spice). The sizes tried, each pair on a 0.7 mA tail at
typical, with its FB pole taken as gma2/(pi (3 pF + C_FB)) for RB2 = 0.5/gma2 and no CB2:

| W/L (um) | gma2 (mS) | C_FB2 (fF) | sigma(Vos), Pelgrom (mV) | sigma(Vos), 30 samples (mV) | FB2 pole (MHz) |
|---|---|---|---|---|---|
| 300/0.45 | 5.83 | 288 | 0.85 | 3.89 | 564 |
| 400/0.45 | 6.37 | 373 | 0.74 | 5.18 | 601 |
| 400/0.5 | 6.07 | 415 | 0.70 | 2.95 | 566 |
| 450/0.5 | 6.30 | 461 | 0.66 | 2.38 | 579 |
| 500/0.55 | 6.25 | 556 | 0.60 | 1.85 | 558 |
| 500/0.6 | 6.02 | 605 | 0.57 | 0.99 | 532 |
| 600/0.6 | 6.38 | 712 | 0.52 | 0.95 | 549 |
| 600/0.8 | 5.62 | 940 | 0.45 | 0.76 | 454 |
| 800/1.0 | 5.62 | 1503 | 0.35 | 0.56 | 397 |

The gma1 PMOS pair (tail 0.1 mA) stays at 300u/0.45u, since its offset current is small:

| W/L (um) | gma1 (mS) | C_FB1 (fF) | sigma(Vos), Pelgrom (mV) | sigma(Vos), 30 samples (mV) |
|---|---|---|---|---|
| 300/0.45 | 0.95 | 228 | 0.55 | 1.56 |
| 400/0.6 | 0.95 | 379 | 0.41 | 1.22 |
| 500/0.8 | 0.93 | 604 | 0.32 | 0.69 |
| 600/1.0 | 0.93 | 879 | 0.26 | 0.52 |
