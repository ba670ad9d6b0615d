# PELAD review table

One row for each finding of the design review of the plan (R1 to R8), and one for each case of the
second review of the plan (S1 to S4; the issue asked for these in a file doc/design_review.rst,
and they stand here instead, beside the findings they extend). "Covered by" names the test or run
that shows the finding handled; "status" says what that run showed. Figures are from the whole
run `signoff run signoff/pelad.toml` (`make check`) unless another run is named; the benches are
in `benches/`, the rows in `signoff/pelad.toml`, and what fails stands in `signoff/pending`.

## The design review

| id | finding | covered by | status |
|---|---|---|---|
| R1 | Plain complementary pairs step gm1 2:1 at each handover: HD3 near -70 dBc; B1 steers the tail of the pair leaving its range into the other, gm1 within +-15 % over 0.65 to 2.65 V | gmcm block bench and its row gm1_flatness (every corner); ac at 0.65, 1.65 and 2.65 V; thd | open: gm1 0.57 to 0.73 mS at typ (16.8 %), 40.8 % at slow_cold; thd -74.3 dBc at typ, -69.1 dBc at slow_cold |
| R2 | Class-AB levels at 3.0 and 3.6 V and the crossed pairing's peak and off-side current | outstage block bench (VDD 3.0 to 3.6 V, every corner): floating-pair Vds, cascode margins, Iq, peak and off-side current in a 1 V step | open: Iq 0.55 to 1.85 mA over corners and supply (met); floating-pair Vds at least 0.22 V with 0.026 V of saturation margin at typ; peak 1.69 mA in and 1.35 mA out (row 2.5 mA: the step is slew-limited before the output stage); the minimum selector is not built |
| R3 | Current injected at GN or GP does almost nothing: gma1 feeds XGP, gma2 XGN; Rm-Cm only damps FVF1 | the recorded run `make comp-removed` (docs/ac_comp_removed.md); the model's pole-zero table against ngspice ac | partly shown: at typ, 10 pF, 1.65 V, removing Ca2 drops the margin from 71 to 10 deg and removing Ca1 from 71 to 60 deg (both paths enter the summing nodes); removing Cc costs 4.5 deg; removing CXP gives five crossings and a negative margin (see S4); Rm-Cm and CB1 move the margin by less than 0.3 deg at this load and are candidates to drop. The model against ngspice ac is not run yet (listed: behavioural_model) |
| R4 | The local loops X -> OUT -> Ca -> gma -> X, unstable with the first sizing, while a PM read at one crossing looked fine | localloop block bench and its row local_loop_pm (2, 10, 20 pF, every corner); ac's closed-loop step per level and load; settle overshoot; notes/local-loop-oscillation.md | open: 52.5 deg at typ, 2 pF, 28.8 deg at fast, 2 pF (row 45); the buffer rings at fast with 2 and 5 pF, where ac reports pm_deg 0. The first transistor sizing oscillated near 150 MHz; damping capacitors on both summing nodes fixed it at typ |
| R5 | The offset between the pairs gives a three-level error at the handovers, which a thd run without mismatch cannot see | offset (30 samples: vos at 0.65, 1.65, 2.65 V, dvos_np_mv, dvos_swing_mv); the row thd_mismatch (5 samples at typ) | open: dvos_np_mv -1.8 mV without mismatch; offset 3 sigma about 35 mV, dominated by the gma cells (S1), so the pairs' own share is not yet separated; thd_mismatch -59.0 dBc worst |
| R6 | Power-down current measured with the bias source off the 3.3 V rail | pd (fast, 105 C, clock stopped, IBIAS's 10 uA from VDD through a PMOS mirror that cuts off); wake with the bias from zero at every corner | met: 0.031 uA at fast, 105 C (it was 72.5 uA until ABP's pull-down was moved to VSS: notes/pd-abp-replica-leak.md); wake 913.5 to 933.9 ns over corners |
| R7 | The noise budget without the feedback transconductors | noise (.noise at 1 MHz, contributions of B1, each gma unit, the FVFs, the output pair and the bias) | open: 60.0 nV/rtHz at typ (stretch row 12): input stage 22.6, gma1 21.0 and each of the six gma2 units 21.0 nV/rtHz referred to the input; the gma cells dominate |
| R8 | A linear model cannot slew: it settles 40 to 50 % short | the model in time; extractor tests (tests/test_extract.py, tests/test_post.py) | open: the extractor tests pass (pytest); the model in time is not built (listed: behavioural_model, model_settling) |

## The second review

| id | case | covered by | status |
|---|---|---|---|
| S1 | A gma cell's offset current, cancelled by stage 1, divides by gm1(vcm) and so changes over the swing; with gma2 about 5 gm1 and gm1 moving +-15 % it gives HD2 near -62 dBc | offset_swing row (change of the offset over 0.65, 1.65, 2.65 V, 3 sigma of 30 samples, at most 0.4 mV); thd_mismatch row (at most -70 dBc, every sample) | held, still open: offset_swing 13.1 mV; thd_mismatch -59.0 dBc in the worst of 5 samples (-74.3 dBc without mismatch). `make gma-mismatch` (docs/gma_mismatch.txt) shows one unit putting 3.3 uA (1 sigma) into its node at balance: FB's diode and its small replica 2.8 uA, the folding sinks 1.7 uA, the mirror 1.1 uA, the pair 0.8 uA; seven units over gm1 give the 12 mV sigma of the offset. The cell needs rework (a full-size reference, or a DC path that makes the reference follow FB, and less folding current) |
| S2 | The PM row can pass on an amplifier that oscillates: an .ac around an unstable point gives smooth curves | ac: for every row load and each of the three levels a closed-loop 10 mV step, and pm_deg forced to 0 when its ringing does not die out (benches/post_ac.py, model/extract.py, their tests) | held, fixed in the bench: in the whole run the step rings on at fast with 2 pF (all three levels) and 5 pF (2.65 V), where the ac margins were also low or negative, and the row reports 0 deg; during the first sizings an ac of the open loop read healthy-looking margins (its phase at the crossing above -180 deg) on circuits whose closed-loop step oscillated (notes/local-loop-oscillation.md) |
| S3 | The settle bench never steps from or to the range ends | settle: 0.65/1.65, 1.15/2.15 and 1.65/2.65 V both ways, t_settle_ns the worst of the six edges | held, fixed in the bench: the worst edge at typ is the fall from 2.65 V (53.9 ns); 1.15/2.15 alone gives 51.8 ns |
| S4 | The model merges XGN and XGP, which the floating pair joins with only about 1 mS | model/smallsignal.py with separate XGN and XGP nodes joined by the floating pair's conductance, separate gmn and gmp, each current entering its own node; tests/test_smallsignal.py | held: the model has the separate nodes, and its merged variant (g_f 1 S) is worse at every load; in transistors, Cc loads only XGP and gma2's loop through XGN oscillated until XGN got its own damping capacitor (CXN). The sizing itself was done on transistors: the model, with the architecture's planning parasitics, found no sizing meeting the planning targets, and it is not yet fitted to the block benches |
