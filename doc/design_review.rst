=============
Design review
=============

PELAD is a three-stage buffer compensated by dual-loop active feedback, so most of its failures
are found in local loops, class-AB levels and offsets that move with the input level. The plan
was reviewed before any circuit was drawn (R1 to R8), the first transistor circuit was reviewed as
a whole (R9 to R14), and the revised plan was reviewed again (R15 to R18). The cases S1 to S4 come
from the second review of the plan. Every finding was shown with a failing case, the plan was
corrected for each, and no limit of the specification was eased.

The table gives each failing case in a line, its severity, the fix, the bench or run that covers
it and its status today. A finding is high when it breaks a locked row, and medium when it breaks
a stretch row, a project row or a measurement. Figures come from the whole sign-off run on the
schematic netlists unless another run is named. You can rerun any bench at one corner with
``signoff sim signoff/pelad.toml BENCH --corner typ``.

The figures in the status column come from the whole sign-off run ``signoff run
signoff/pelad.toml`` (the drawn core extracted, the input stage and the bias block as schematics)
unless another run is named. R9 to R18 were answered by a rework of the core: one gma cell whose
two pairs fold into the input stage's folding nodes, RB1 and RB2 to a driven VMID, the fitted
nodal model, and the drawn core. Where a fix did not hold, the status says what was tried; the
notes under ``notes/`` give each attempt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Plain complementary pairs step gm1 2:1 at each handover, giving HD3 near -66 dBc at slow
       for 2 Vpp at 100 kHz into 10 pF.
     - high
     - The tail of the pair that leaves its range is steered into the other pair, holding gm1
       within 15 % over 0.65 to 2.65 V.
     - gmcm bench (gm1_flatness row), ac at nine input levels, thd
     - Met at the four corners and at every crossing. gm1 varies by 8.4 to 10.1 % over the
       corners (the whole run of b574fa4), with the high steering mirror expanding from 1:1 to
       about 1:2.4, and by 14.7 % at worst at the ss, 105 C, bcs crossing (``make crossings``).
       THD is -70.6 dBc at typ and -67.1 dBc at slow.
   * - R2
     - At fast (3.6 V, -40 C) the floating pair leaves saturation and Iq follows VDD, and at
       slow_cold XGP is too low for the NMOS cascodes.
     - high
     - Node levels are held as inequalities at 3.0 and 3.6 V, with FVF inputs near 0.4 V
       overdrive and a 2.5 mA peak each way. A minimum selector is the fallback.
     - outstage bench over VDD 3.0 to 3.6 V at every corner
     - Met at the four corners. Iq stays within 1.28 to 1.83 mA, the peak current is at least
       7.1 mA each way, and float_sat is +0.055 V at fast (the whole run of b574fa4). At the ff, 105 C, 3.0 V crossing
       the floating pair leaves saturation (-0.125 V), and the outstage bench does not converge at
       the ff, -40 C, 3.6 V, wcs crossing (``make crossings``). The minimum selector is not built.
   * - R3
     - With gma1 into GP the PMB loop gain is about 0.1 at 10 pF, so there is no pole splitting
       and Rm-Cm across the 300 Ohm follower does almost nothing.
     - high
     - gma1's current enters XGP and gma2's enters XGN. Rm-Cm only damps FVF1's output
       resonance.
     - the recorded run ``make comp-removed``, the model's pole-zero table against ngspice ac
     - Shown. The gma currents enter the input stage's folding nodes. ``make comp-removed``
       records the open loop without each element, and the fitted model's pole-zero table
       agrees with ngspice ac at typ (``make model-vs-ac``, all 12 cases within 5 deg and 10 %).
   * - R4
     - At 2 pF the loop X, OUT, Ca2, gma2 is a double integrator above z1, and the main loop
       crosses 0 dB a second time near 500 MHz.
     - high
     - Sizing is done on the nodal model first (no right-half-plane open-loop pole at 2, 10 and
       20 pF, damping at least 0.4 below 1 GHz). A margin counts only on a stable open loop.
     - localloop bench (local_loop_pm row), ac closed-loop step, settle overshoot
     - Fixed. The local margin is 61.0 deg at worst (fast, 2 pF; row 45, the whole run of b574fa4). The ac bench's
       closed-loop 10 mV step does not ring at any corner and load from 2 to 20 pF.
   * - R5
     - At typ a 3 mV difference between the pairs' offsets gives a three-level error locked to
       the signal, -66 to -70 dBc, which a thd run without mismatch cannot see.
     - high
     - Large input devices and long folding sources hold the offset difference to 0.5 mV
       (1 sigma). The model carries Vos(vcm).
     - offset bench under mismatch, thd_mismatch row
     - Open. The offset is -22.9 to 27.7 mV (mean and 3 sigma), set by gma2's pair over gm1
       (S1). thd_mismatch is -62.3 dBc at worst of 5 samples (the whole run of b574fa4).
   * - R6
     - In off mode at fast, 105 C, a bias source off the 3.3 V rail hid the 10 uA that a
       product draws, five times the 2 uA limit.
     - high
     - A series switch opens IBIAS in off, and the bench's 10 uA comes from VDD through a
       PMOS mirror that cuts off.
     - pd bench (fast, 105 C, clock stopped), wake bench with the bias from zero
     - Met. Power-down current is 0.059 uA at fast, 105 C, VMID and the servo off included. Wake
       takes 906.5 to 933.5 ns over the corners, with the bias and VMID starting from zero
       (the whole run of b574fa4).
   * - R7
     - At slow the gma paths and the folding sources bring the input noise at 1 MHz to about
       14 nV/rtHz, over the 12 nV/rtHz stretch row.
     - medium
     - The noise is budgeted over the whole amplifier. gma2 is only as large as R4 needs, and
       the folding sources run at large overdrive.
     - noise bench, with each block's share
     - Open. 44.0 nV/rtHz at typ (36.8 at slow_cold, 50.1 at slow, the whole run of b574fa4). The noise bench lists the
       input stage, gma1, gma2, RB1 and RB2, the FVFs and the bias block as groups of their own.
   * - R8
     - A linear model settles a 1 V step 40 to 50 % sooner than the transistors, which slew
       for about 10 ns.
     - high
     - The model is the nodal network in time, with tail-limited currents, gm1(vcm), Vos(vcm)
       and the class-AB law, integrated with solve_ivp.
     - model bench (settle_error_pct), extractor tests on synthetic waveforms
     - Open. model_settling is 30.0 % at typ (the whole run of b574fa4; row 15 %): the model
       settles about 10 ns later than the transistors on both edges. Before the steering rework
       it was 5.9 % (notes: The model's rising edge lost its match with the transistors' tail).
       It is the subject of the next issue.
   * - R9
     - At fast with 2 and 5 pF the closed-loop step rings on, and at slow the UGB is
       24.5 MHz, because gm1 spreads 2.1:1 and FB2 carries six gate loads.
     - high
     - The nodal model is fitted to the block benches at each corner and sized over the real
       gm1 spread, with one pair per gma.
     - model against ngspice ac at typ, ugb, phase_margin and settling at every corner
     - Partly fixed. The fits of the four corners are of today's circuit, and the model agrees
       with ngspice ac within 5 deg and 10 % in all 12 cases at typ (``make model-vs-ac``). The
       step does not ring at any corner and load, and phase_margin is met at every corner (57.4
       deg at worst, typ, 20 pF, the whole run of b574fa4), but the UGB is 16.1 MHz at slow (R22).
   * - R10
     - At slow_cold, input 1.15 to 1.9 V, both steering switches conduct and regenerate with a
       loop gain of 9.
     - high
     - The two steering windows never overlap, and each reference follows a replica of its
       pair's Vgs.
     - gmcm bench with each switch's current, at every corner
     - Partly fixed. Each steering switch is 24 fingers near weak inversion, and its reference
       is one switch finger (not a replica of the pair) on a triode self-cascode device. The
       windows are apart at typ, slow_cold and fast, and at slow they still meet at 1.43 V with
       3.2 uA in each switch, under 3 % of the tail, without regenerating (gmcm bench). gm1 varies by 8.4 to 10.1 % over the corners (the whole run of b574fa4; notes: Steering windows
       still overlapped at slow).
   * - R11
     - At typ, each gma unit puts 3.3 uA (1 sigma) into its summing node, so the offset moves
       13.1 mV (3 sigma) over the input range.
     - high
     - RB from FB to VMID carries no DC current and the pair's other gate sits on VMID, so
       only the pair's own offset remains.
     - offset_swing and thd_mismatch rows, noise bench, supply_current
     - Fixed in the cell (one pair per path, RB to VMID, no DC current). offset_swing is
       9.0 mV (the whole run of b574fa4), set by gma2's own pair (5.3 uA, 1 sigma, ``make gma-mismatch``) over gm1.
   * - R12
     - Six gma2 outputs put 255 kOhm on XGN, so the DC gain is 70 to 76 dB at every corner.
     - medium
     - Each gma's current enters a folding node of B1, so that B1's cascodes alone set R1.
     - ac (a0_db), B1's output resistance with the gma cells connected
     - Fixed. The gma currents enter the folding nodes. a0_db is 80.8 dB at typ and 65.9 dB at
       slow (the whole run of b574fa4); the cascodes, not the gma cell, now set R1.
   * - R13
     - At typ wake the parked output sits below VSS and runs to VDD for about 50 ns after the
       release, while READY is already high.
     - high
     - The summing nodes are clamped near their quiescent levels during the hold, and READY
       rises a few cycles after the release.
     - wake bench (ready_margin_ns with the wake row) at every corner; seq_sim (READY exactly
       nine cycles after HOLD falls, never before the stand-in output has settled)
     - Fixed. During the hold two follower amplifiers in pelad_bias, 0.4 mA each in the hold
       only, hold XGN and XGP on copies of their quiescent levels (notes: wake missed at slow:
       the summing nodes started the release from the bottom rail). The output no longer runs to a rail at the release, and
       ready_margin is 71.9 ns at worst (slow, the whole run of b574fa4).
   * - R14
     - The output pair's peak current was read behind stage 1's slew (1.69 and 1.35 mA), and
       the floating pair had 74 mV across it at fast.
     - medium
     - The block bench drives the output gates to full drive from the summing nodes, and the
       floating pair stays in saturation at 3.6 V.
     - outstage bench at every corner
     - Fixed at the four corners. The outstage bench drives the output gates from the summing nodes with stage 1
       at full drive: 9.2 mA sourced and 7.1 mA sunk at worst. With the FVF followers at
       450 uA and the floating pair twice as wide, the pair keeps 0.055 V of margin at fast (the whole run of b574fa4)
       (notes: The floating pair leaves saturation at fast, attempt 4). It still leaves
       saturation at the fast, 105 C, 3.0 V crossing (``make crossings``).
   * - R15
     - A passively decoupled VMID takes each Ca's current, rises by 100 mV in a 1 V step and
       leaves more than 1 mV at the settling instant.
     - high
     - VMID is driven by a class-AB follower (below 50 Ohm up to 100 MHz, 0.3 mA each way),
       on with EN.
     - settle and wake benches printing VMID, settling and wake at every corner
     - Partly fixed. VMID comes from a diamond follower with no loop of its own (a
       follower with one rang with the Ca load), its output pair at 0.66 mA with its gates held
       by 0.5 pF each, and 40 pF on VMID. The vmid bench gives 30.9 to 36.6 Ohm at 100 MHz, and
       VMID settles within 197 ns of EN (the whole run of b574fa4). Below a few MHz the impedance is 56 to 86 Ohm (notes:
       VMID's diamond follower lost its output gates near 100 MHz).
   * - R16
     - At fast, 2 pF, the FB2 pole stays near 220 MHz with one pair per gma, and a starved
       folding cascode adds another pole at 300 to 600 MHz.
     - high
     - z1, z3 and every folding pole that a gma enters lie at least three times above the PMP
       crossing, and those cascodes keep 0.1 to 0.15 mA.
     - fitted model and localloop bench at fast, 2 pF, three levels, phase_margin
     - Open in the model, met on the transistors. On today's fit at fast every folding pole and
       z1 lie more than three times above the PMP loop's crossing at 2 pF, but z3 (128 MHz,
       placed near the crossover on purpose) does not (``python -m model.smallsignal
       model/fit/fast.toml``). The localloop bench gives 61.0 deg at fast, 2 pF (the whole run of b574fa4).
   * - R17
     - RB = 1/gma adds 7.0 and 2.9 nV/rtHz at typ, so the input noise is 13 to 14 nV/rtHz at
       typ and 17 to 18 at slow.
     - medium
     - gma RB is set between 0.5 and 1 with Ca and CB scaled to keep z1 and z3, and gm1 moves
       towards 2 mS.
     - noise bench, each share at every corner
     - Open. The noise bench lists RB1 and RB2 as a group of their own, and the servo beside
       the bias block. gma2 RB2 is 0.75 and gma1 RB1 0.88, and the input noise is 44.0 nV/rtHz
       at typ (the whole run of b574fa4).
   * - R18
     - The pairs' 0.5 mV allocation alone is 1.5 mV at 3 sigma, above the 0.4 mV offset_swing
       row, before each gma adds 1.0 to 2.3 mV.
     - medium
     - The budget is a root sum, and thd_mismatch is the figure it serves. The offset_swing row
       is kept and is expected to need analysis and three recorded attempts.
     - offset bench, thd_mismatch row
     - Open, as expected: offset_swing is 9.0 mV against 0.4 mV, thd_mismatch -62.3 dBc
       (the whole run of b574fa4).
   * - R19
     - The rsil RB moves 2.08:1 over the corners while gma moves 1.47:1 the other way, so the UGB
       rises 2.63 times from slow to fast and the margin at fast, 20 pF falls to 42.7 deg.
     - high
     - gma RB is held within 5 % over the corners: RB stays an rsil, and a constant-gm loop of
       gma2's device against an rsil of RB's kind (pelad_bias) sets both gma tails and gma2's
       folding current, so gma follows 1/RB.
     - gma bench (gma_rb_tracking row) at every corner and in ``make crossings``, ac at every
       corner
     - Fixed. gma1 RB1 and gma2 RB2 stay within 0.05 to 2.3 % of their typical values at the
       four corners (the whole run of b574fa4) and within 4.6 % at every crossing (``make
       crossings``). In the run before, of 9df6b25, the gma bench read 99.99 % at slow_cold,
       because its operating point came from the transient fallback with the servo off; the
       bench now sets a 1 TOhm node shunt and finds the enabled point. gma2's offset current
       stays 5.3 uA (1 sigma, ``make gma-mismatch``).
   * - R20
     - At 20 pF the output pole p2 = gm3 Ceff/(C_X CL), with C_X four times Ceff, costs 37 to 43
       deg at the crossing.
     - high
     - C_X no larger than the local loops need, part of Ceff carried by PMB, the folding nodes'
       parasitics cut.
     - ac at every corner, 2 to 20 pF, nine levels, extracted core
     - Fixed. With Cc 0.75 pF, CXN 7 pF and Ca1 1 pF (PMB carries part of Ceff), phase_margin
       is met at every corner, load and level: 57.4, 58.9, 57.4 and 57.4 deg at worst at typ,
       slow, slow_cold and fast, all at 20 pF (the whole run of b574fa4). The variants tried are in the note on the
       phase margin with gma RB held.
   * - R21
     - The plan's damping rule rejects a closed-loop pair near 175 MHz at fast, 2 pF (zeta 0.16)
       that the step barely sees.
     - medium
     - A pair counts by its residue in the unit step (rule b); the localloop bench and the
       step's overshoot judge it on the transistors.
     - the model's residue table (``doc/model_vs_ac.md``), localloop at 2 pF at every corner, the
       ac bench's 10 mV step
     - Judged on the transistors. The model marks a pair at 2 pF with zeta 0.23 to 0.25 and
       a residue of 20 to 21 % (``doc/model_vs_ac.md``), which the transistors do not show: the
       localloop bench gives 61.0 deg at worst and the ac bench's 10 mV step at 2 pF rings at no
       corner and level (the whole run of b574fa4).
   * - R22
     - UGB >= 40 MHz at slow does not fit in 6 mA with this architecture: the PMP trade needs the
       loop 2.35 to 2.6 times faster in every non-dominant block.
     - high
     - None within the specification. phase_margin is closed first, then the UGB at slow is taken
       as high as the margin allows and the limit is recorded.
     - ``notes/ugb/`` (three attempts, ``limit.md``, ``make ugb-limit``), the sizing search with
       gma RB held, the budget bench
     - Recorded, ugb stays pending. The UGB at slow is 16.1 MHz (the whole run of b574fa4). Three attempts reach
       17.4 to 21.9 MHz at slow and lose the margin at 20 pF, the sizing search with gma RB held
       reaches 26.5 MHz at 51.5 deg, and 40 MHz would need about 6.1 mA more against 0.58 mA of
       headroom (``notes/ugb/limit.md``).
   * - R23
     - The fitted model was older than the circuit by four changes, so it read 7 to 9 deg below the
       transistors at 20 pF.
     - high
     - Each fit records a SHA-256 of the sources it was fitted on, and a test fails on a stale
       fit.
     - ``tests/test_sources.py``, ``make fits``, ``make model-vs-ac``
     - Fixed. The fits of the four corners and ``doc/model_vs_ac.md`` are of today's sources,
       and ``tests/test_sources.py`` fails on a stale fit.
   * - R24
     - At 20 pF the margin fell to 51.5 deg inside the pair handover, between ac levels.
     - high
     - Expanding steering mirror; steered current partly folded into FTM, FTO.
     - ac, nine levels; achand; crossings
     - Open: 54.05 deg, ff, 3.0 V (achand, 5bc5e08).
   * - S1
     - A gma cell's offset current is divided by gm1(vcm), so with gma2 near 5 gm1 it changes
       over the swing and gives HD2 near -62 dBc.
     - high
     - The offset_swing and thd_mismatch rows were added. The cell itself is reworked under
       R11.
     - offset_swing and thd_mismatch rows, the recorded run ``make gma-mismatch``
     - Open. The gma cell is reworked (R11): gma2's pair puts 5.3 uA (1 sigma) into the folding
       nodes and gma1's 1.0 uA (``make gma-mismatch``). offset_swing is 9.0 mV and thd_mismatch
       -62.3 dBc (the whole run of b574fa4).
   * - S2
     - The phase-margin row can pass on an amplifier that oscillates, because an .ac around an
       unstable point gives smooth curves.
     - high
     - The ac bench runs a closed-loop 10 mV step at every load and level, and pm_deg counts
       0 where it rings on.
     - ac bench, the extractor and post-script tests
     - Fixed in the bench. It reports 0 deg at fast with 2 pF, where the step rings on.
   * - S3
     - The settle bench never stepped from or to the ends of the input range.
     - medium
     - The settle bench steps 0.65/1.65, 1.15/2.15 and 1.65/2.65 V both ways and reports the
       worst edge.
     - settle bench
     - Fixed in the bench. The worst edge at typ is the rise from 1.65 V to 2.65 V (43.7 ns, the whole run of b574fa4).
   * - S4
     - The model merged XGN and XGP, which the floating pair joins with only about 1 mS.
     - medium
     - The model has separate XGN and XGP nodes joined by the floating pair's conductance.
     - the nodal model's tests
     - Fixed in the model, which also carries the folding nodes, the pairs' tails and every
       coupling. It is fitted at each corner (``make fit``).
