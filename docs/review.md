# PELAD review table

One row for each finding of the design review of the plan (R1 to R8), and one for each case of
the second review (S1 to S4). "Covered by" names the test or run that must show the finding
handled: a bench of the architecture's Benches table (run by `signoff sim signoff/pelad.toml
BENCH` or judged by `make check`), a block bench, a recorded run, the model or a pytest file.
The status is the lead's to fill from those runs; "open" means not yet shown.

## The design review

| id | finding | covered by | status |
|---|---|---|---|
| R1 | Plain complementary input pairs change gm1 two to one at each handover, inside every cycle of a large signal: HD3 near -70 dBc against -80 dBc; B1 steers the tail of the pair leaving its range into the other, gm1 within +-15% over 0.65 to 2.65 V | gmcm block bench (max and min gm1 over the input range at slow_cold and fast); ac at inputs 0.65, 1.65 and 2.65 V; thd | open |
| R2 | The class-AB levels: at fast the floating pair sees about 0 V and leaves saturation, at slow_cold XGP is too low for the NMOS cascodes; the crossed pairing caps the on side and cuts off the other in a large step | outstage block bench sweeping VDD 3.0 to 3.6 V at every corner: floating-pair Vds, cascode margins, Iq, peak current each way and off-side current in a 1 V step; iq | open |
| R3 | Current injected at GN or GP, which the FVFs hold at a few hundred ohms, does almost nothing: gma1 must feed XGP and gma2 XGN, and Rm-Cm only damps FVF1's output resonance | the model's pole-zero table against ngspice ac; the ac_comp_removed run (ac with each compensation element removed in turn, recorded) | open |
| R4 | The local loops X -> OUT -> Ca -> gma -> X stay closed in the open-loop bench and were unstable with the first sizing (right-half-plane poles at 2 and 10 pF), while a PM read at the first crossing looked fine | localloop block bench (broken at the gma outputs, PM at 2, 10 and 20 pF); the model's open-loop poles at 2, 10 and 20 pF; ac pm_deg as the worst of every crossing; settle overshoot | open |
| R5 | An offset between the NMOS and PMOS pairs puts a three-level error locked to the signal at the handovers, -66 to -70 dBc, which a thd run without mismatch cannot see | offset (each pair's offset under mismatch, 30 fixed-seed samples); the make target running thd on the fixed-seed mismatch samples, results recorded | open |
| R6 | A power-down bench with the bias source off the 3.3 V rail reads nA where the product draws 10 uA through IBIAS; IBIAS gets a series switch, the bench's 10 uA comes from VDD through a compliance-limited PMOS | pd (fast, 105 C, clock stopped); wake with the bias starting from zero at every corner | open |
| R7 | The noise budget left out the feedback transconductors: gma2's noise referred by gma2/gm1 and the folding sources take the amplifier over the 12 nV/rtHz stretch row | noise (.noise at 1 MHz, printing the contributions of B1, each gma and the FVFs) | open |
| R8 | A linear nodal model cannot slew: it settles 40 to 50% short of the transistors and shows no harmonics | the model (settle_error_pct for rising and falling steps, with tail-limited currents, gm1(vcm), Vos(vcm) and the class-AB law; THD+N from the model in time); extractor tests on synthetic waveforms (tests/test_extract.py, tests/test_post.py) | open |

## The second review

| id | case | covered by | status |
|---|---|---|---|
| S1 | The offset of a gma cell: a DC current into XGN or XGP that stage 1 must cancel, moving its balance and the class-AB point, so that distortion appears only under mismatch | offset with each gma cell's offset under mismatch; the thd make target on the fixed-seed mismatch samples | open |
| S2 | A phase-margin row that passes on an amplifier that oscillates: a margin read on an open loop with a right-half-plane pole, or at one crossing of several | ac (pm_deg the worst over every 0 dB crossing, and its ringing figures); the model's open-loop poles; settle overshoot | open |
| S3 | A settle bench that steps only between 1.15 and 2.15 V, never to the ends of the 0.65 to 2.65 V range, where the pair handover and the output headroom are worst | settle with steps reaching 0.65 and 2.65 V | open |
| S4 | The model merges XGN and XGP into one node X, while the circuit has two summing nodes joined by the floating class-AB pair, each fed by its own gma | the model's pole-zero table against ngspice ac; model (settle_error_pct); tests/test_smallsignal.py | open |
