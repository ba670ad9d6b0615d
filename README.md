# PELAD

PELAD is a single-ended, rail-to-rail-input ADC driver amplifier, a hard macro on IHP SG13G2 for
the sampling capacitors (2 to 20 pF) of a 10-bit SAR converter. It is a three-stage amplifier
(gain, unity buffer, gain) used as a unity-gain buffer, meant to settle a 1 V step into 10 pF to
0.1 % within 60 ns from a 3.3 V supply. It is compensated by dual-loop active feedback (DLAFC),
with no Miller capacitor from the output back to the first stage, after the DLAFC
driver-amplifier paper (section 2.3). It sleeps between conversion bursts and wakes through a
SystemVerilog sequencer on the 1.2 V logic supply. Every analog device is an sg13_hv MOS
transistor at 3.3 V, an rsil resistor or a cap_cmim capacitor; the sequencer is sg13g2 standard
cells. The datasheet, written for integrators, is `doc/datasheet.md`.

## Block diagram

```
                      .-------- gma2 (NMOS pair) <-- FB2 <-- Ca2 ----------------------.
                      |   FB2 side -> FTM, VMID side -> FTO     RB2 to VMID              |
                      v                                                                  |
  INP --->+---------------------+  XGN  +-----------+  GN  +-----------+                 |
          | B1 input pairs,     |------>| B2 FVF2   |----->| B3 class- |                 |
  INN --->| steered tails,      |       |  (NMOS)   |      | AB output |---+---> OUT ----+
          | folded-cascode sum: |  floating class-AB pair  |   pair    |   |             |
          | folding nodes FTM,  |  XGP  +-----------+  GP  |           |   |             |
          | FTO, CCS, FBO       |------>| B2 FVF1   |----->|           |   |             |
          +---------------------+       |  (PMOS)   |      +-----------+   |             |
               ^      ^   \__ Rm-Cm from XGP to GP __/                     |             |
               |      |                                                    |             |
               |      '--- gma1 (PMOS pair) <-- FB1 <-- Ca1 ---------------+-------------'
               |          FB1 side -> CCS, VMID side -> FBO; RB1 and CB1 to VMID
               '-- CCS <-- Cc <-- GN   (current-buffer inner loop)

  IBIAS 10 uA --> [B5 bias: mirrors, class-AB replicas, gma tail servo, hold clamps on XGN
                   and XGP, VMID diamond follower, power-down, level shifters]
                   <-- EN, HOLD (both polarities, 3.3 V)
  PD, CLK (1.2 V) --> [sequencer] --> READY
```

B1 `pelad_input`, B2 `pelad_fvf`, B3 `pelad_out`, B4 `pelad_gma` (both transconductors in one
cell: each a simple differential pair whose drains fold into B1's folding nodes like a third
input pair), B5 `pelad_bias`. `spice/pelad_core.spice` joins B2, B3, B4 and the compensation
network; this core is drawn (`layout/pelad_core.tcl`). `spice/pelad_amp.spice` adds B1 and B5.
In B1 the high steering mirror expands from 1:1 to about 1:2.4 as it takes over the pMOS tail, and
folds two thirds of the nMOS pair's added current back into the top folding nodes, so that neither gm1
nor the folding nodes' poles move much where the pairs hand over.
The summing nodes carry damping capacitors CXN and CXP beside Cc, and VMID sits near mid-rail,
driven by a diamond follower with 40 pF of cap_cmim. RB1 and RB2 are rsil resistors, and a
constant-gm loop in B5 (a replica of gma2's device against an rsil of RB's kind) sets both gma
tails and gma2's folding current, so that gma1 RB1 and gma2 RB2 stay within a few percent of
their typical values at every corner. During the hold two small follower amplifiers in B5 hold
XGN and XGP on copies of their quiescent levels.

## Results

Every figure below comes from one whole run of the sign-off, `signoff run signoff/pelad.toml`
(what `make check` runs). In that run the drawn core is simulated as extracted from its layout
(capacitance only), and the input stage and the bias block as schematics, which the source
column calls "extracted core". The model row compares the behavioural model with those
transistors, and the sequencer rows come from its RTL in Icarus and from its routed layout. The
corners are listed in `doc/datasheet.md`, which holds the same tables with a user's guide. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in
`signoff/pending`, with its reason and best figure.

The run named below is the one that CI made on a clean clone of commit b574fa4. It ended
SIGNOFF OPEN: ugb, thd, offset_swing, thd_mismatch, model_settling and the planted fault
replica_width (which the outstage bench cannot catch, because it does not converge at fast with
that fault) stand in `signoff/pending`. The project's row phase_margin_ff_3v0 came later and
stands there too: phase_margin fails at 20 pF at ff and 3.0 V, near INP 1.0 V and 1.95 V, where
the input pairs hand over, with 54.05 deg at worst at -40 C and 1.95 V (`signoff sim
signoff/pelad.toml achand` on the sources of 5bc5e08); it is met at the four corners at every
level. CI on a clean clone of b5443c4 also ended SIGNOFF OPEN (pelad_core SIGNOFF PASS), but that
row's two runs were stopped by the memory limit while other runs shared the machine and gave no
value, so `make datasheet` refused that run and the tables below are still those of b574fa4.

<!-- generated: runs -->
Generated by `make datasheet` (tools/datasheet.py) from the values and report of `signoff run signoff/pelad.toml` (OPEN, signoff 1.6c, sources of commit b574fa4) and `signoff run signoff/pelad_core.toml` (PASS, signoff 1.6c, sources of commit b574fa4), the runs that `make check` makes.
<!-- end generated -->

<!-- generated: pelad_locked -->
| row | figure | limit | typ | slow | slow_cold | fast | worst | source | status |
|---|---|---|---|---|---|---|---|---|---|
| ugb (MHz) | `ac.ugb_mhz` | >= 40 MHz | 22.88 | 16.12 | 22.55 | 31.55 | 16.12 (slow cload=10p) | extracted core | unmet, pending |
| phase_margin (deg) | `ac.pm_deg` | >= 55 deg | 57.39 (cload=20p) | 58.9 (cload=20p) | 57.42 (cload=20p) | 57.42 (cload=20p) | 57.39 (typ cload=20p) | extracted core | met |
| settling (ns) | `settle.t_settle_ns` | <= 60 ns | 43.68 | 55.45 | 44.12 | 36.22 | 55.45 (slow cload=10p) | extracted core | met |
| settling_mismatch (ns) | `settle.t_settle_ns` | <= 60 ns | 40.59 to 47.55 (10 samples) |  |  |  | 47.55 (typ cload=10p sample 10) | extracted core | met |
| thd (dBc) | `thd.thd_dbc` | <= -70 dBc | -70.56 | -67.13 | -72.71 | -67.66 | -67.13 (slow cload=10p) | extracted core | unmet, pending |
| wake (ns) | `wake.t_wake_ns` | <= 1000 ns | 912.7 | 933.5 | 906.8 | 906.5 | 933.5 (slow cload=10p) | extracted core | met |
| pd_current (uA) | `pd.i_pd_ua` | <= 2 uA |  |  |  | 0.05876 | 0.05876 (fast temp=105) | extracted core | met |
| supply_current (mA) | `iq.i_vdd_ma` | <= 6 mA | 4.839 to 5.422 (20 samples) |  |  |  | 5.422 (typ sample 12) | extracted core | met |
| dc_gain (dB) | `ac.a0_db` | >= 110 dB | 80.75 | 65.87 | 73.91 | 81.01 | 65.87 (slow) | extracted core | unmet, stretch |
| input_noise (nV/rtHz) | `noise.vn_1mhz_nv` | <= 12 nV/rtHz | 44.03 | 50.14 | 36.78 | 39.16 | 50.14 (slow) | extracted core | unmet, stretch |
| input_offset (mV) | `offset.vos_mv` | none | -22.93 to 27.67 (3sigma of 30 samples) |  |  |  |  | extracted core | reported |
| model_settling (%) | `model.settle_error_pct` | <= 15 % | 29.96 |  |  |  | 29.96 (typ) | model | unmet, pending |
| sequencer_bench | `seq_sim.failures` | <= 0 |  |  |  |  | 0 (no analog corner) | RTL | met |
| sequencer_setup (ns) | `seq_flow.setup_slack_ns` | >= 0 ns |  |  |  |  | 3.894 (no analog corner) | routed | met |
| sequencer_hold (ns) | `seq_flow.hold_slack_ns` | >= 0 ns |  |  |  |  | 0.1296 (no analog corner) | routed | met |
| sequencer_routing | `seq_flow.violations` | <= 0 |  |  |  |  | 0 (no analog corner) | routed | met |
<!-- end generated -->

The project's own rows in the same run:

<!-- generated: pelad_own -->
| row | figure | limit | typ | slow | slow_cold | fast | worst | source | status |
|---|---|---|---|---|---|---|---|---|---|
| gm1_flatness (%) | `gmcm.gm1_var_pct` | <= 15 % | 10.05 | 9.852 | 8.426 | 8.964 | 10.05 (typ) | extracted core | met |
| out_iq_low (mA) | `outstage.iq_out_min_ma` | >= 0.5 mA | 1.379 | 1.282 | 1.339 | 1.543 | 1.282 (slow) | extracted core | met |
| out_iq_high (mA) | `outstage.iq_out_max_ma` | <= 2 mA | 1.604 | 1.473 | 1.584 | 1.834 | 1.834 (fast) | extracted core | met |
| out_peak_source (mA) | `outstage.ipeak_src_ma` | >= 2.5 mA | 10.74 | 9.166 | 9.401 | 11.52 | 9.166 (slow) | extracted core | met |
| out_peak_sink (mA) | `outstage.ipeak_snk_ma` | >= 2.5 mA | 13.5 | 7.161 | 11.53 | 17.37 | 7.161 (slow) | extracted core | met |
| float_sat (V) | `outstage.float_sat_min_v` | >= 0 V | 0.2315 | 0.3683 | 0.5901 | 0.055 | 0.055 (fast) | extracted core | met |
| ready_margin (ns) | `wake.ready_margin_ns` | >= 0 ns | 92.75 | 71.94 | 98.64 | 98.99 | 71.94 (slow cload=10p) | extracted core | met |
| local_loop_pm (deg) | `localloop.ll_pm_deg` | >= 45 deg | 70.34 (cload=2p) | 76.28 (cload=2p) | 79.14 (cload=2p) | 60.98 (cload=2p) | 60.98 (fast cload=2p) | extracted core | met |
| offset_swing (mV) | `offset.dvos_swing_mv` | <= 0.4 mV | -3.792 to 9.043 (3sigma of 30 samples) |  |  |  | 9.043 (typ, 3sigma of 30 samples) | extracted core | unmet, pending |
| thd_mismatch (dBc) | `thd.thd_dbc` | <= -70 dBc | -71.34 to -62.28 (5 samples) |  |  |  | -62.28 (typ cload=10p sample 3) | extracted core | unmet, pending |
| gma_rb_tracking (%) | `gma.gma_rb_dev_pct` | <= 5 % | 0.04556 | 0.9343 | 2.319 | 1.889 | 2.319 (slow_cold) | extracted core | met |
| vmid_impedance (Ohm) | `vmid.z_100mhz_ohm` | <= 50 Ohm | 33.92 | 31.39 | 30.9 | 36.56 | 36.56 (fast) | extracted core | met |
| vmid_settling (ns) | `vmid.t_settle_ns` | <= 400 ns | 193.9 | 196.5 | 186.8 | 190.7 | 196.5 (slow) | extracted core | met |
<!-- end generated -->

## Curves at typical

`make plots` reruns the ac, settle, thd and wake benches at typical and draws them
(tools/plot_waves.py):

![open-loop gain and phase at 2, 10 and 20 pF](doc/bode_typ.png)

![settling of the six 1 V edges into 10 pF, and the error against each final value](doc/settle_typ.png)

![output spectrum of the thd bench](doc/thd_typ.png)

![wake-up: PD, EN, HOLD, READY and the output from VSS to 2.65 V](doc/wake_typ.png)

During the hold the summing nodes are held near their quiescent levels, so at the release the
output rises to 2.65 V from balance and does not run to a rail. READY rises nine clock cycles after
HOLD falls, once the output has settled at every corner.

## Layout

![the drawn core](doc/layout.png)

The core (FVFs, output pair, both gma pairs, the compensation network) is drawn by one Magic Tcl
script, `layout/pelad_core.tcl`, from the kit's devices. `signoff run signoff/pelad_core.toml`
judges it: zero DRC errors, an LVS match, 1.85 pF of wiring and 81,680 um2, and the row core_iq
(output NMOS quiescent current, 0.99 to 1.11 mA over the four corners), in the run named above. Its verdict is SIGNOFF PASS. `make layout-rules` measures two of the kit's rules with the
project's own script (`tools/layout_rules.py`): the farthest N+ lies 10.95 um from a substrate tie
(at most 20 um), and the least space beside a wide line is 2.0 um on Metal1 and 0.8 um on Metal2
to Metal5.

## Sequencer

`rtl/pelad_seq.sv` runs in the wake bench through d_cosim, and has two benches of its own. A
self-checking testbench (`tb/pelad_seq_tb.sv`) drives twelve PD patterns on the 50 MHz clock
around a settle-delay stand-in for the amplifier, and a reset test (`tb/pelad_seq_reset_tb.sv`)
fails on any unknown output. The stock OpenROAD flow takes the sequencer to a routed layout of 51
cells (ten flip-flops, 876 um2, from the flow's reports of `make seq-flow`) in a 57.6 x 64.3 um
core, which is timed at the slow and fast
corners one at a time. `doc/benches.md` describes both benches.

## Model

`model/smallsignal.py` is the nodal network of the amplifier, node by node, with the folding
nodes that the gma pairs enter, the pairs' tails, the FVFs' internal nodes and every coupling
between them. `make fit CORNER=slow` runs the buffer's operating point at the three input levels
through `signoff sim` and writes every element value to `model/fit/slow.toml`, a generated file.
`make model-vs-ac` prints the model beside ngspice ac at typical for 2, 10 and 20 pF and the
three levels (`doc/model_vs_ac.md`: every one of the 12 cases within 5 deg and 10 %, on the
extracted core), with the model's closed-loop pairs at 2 pF and their residues in the step. Each
fit records a SHA-256 of the sources it was fitted on, and `tests/test_sources.py` fails on a fit
older than the circuit; `make fits` refits every corner. `python -m model.size model/fit/*.toml`
searches the compensation network over the four corners' fits (`--hold-gma-rb` holds gma RB as
the servo does), and `make ugb-limit` records the trade that bounds the UGB at slow
(`notes/ugb/limit.md`).

The model in time (`model/transient.py`) is the same network as a buffer, integrated with
scipy's `solve_ivp`, with the input and gma pairs limited by their tails, the output devices'
and VMID's follower's currents from sweeps of their copies, and VMID as a node of its own. The
command bench `model` fits it at the corner that signoff gives and steps it beside the
transistors. In the whole run named above, at typical, it gave 41.4 ns against 31.9 ns for the
rising step and 43.1 ns against 33.8 ns for the falling one, which misses the model_settling row
(30.0 %, row 15 %), and 25.6 MHz and 72.3 deg at 10 pF against ngspice's 25.0 MHz and 72.4 deg.
`make model-thdn` records the model's THD+N over a
long record (`doc/model_thdn.md`), with a noise part estimated from `.noise`.

## Commands

On a fresh machine these two commands do all the set-up, the venv included:

    make          # the venv, the netlists, the core's layout, then the main job: settle, ac and iq at typical
    make check    # the tests: pytest, the build from source, then signoff run on every configuration

`make` prints a table of every figure that the three benches printed, then each row's verdict at
typical, naming the unmet ones; it exits non-zero only when a run failed or printed no row.
Other targets: `make netlists`, `make views`, `make seq`, `make layout`, `make core-netlist`,
`make layout-rules`, `make layout-png`, `make test`, `make clean`, the sequencer's benches
`make seq-sim` and `make seq-flow`, and the recorded runs `make fit CORNER=...`,
`make fits`, `make model-vs-ac`, `make crossings` (`doc/crossings.md`), `make comp-removed`
(`doc/ac_comp_removed.md`), `make gma-mismatch` (`doc/gma_mismatch.txt`), `make model-thdn`
(`doc/model_thdn.md`), `make ugb-limit` (`notes/ugb/limit-figures.md`), `make plots`
(`doc/*.png`), `make sweep-typ`, `make sweep-slow`, `make sweep-slow_cold`, `make sweep-fast` and
`make sweep-mismatch` (every bench with a row at one corner set, written to `doc/sweeps/`; none is
committed, because the whole run's tables above hold the same rows at every corner), and
`make datasheet`, which writes the tables of `doc/datasheet.md` from the runs that `make check`
leaves. CI runs `bash .ci/run`, which installs what it uses and calls `make check`.
`doc/benches.md` describes every bench.

## Tools

- `signoff`, the sign-off command (`signoff help`), which the project needs: it judges every row.
  Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that fails
  is on the pending list.
- ngspice 45 with the IHP models (OSDI) through the kit's `.spiceinit`; `PDK=ihp-sg13g2`.
- xschem with the kit's xschemrc (it needs a `$HOME/.xschem` folder, which the Makefile makes),
  Magic and KLayout (its Python module from `$PYTHON_EXE`) for the layout.
- Icarus Verilog and ngspice's d_cosim for the sequencer, and OpenROAD-flow-scripts under
  `$FLOW_HOME` (Yosys with read_slang, OpenROAD, KLayout) for its layout.
- python3 with a venv from `requirements.txt` (numpy, scipy, control, pytest, matplotlib).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Repository

| path | holds |
|---|---|
| `cells/` | the five leaf cells: `NAME.spice`, hand-written; `NAME.sch` and `NAME.sym`, generated from it by `tools/spice2sch.py` |
| `spice/` | the hand-written levels above the leaves: `pelad_core.spice`, `pelad_amp.spice` |
| `layout/` | the core's Magic script and its picture script |
| `benches/` | plain ngspice decks, their post scripts and `run_deck.py` for decks that name core devices by role |
| `model/` | the nodal model, its fit, the sizing search and the waveform extractors |
| `rtl/` | the sequencer in SystemVerilog, and `seq.mk` that builds it for d_cosim |
| `tb/` | the sequencer's testbench, its reset test and their driver |
| `flow/` | the sequencer's ORFS configuration, SDC, run script, corner timing and report reader |
| `signoff/` | `pelad.toml` (kind models), `pelad_core.toml` (kind analog), the locked limits, `pending` |
| `tests/` | pytest; `tests/cases/` test inputs the project writes, `tests/faults/` the planted faults |
| `tools/` | the views generator, the layout-rule script, the crossings and comparison tables |
| `doc/` | the review table `design_review.rst`, the bench guide, recorded runs and PNG plots |
| `notes/` | one short note for each design failure, with its cause and fix |
| `build/` | everything made; never committed |

The review findings and their status are in `doc/design_review.rst`; what is not met stands in
`signoff/pending`, and `make check` prints that list first.
