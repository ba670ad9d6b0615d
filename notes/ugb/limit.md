# The UGB limit at slow

With gma RB held by the tail servo and the network of today (Cc 0.75 pF, CXN 7 pF, CXP 6 pF,
Ca1 1 pF, CB1 1 pF, Ca2 3.9 pF), phase_margin is met at every corner, load and level on the
extracted core, at 57.4 deg at worst (typ, 20 pF, the whole run of b574fa4). The UGB at
10 pF is 16.1 MHz at slow (2.65 V), against the row's 40 MHz. This note gives the analysis on the refitted model that
keeps the ugb row in `signoff/pending` with that best figure. The figures it quotes are in
`limit-figures.md`, which `make ugb-limit` writes from the committed fits (`model/fit/*.toml`)
and the runs that it names.

## The PMP trade

Below z1 the PMP path is a Miller capacitor Ceff = gma2 RB2 Ca2, so UGB = gm1/(2 pi Ceff), and the
output pole is p2 = gm3 Ceff/(C_X CL). The PMP loop at a small load is a second-order loop with
w0^2 = gma2 gm3 Ca2/(Ca2' C_X CL) and zeta = 1/(2 w0 RB2 Ca2'), where Ca2' is the whole
capacitance at FB2 (Ca2, CB2 and the pair's gate). Eliminating gm3, C_X and RB2 gives

    (p2(20 pF)/UGB) 4 zeta(2 pF)^2 = (gma2/gm1) (Ca2/Ca2') (2 pF/20 pF)

The left side is what the margins need: p2 well above the UGB at 20 pF for phase_margin, zeta
near 0.5 at 2 pF for a quiet step. The right side is set by the design: gma2/gm1 is 8.2 to 9.4 at
slow and 9.5 to 13.2 at the other corners, and Ca2/Ca2' is 0.94. `limit-figures.md` prints both
sides at every corner and level, the left side from the model's own roots (the open-loop pole
nearest p2 at 20 pF, the closed-loop pair nearest w0 at 2 pF and the UGB at 10 pF). The model's
left side is 1.3 to 3.1 times the formula's right side (the formula leaves out PMB, the FVFs
and their zeros), but the attempts below move both sides the same way: raising the UGB by raising gm1 or by lowering
Ca2 lowers the right side, and the margin at 20 pF falls.

## Three attempts

Each attempt changes one thing on the circuit with the servo (commit f2f89fd), is fitted at slow on its own sources, and is
measured by the ac bench on the extracted core (`attempt-1.md` to `attempt-3.md`):

| attempt | change | UGB at slow, 10 pF (MHz) | worst PM at slow (deg) | worst PM at fast (deg) |
|---|---|---|---|---|
| base | none | 15.4 | 56.9 | 56.8 |
| 1 | input pairs at half their length | 21.9 | 50.8 | 48.4 |
| 2 | input tails 160 uA, folding 400 uA | 17.4 | 53.2 | 53.0 |
| 3 | Ca2 3.0 pF | 17.8 | 48.3 | 48.2 |

Every attempt that raises the UGB at slow takes the margin at 20 pF below 55 deg, at slow and at
fast, as the trade says. None is kept.

## The sizing search with gma RB held

`python -m model.size --global 64 --local 100 --hold-gma-rb model/fit/typ.toml
model/fit/typ.toml model/fit/slow.toml model/fit/slow_cold.toml model/fit/fast.toml --ugb 40e6`
searches Cc, CXN, CXP, Ca1, CB1 and Ca2 over the four corners' fits, each corner's gma pairs
scaled so that gma RB stays at its typical value (the servo moves them by 0.98 to 1.02 on the
fits), against PM >= 60 deg from 2 to 20 pF, zeta >= 0.4 and 40 MHz at 10 pF. In 164 evaluations
(seed 1) its best network (Cc 0.53 pF, CXN 0.5 pF, CXP 12 pF, Ca1 2 pF, CB1 0.72 pF, Ca2 2.03 pF)
reaches 26.5 MHz at worst with a worst margin of 51.5 deg and zeta 0.36. The network alone does
not reach 40 MHz, and what it gains in UGB it pays in margin.

## The current that 40 MHz at slow would need

Holding both sides of the trade while the loop runs 40/16.1 = 2.48 times faster means scaling
gm1, gma2 and gma1 (so that gma2/gm1 and the PMB share stay), and gm3 with the FVFs that drive the
output gates (so that p2/UGB stays with C_X held by the local loops), each at its own current
density. With the currents of today at typ (budget, gma and outstage benches):

| block | today (mA) | at 40 MHz (mA) |
|---|---|---|
| B1 input pairs, steering and folding | 0.91 | 2.25 |
| B4 gma2 tail, drawn through B1's folding sources | 0.69 | 1.72 |
| B4 gma1 tail | 0.10 | 0.25 |
| B2 FVFs | 0.91 | 2.25 |
| B3 output pair, quiescent | 1.49 | 3.70 |
| B5 bias, VMID, servo, level shifters | 1.06 | 1.06 |
| total | 5.16 | 11.22 |

The target needs about 6.1 mA more, against 0.58 mA of headroom under the 6 mA row at the worst
of 20 mismatch samples (5.42 mA). The headroom buys a loop 1.14 times faster if every block
grows together, about 18.4 MHz at slow, and attempt 2 shows that current put into one block alone
buys less and costs margin. The review's estimate (about 4.3 mA more) counted only gma2, the
cascodes and the FVFs.

The ugb row keeps its limit and stays in `signoff/pending` with its best figure, 16.1 MHz at
slow, 10 pF.
