# Phase margin short at 20 pF at ff and 3.0 V, in both pair handovers

Seen: the handover bench (the ac bench's open loop in 0.05 V steps across both pair handovers,
INP through 50 Ohm, 20 pF) at ff devices, bcs passives and 3.0 V reads, on the circuit of
029bf56:

| INP (V) | 0.95 | 1.0 | 1.05 | 1.1 | 1.65 | 1.85 | 1.9 | 1.95 | 2.0 | 2.05 |
|---|---|---|---|---|---|---|---|---|---|---|
| -40 C | 54.81 | 54.52 | 54.52 | 54.85 | 55.86 | 54.36 | 54.08 | 54.05 | 54.32 | 54.95 |
| 105 C | 55.78 | 55.58 | 55.56 | 55.73 | 56.71 | 55.36 | 55.11 | 54.98 | 55.01 | 55.22 |

The row is 55 deg. Between the handovers the margin is 56.0 to 56.4 deg at -40 C, so neither dip
may take more than about 1 deg. The ac crossing run had left ff at 3.0 V, -40 C out, and its
0.25 V grid stepped over the floor of the dip at 105 C.

Cause, from the operating point and the open loop at ff, 3.0 V, -40 C:

- Low handover (the nMOS tail steered into the pMOS pair): the steering mirror gives the pMOS pair
  3.75 times the current it takes from the nMOS tail at every point, so gm1 is 10 % above its
  1.4 V value at 1.0 V (0.784 against 0.712 mS). The crossover rises from 28.4 to 31.0 MHz and the
  margin falls by 1.6 deg.
- High handover (the pMOS tail into the nMOS pair): gm1 peaks by only 6 % and the crossover rises
  by 3 % (29.3 against 28.5 MHz), yet the margin falls by 2.1 deg. The rest follows the current of
  the top cascodes, through which the nMOS pair's signal passes: folding more of the steered
  current into FTM and FTO gives the phase back (attempts A), restoring the bottom mirror's current
  does little (B3).

What was tried, each on the extracted core with the input stage and bias block as schematics.
The margins are the handover deck's levels at 20 pF, ff, bcs, 3.0 V (the worst of 1.65 to 2.1 V
for the high handover, of 0.8 to 1.2 V for the low one). THD is the thd deck at typ, 10 pF, whose
2 Vpp sine crosses both handovers at 3.3 V; the row is -70 dBc and it reads -70.6 on this
circuit. The B attempts also carry C1. A and B ran on a copy of pelad_input whose sizes were
parameters (with a short rsil in XMSL1's source and two 0.3 um pMOS on FD that B3 widens); C
ran on the cell itself.

| attempt | change in pelad_input | high, -40 C (deg) | low, -40 C (deg) | THD typ (dBc) |
|---|---|---|---|---|
| none | | 54.05 | 54.52 | -70.6 |
| A1 | each side gets all of the nMOS pair's added current (XMSF1 6 um) | 54.43 | | -68.4 (with C1) |
| A2 | each side gets 4/3 of it (XMSF1 8 um) | 54.83 | | -65.2 |
| A3 | each side gets twice it (XMSF1 as XMSH2), with C1 | 55.36 | 55.88 | -58.3 |
| B1 | high steering mirror 2:3 with 1.6 kOhm, fold-back as A1 | 55.93 | 55.88 | -66.1 |
| B2 | 2:3 with 2.4 kOhm, fold-back as A1 / as today | 55.25 / 54.97 | 55.88 | -68.2 / -70.2 |
| B3 | B1, and half or all of FD's current into CCS and FBO | 55.97 / 55.95 | 55.88 | -65.8 / -65.4 |
| B4 | 5:6 with 1.2, 1.6, 2.0 kOhm, fold-back as today | 55.41, 54.90, 54.23 | 55.88 | -67.5, -69.3, -70.8 |
| B5 | 1:1 with 2.4, 3.2 kOhm, fold-back as today | 52.14, 49.96 | 55.88 | -71.3, -69.4 |
| C1 | low steering mirror 4:8 with 1 kOhm over XMSL1 | 54.05 | 55.88 | -70.7 |
| C2 | 4:9 with 1 kOhm over XMSL1 | | 55.41 | |
| C3 | 4:12, no resistor | | 55.43 | -69.6 |

At 105 C the low handover reads 56.73, 56.19 and 56.49 deg with C1, C2 and C3, and A3 with C1
reads 56.45 deg at worst.

- A: the thd at typ follows the top cascodes' change of current over the level. Folding two
  thirds of the nMOS pair's added current back (today) lets them lose 0.05 mA at full steer and
  gives -70.6 dBc; keeping them constant or raising them moves HD2 from -72.8 to -69.3, -65.9 and
  -58.9 dBc.
- B: a flatter high handover holds the margin, but every point that keeps it at 55 deg or more
  reads -68.2 dBc or worse at typ.
- C: each low-side change meets the low handover and keeps thd at typ within 0.7 dB of its figure
  where it keeps the resistor (C1: -70.7 at typ, -68.1 at slow, -67.0 at fast), but offset_swing
  (30 samples at typ) reads 10.15, 10.05 and 10.09 mV with C1, C2 and C3 against 9.04 mV, more
  than a tenth above its figure. On the parametric copy, whose mismatch draws differ, C2 read
  6.04 mV (30 samples) against 6.07 mV for today's sizes (28 samples), so these samples do not
  settle whether the change itself costs offset; the row's figure moved, and C is left out. C3
  also takes thd at typ past its limit.

Result: not mended. Every change that meets the row at ff and 3.0 V in the high handover takes
thd at typ past -70 dBc, and the low-side changes move offset_swing by more than a tenth. The row
phase_margin_ff_3v0 (signoff/pelad.toml) keeps the case in every sign-off run and stands in
signoff/pending with its best figure, 54.05 deg at -40 C, 1.95 V. The specification's
phase_margin row is met at the four corners at every level, and fails at ff, 3.0 V near INP 1.0
and 1.95 V.
