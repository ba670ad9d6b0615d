# Phase margin short at 20 pF inside the pair handover

Seen: with the ac bench read at 0.65 to 2.65 V in 0.25 V steps and its load sized for each
corner's capacitor case, the margin at 20 pF fell below 55 deg between the old three levels:
54.7 deg at typ (2.15 V), 54.4 at slow_cold (1.9 V) and 53.4 at fast (2.65 V), and 51.5, 52.5
and 52.5 deg at the crossings ff 3.0 V 105 C bcs, ff 3.3 V -40 C bcs and tt 3.0 V -40 C. At 1.65 V
the same runs gave 59.8, 56.9, 58.9, 55.7, 57.4 and 56.5 deg.

Cause: two things happen together where the high steering hands the pMOS tail to the nMOS pair.

- gm1 peaks. The steering mirror fed the nMOS tail 2.57 times the current it took from the pMOS
  tail, at every point of the handover. With gm near the root of the current, the sum of both
  pairs' gm is 11 % above its 1.65 V value halfway through (1.11 at typ, 1.14 at fast, 1.13 at
  ff 3.3 V), and the crossover rose with it (24.4 against 22.6 MHz at typ). At 20 pF the phase
  falls about 1.4 deg per MHz there.
- The top cascodes starve. The nMOS pair takes its added current from the top folding nodes, so
  the cascodes fell from 0.32 to 0.17 mA and the folding and mirror poles moved down: at a fixed
  25 MHz the phase at typ was 3 deg lower at 2.15 V than at 1.65 V. Freezing the steering mirror's
  gate in the .ac changed nothing, so the steering's own dynamics are not the cause.

What was tried, each on the extracted core of commit 78633af with the input stage and bias block
as schematics (the ac bench's deck at 20 pF and nine levels, 50 points a decade; THD from the thd
deck; LL the localloop deck at fast, 2 pF):

| change in pelad_input | worst PM typ / slow / slow_cold / fast (deg) | ff 3.0 V 105 C / ff 3.3 V -40 C / tt 3.0 V -40 C | THD slow / fast (dBc) | LL (deg) |
|---|---|---|---|---|
| none | 54.7 / 56.3 / 54.4 / 53.4 | 51.5 / 52.5 / 52.5 | -66.5 / -67.7 | 62.2 |
| top folding sources 50 units (+0.32 mA) | 58.1 / 60.3 / 58.2 / 57.3 | 55.9 / 55.5 / 56.1 | -63.7 / -63.1 | 55.8 |
| cascodes twice as wide | 55.2 / - / 54.9 / 54.0 | 51.2 / 53.1 / 53.1 | | |
| steered current folded back into FTM and FTO, 1:1 | 56.6 / 58.9 / 57.3 / 55.8 | 54.1 / 54.0 / 55.0 | -65.1 / -67.4 | 59.1 |
| cascodes at 1 um, folding sources 45 units | 56.6 / 58.4 / 56.7 / 55.4 | 53.6 / 53.9 / 54.5 | -67.3 / -67.5 | 50.2 |
| the row above with CXN 5 pF in the core, 1.65 to 2.4 V only | 59.0 / - / 59.5 / 58.1 | 55.8 / 56.0 / 56.9 | | 28.5 |
| expanding steering mirror alone | 56.7 / 57.6 / 56.1 / 56.4 | 54.0 / 55.1 / 54.8 | -67.2 / -68.1 | |
| expanding mirror (1.5 kOhm), half the steered current folded back | 57.4 / 59.3 / 57.4 / 57.4 | 55.1 / 55.6 / 55.8 | -67.0 / -67.8 | 61.7 |
| expanding mirror (1.6 kOhm), two thirds folded back (taken) | 57.4 / 58.9 / 57.4 / 57.4 | 55.1 / 55.6 / 55.8 | -67.1 / -67.7 | 61.0 |

The 50-unit folding sources met the margin everywhere, but they raised the input stage's
systematic offset and its change over the level, which is what sets the nominal THD, took
gm1_flatness to 15.3 % at fast (row: 15) and slowed settling at slow from 54.6 to 57.5 ns. CXN
or CXP at 5 pF took the PMP local loop at fast, 2 pF, to 28 to 36 deg. The expanding mirror alone
met the four corners but not the crossings, and under mismatch its sharper handover gave -59.6 dBc
in the worst of the thd_mismatch samples (against -63.7 dBc). With 1.5 kOhm and half the steered
current folded back, gm1 varied by 15.3 % over the level at the crossing ss 3.0 V -40 C bcs,
where it had held at 12.8 % (row: 15), and by 15.6 % at ss 3.0 V 105 C bcs (15.3 % before).

Fix (pelad_input): XMSH1 gets 1.6 kOhm of rsil in its source and XMSH2 is cut to the size of
XMSH1, so the high steering mirror runs 1:1 early in the handover and expands to about 1:2.4 at
full steer, and gm1 no longer peaks where both pairs conduct. A third of XMSH2's current is
mirrored once more and fed 1:1 into FTM and into FTO, which supplies two thirds of the nMOS pair's
added current, so the top cascodes keep 0.27 mA at full steer at typical (operating point of the
ac deck). The new branch draws nothing until the steering starts. On the signoff benches at typ,
thd_mismatch (5 samples) and offset_swing (30 samples) come to -62.3 dBc and 9.0 mV against
-63.7 dBc and 12.3 mV before, and the local loop at fast, 2 pF, to 61.0 deg. In the whole run
of b574fa4 the other listed misses come to 16.1 MHz (ugb at slow, 15.9 before), -67.1 and
-67.7 dBc (thd at slow and fast, -66.5 and -67.7 before) and 30.0 % (model_settling, 29.4
before). None of them moves by more than a tenth of its figure; thd_mismatch moves by 1.4 dB,
2 % of its figure in dBc but 18 % in harmonic amplitude, and the thd row at typ, still met,
falls from -71.6 to -70.6 dBc.
