# PELAD

PELAD is a single-ended, rail-to-rail-input ADC driver amplifier, a hard macro on IHP SG13G2 for
the sampling capacitors (2 to 20 pF) of a 10-bit SAR converter: a three-stage amplifier (gain,
unity buffer, gain) used as a unity-gain buffer, meant to settle a 1 V step into 10 pF to 0.1%
within 60 ns from a 3.3 V supply. It is compensated by dual-loop active feedback (DLAFC), with no
Miller capacitor from the output back to the first stage, after the DLAFC driver-amplifier paper
(section 2.3). It sleeps between conversion bursts and wakes through a SystemVerilog sequencer on
the 1.2 V logic supply. Every analog device is an sg13_hv MOS transistor at 3.3 V, an rsil
resistor or a cap_cmim capacitor; the sequencer is sg13g2 standard cells. The requirements are in the specification; the plan is in the architecture.

## Block diagram

```
                 .------------------ gma2 <-- FB2 <-- Ca2 ------------------------.
                 |      (PMP)                                                      |
                 v                                                                 |
  INP --->+-------------+  XGN   +-----------+  GN    +-----------+                |
          | B1 input    |------->| B2 FVF2   |------->| B3 class- |                |
  INN --->| pairs,      |        |   (NMOS)  |        | AB output |---+---> OUT ---+
          | steered     |   floating class-AB pair    |  pair     |   |            |
          | tails,      |  XGP   +-----------+  GP    |           |   |            |
          | folded-     |------->| B2 FVF1   |------->|           |   |            |
          | cascode sum |        |   (PMOS)  |        +-----------+   |            |
          +-------------+        +-----------+                        |            |
             ^       ^  \___ Rm-Cm from XGP to GP ___/                |            |
             |       |                                                |            |
             |       '------------ gma1 <-- FB1 <-- Ca1 --------------+------------'
             |             (PMB: gma1 into XGP, gma2 into XGN)
             '-- CCS <-- Cc <-- GN   (current-buffer inner loop)

  IBIAS 10 uA --> [B5 bias: mirrors, class-AB replicas, power-down, level shifters]
                        ^ EN, HOLD (both polarities, 3.3 V)
  PD, CLK (1.2 V) --> [sequencer] --> READY
```

B1 `pelad_input`, B2 `pelad_fvf`, B3 `pelad_out`, B4 `pelad_gma` (one unit is gma1, six units in
parallel are gma2), B5 `pelad_bias`. The summing nodes XGN and XGP carry designed damping
capacitors (CXN, CXP) beside Cc; the architecture's VMID is not used (each gma cell makes its own
reference level; `cells/pelad_gma.spice`). `spice/pelad_core.spice` joins B2, B3, both B4 and the compensation network;
`spice/pelad_amp.spice` adds B1 and B5.

## Results at the typical corner

Every figure below is from one whole run of the sign-off, `signoff run signoff/pelad.toml` (what
`make check` runs), on the schematic netlists of the leaf cells with the core's estimated wire loads
(no layout is drawn yet): tt, 3.3 V, 27 C, 10 pF unless the row says otherwise. The same run's
worst corner is beside it; the run's per-corner values are in `build/signoff/pelad/spec/values.csv`.
`make` reruns the first three benches (settle, ac, iq) at typical alone.
The run's verdict is SIGNOFF OPEN: what fails stands in `signoff/pending`.

| row | figure | limit | typical | worst corner in the run | met |
|---|---|---|---|---|---|
| settling | settle.t_settle_ns (six 1 V edges, 0.65 to 2.65 V) | at most 60 ns | 53.9 ns | 70.9 ns, slow | typ only |
| settling_mismatch | settle.t_settle_ns, 10 samples | at most 60 ns | 43.3 to 56.6 ns | (typ only) | yes |
| ugb | ac.ugb_mhz, worst of 0.65, 1.65, 2.65 V | at least 40 MHz | 34.2 MHz (43.8 at 1.65 V) | 24.5 MHz, slow | no |
| phase_margin | ac.pm_deg, 2, 5, 10, 20 pF | at least 55 deg | 50.7 deg (20 pF) | 0 deg, fast 2 and 5 pF (ringing) | no |
| thd | thd.thd_dbc | at most -70 dBc | -74.3 dBc | -69.1 dBc, slow_cold | typ only |
| wake | wake.t_wake_ns | at most 1000 ns | 913.5 ns | 933.9 ns, fast | yes |
| pd_current | pd.i_pd_ua (fast, 105 C) | at most 2 uA | (fast only) | 0.031 uA | yes |
| supply_current | iq.i_vdd_ma, 20 samples | at most 6 mA | 4.94 to 5.65 mA | (typ only) | yes |
| dc_gain (stretch) | ac.a0_db | at least 110 dB | 76.0 dB | 70.3 dB, slow | no |
| input_noise (stretch) | noise.vn_1mhz_nv | at most 12 nV/rtHz | 60.0 nV/rtHz | typ is the worst (37.2 to 60.0) | no |
| input_offset (reported) | offset.vos_mv, mean +- 3 sigma of 30 samples | none | -34.5 to 38.9 mV | (typ only) | |
| model_settling | model.settle_error_pct | at most 15 % | not built | | no |
| sequencer rows | seq_sim, seq_flow | | not built | | no |

The project's own rows in the same run: gm1_flatness (gmcm, at most 15 %) 16.8 % at typ, 40.8 %
at slow_cold; output-pair Iq 0.55 to 1.85 mA over corners and 3.0 to 3.6 V (0.5 to 2 mA: met);
peak output current in a 1 V step 1.69 mA in and 1.35 mA out (at least 2.5 mA: not met);
local_loop_pm 52.5 deg at typ, 2 pF, 28.8 deg at fast (at least 45); offset_swing 13.1 mV
(at most 0.4 mV, 3 sigma); thd_mismatch -59.0 dBc worst of 5 samples (at most -70 dBc).

`make check` judges every row at every corner of the specification; the sign-off's own tables are
left in `build/signoff/NAME/spec/table.md` and `values.csv`.

## Curves at typical

`make plots` reruns the settle and wake benches at typical and draws them (tools/plot_waves.py):

![settling of the six 1 V edges into 10 pF, and the error against each final value](docs/settle_typ.png)

![wake-up: PD, EN, HOLD, READY and the output from VSS to 2.65 V](docs/wake_typ.png)

At release of the hold the output runs to VDD for about 50 ns before it comes back to 2.65 V: the
loop was open while the output stage was parked, and stage 1 sat at its limit (the wake row is met,
913.5 ns at typical; the overshoot is not yet limited).

## Commands

    make          # the netlists, then the main job: settle, ac and iq at the typical corner
    make check    # the tests: pytest, the build from source, then signoff run on every configuration

`make` prints a table of every figure that the three benches printed, then each row's verdict at
typical, naming the unmet ones (they stand in `signoff/pending`); it exits non-zero only when a
run failed or printed no row. `make SIM_FLAGS='--corner typ --samples 0'` leaves the mismatch
samples out. Other targets: `make netlists` (the xschem views and netlists of the leaf cells),
`make views` (only the views), `make seq` (the sequencer for d_cosim), `make test` (pytest alone),
`make clean`, and the recorded runs `make comp-removed` (docs/ac_comp_removed.md, review R3),
`make gma-mismatch` (docs/gma_mismatch.txt, second review case 1) and `make plots` (docs/*.png). CI runs `bash .ci/run`, which installs what it uses and calls
`make check`.

## Tools

- ngspice 45, with the IHP models (OSDI) loaded through the kit's `.spiceinit`; `PDK=ihp-sg13g2`
  (the Makefile exports it)
- xschem, with the kit's xschemrc; it needs a `$HOME/.xschem` folder, which the Makefile makes
- Icarus Verilog (iverilog, vvp) and ngspice's d_cosim library for it, for the sequencer
- python3 with a venv: `/usr/bin/python3 -m venv .venv` and `.venv/bin/pip install -r
  requirements.txt` (numpy, scipy, control, pytest, matplotlib); `.ci/run` does both
- the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- `signoff`, the sign-off command (`signoff help`). Only SIGNOFF PASS is signed off: SIGNOFF OPEN
  means that everything that fails is on the pending list.

## Repository

| path | holds |
|---|---|
| `cells/` | the five leaf cells: `NAME.spice`, hand-written, each device's reason beside it; `NAME.sch` and `NAME.sym`, generated from it by `tools/spice2sch.py` (edit the .spice, then `make views`) |
| `spice/` | the hand-written levels above the leaves: `pelad_core.spice`, `pelad_amp.spice` |
| `benches/` | plain ngspice decks and their post scripts; the sequencer's d_cosim wrapper |
| `model/` | the linear nodal model (`smallsignal.py`) and the waveform extractors (`extract.py`); the model in time is not built yet |
| `rtl/` | the sequencer in SystemVerilog, and `seq.mk` that builds it for d_cosim |
| `tb/`, `flow/`, `layout/` | not built yet: the sequencer's bench and OpenROAD script, the core's Magic Tcl layout |
| `signoff/` | `pelad.toml` (kind models), `pelad.limits.toml` (the locked copy of the specification's rows), `pending` |
| `tests/` | pytest; `tests/cases/` test inputs the project writes, `tests/fixtures/` files taken from elsewhere, `tests/faults/` planted faults |
| `tools/` | `spice2sch.py` (the xschem views from the cells' SPICE), `comp_removed_table.py` (`make comp-removed`) |
| `docs/` | the datasheet, the review table `docs/review.md`, PNG plots |
| `notes/` | one short note for each design failure, with its cause and fix |
| `build/` | everything made: netlists, the sequencer image, sign-off runs; never committed |

## Pending

What is not met yet stands in `signoff/pending`, one row each (`pelad:spec:ROW` and its reason),
and is still run and printed; `make check` prints the list first. The review findings and their
status are in `docs/review.md`.
