# PELAD

PELAD is a single-ended, rail-to-rail-input ADC driver amplifier, a hard macro on IHP SG13G2 for
the sampling capacitors (2 to 20 pF) of a 10-bit SAR converter. It is a three-stage amplifier
(gain, unity buffer, gain) used as a unity-gain buffer, meant to settle a 1 V step into 10 pF to
0.1 % within 60 ns from a 3.3 V supply. It is compensated by dual-loop active feedback (DLAFC),
with no Miller capacitor from the output back to the first stage, after the DLAFC
driver-amplifier paper (section 2.3). It sleeps between conversion bursts and wakes through a
SystemVerilog sequencer on the 1.2 V logic supply. Every analog device is an sg13_hv MOS
transistor at 3.3 V, an rsil resistor or a cap_cmim capacitor; the sequencer is sg13g2 standard
cells.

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

  IBIAS 10 uA --> [B5 bias: mirrors, class-AB replicas, VMID diamond follower, power-down,
                   level shifters]  <-- EN, HOLD (both polarities, 3.3 V)
  PD, CLK (1.2 V) --> [sequencer] --> READY
```

B1 `pelad_input`, B2 `pelad_fvf`, B3 `pelad_out`, B4 `pelad_gma` (both transconductors in one
cell: each a simple differential pair whose drains fold into B1's folding nodes like a third
input pair), B5 `pelad_bias`. `spice/pelad_core.spice` joins B2, B3, B4 and the compensation
network; this core is drawn (`layout/pelad_core.tcl`). `spice/pelad_amp.spice` adds B1 and B5.
The summing nodes carry damping capacitors CXN and CXP beside Cc, and VMID sits at VDD/2 from a
diamond follower with 10 pF of cap_cmim.

## Results

Every figure below comes from one whole run of the sign-off, `signoff run signoff/pelad.toml`
(what `make check` runs), unless the row names another run. In that run the drawn core is
simulated as extracted from its layout (capacitance only), and the input stage and the bias block
as schematics. The conditions are 10 pF and, for typical, tt, 3.3 V and 27 C. The run's
per-corner values are left in `build/signoff/pelad/spec/values.csv`. Its verdict is SIGNOFF OPEN:
everything that fails stands in `signoff/pending`, with its reason and best figure. Only SIGNOFF
PASS is signed off.

| row | figure | limit | typical | worst corner | met |
|---|---|---|---|---|---|
| settling | settle.t_settle_ns, six 1 V edges between 0.65 and 2.65 V | at most 60 ns | 42.5 ns | 60.0 ns, slow | yes |
| settling_mismatch | settle.t_settle_ns, 10 samples | at most 60 ns | 41.0 to 43.7 ns | (typical only) | yes |
| ugb | ac.ugb_mhz, worst of 0.65, 1.65, 2.65 V | at least 40 MHz | 26.1 MHz | 16.9 MHz, slow | no |
| phase_margin | ac.pm_deg, 2, 5, 10, 20 pF | at least 55 deg | 51.2 deg (20 pF) | 0 deg, fast, 2 pF | no |
| thd | thd.thd_dbc | at most -70 dBc | -68.8 dBc | -60.0 dBc, slow | no |
| wake | wake.t_wake_ns | at most 1000 ns | 912.6 ns | 979.0 ns, slow | yes |
| pd_current | pd.i_pd_ua (fast, 105 C) | at most 2 uA | (fast only) | 0.027 uA | yes |
| supply_current | iq.i_vdd_ma, 20 samples | at most 6 mA | 3.73 to 4.46 mA | (typical only) | yes |
| dc_gain (stretch) | ac.a0_db | at least 110 dB | 80.8 dB | 70.5 dB, slow | no |
| input_noise (stretch) | noise.vn_1mhz_nv | at most 12 nV/rtHz | 41.0 nV/rtHz | typical is the worst | no |
| input_offset (reported) | offset.vos_mv, mean +- 3 sigma of 30 samples | none | -22.6 to 23.5 mV | (typical only) | |
| model_settling | model.settle_error_pct, rising and falling 1 V steps | at most 15 % | 5.9 % (signoff sim, not the whole run) | (typical only) | yes |
| sequencer_bench | seq_sim.failures, testbench and reset test in Icarus | at most 0 | 0 (`make seq-sim` alone) | (no corners) | yes |
| sequencer_setup | seq_flow.setup_slack_ns, routed, 5 % derate | at least 0 ns | (slow and fast only) | 3.89 ns, slow (`make seq-flow` alone) | yes |
| sequencer_hold | seq_flow.hold_slack_ns, routed, 5 % derate | at least 0 ns | (slow and fast only) | 0.130 ns, fast (same run) | yes |
| sequencer_routing | seq_flow.violations, DRC and antenna | at most 0 | (no corners) | 0 (same run) | yes |

The project's own rows in the same run:

| row | figure | limit | worst | met |
|---|---|---|---|---|
| gm1_flatness | gmcm.gm1_var_pct | at most 15 % | 39.6 %, slow_cold (15.9 % at typical) | no |
| out_iq_low, out_iq_high | outstage, output pair's Iq over 3.0 to 3.6 V | 0.5 to 2 mA | 0.65 mA, slow_cold; 1.92 mA, fast | yes |
| out_peak_source, out_peak_sink | outstage, gates at full drive, OUT 0.3 V from the rail | at least 2.5 mA | 7.4 mA sourced, 7.8 mA sunk | yes |
| float_sat | outstage, floating pair's Vds - Vdsat | at least 0 V | -0.128 V, fast | no |
| ready_margin | wake, READY after the output has settled | at least 0 ns | 26.5 ns, slow | yes |
| local_loop_pm | localloop, 2, 10, 20 pF | at least 45 deg | 35.6 deg, fast, 2 pF | no |
| offset_swing | offset, 3 sigma of 30 samples | at most 0.4 mV | 12.6 mV | no |
| thd_mismatch | thd, 5 samples | at most -70 dBc | -57.0 dBc | no |
| vmid_impedance | vmid, at 100 MHz | at most 50 Ohm | 112 Ohm, typical (`signoff sim signoff/pelad.toml vmid --corner typ`) | no |
| vmid_settling | vmid, from EN | at most 400 ns | 119 ns, typical (same run) | yes |

## Curves at typical

`make plots` reruns the settle and wake benches at typical and draws them (tools/plot_waves.py):

![settling of the six 1 V edges into 10 pF, and the error against each final value](doc/settle_typ.png)

![wake-up: PD, EN, HOLD, READY and the output from VSS to 2.65 V](doc/wake_typ.png)

At the release of the hold the output runs to VDD for about 50 ns before it comes back to 2.65 V,
because the loop was open while the output pair was parked. READY rises nine clock cycles after
HOLD falls, once the output has settled at every corner.

## Layout

![the drawn core](doc/layout.png)

The core (FVFs, output pair, both gma pairs, the compensation network) is drawn by one Magic Tcl
script, `layout/pelad_core.tcl`, from the kit's devices. `signoff run signoff/pelad_core.toml`
judges it: zero DRC errors, an LVS match (36 devices, 20 ports), 1.79 pF of wiring and
74,700 um2, and the row core_iq (output NMOS quiescent current, 0.96 to 1.08 mA over the four
corners). Its verdict is SIGNOFF PASS. `make layout-rules` measures two of the kit's rules with the
project's own script (`tools/layout_rules.py`): the farthest N+ lies 11.95 um from a substrate tie
(at most 20 um), and the least space beside a wide line is 2.0 um on Metal1 and 0.8 um on Metal2
to Metal5.

## Sequencer

`rtl/pelad_seq.sv` runs in the wake bench through d_cosim, and has two benches of its own. A
self-checking testbench (`tb/pelad_seq_tb.sv`) drives twelve PD patterns on the 50 MHz clock
around a settle-delay stand-in for the amplifier, and a reset test (`tb/pelad_seq_reset_tb.sv`)
fails on any unknown output. The stock OpenROAD flow takes the sequencer to a routed layout of 51
cells (ten flip-flops, 876 um2) in a 57.6 x 64.3 um core, which is timed at the slow and fast
corners one at a time. `doc/benches.md` describes both benches. The sequencer rows above come from
`signoff sim` of each bench alone, not from the whole run.

## Model

`model/smallsignal.py` is the nodal network of the amplifier, node by node, with the folding
nodes that the gma pairs enter, the pairs' tails, the FVFs' internal nodes and every coupling
between them. `make fit CORNER=slow` runs the buffer's operating point at the three input levels
through `signoff sim` and writes every element value to `model/fit/slow.toml`, a generated file.
`make model-vs-ac` prints the model beside ngspice ac at typical for 2, 10 and 20 pF and the
three levels (`doc/model_vs_ac.md`: within 5 deg and 10 % in 8 of 9 cases, on the extracted core).
`python -m model.size model/fit/*.toml` searches the compensation network over the four corners'
fits.

The model in time (`model/transient.py`) is the same network as a buffer, integrated with
scipy's `solve_ivp`, with the input and gma pairs limited by their tails, the output devices'
and VMID's follower's currents from sweeps of their copies, and VMID as a node of its own. The
command bench `model` fits it at the corner that signoff gives and steps it beside the
transistors. Run alone at typical (`signoff sim signoff/pelad.toml model --corner typ`), it gave
34.5 ns against 33.4 ns for the rising step and 43.0 ns against 40.6 ns for the falling one,
5.9 % apart at worst, and 32.7 MHz and 70.7 deg at 10 pF against ngspice's 31.4 MHz and 70.6 deg,
in about two and a half minutes. Run alone at slow, where no row asks for it, it gave 9.0 %, and
the model's THD of -60.1 dBc stands beside the thd bench's -60.0 dBc there. `make model-thdn` records the model's THD+N over a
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
`make model-vs-ac`, `make crossings` (`doc/crossings.md`), `make comp-removed`
(`doc/ac_comp_removed.md`), `make gma-mismatch` (`doc/gma_mismatch.txt`), `make model-thdn`
(`doc/model_thdn.md`), `make plots` (`doc/*.png`), `make sweep-typ`, `make sweep-slow`,
`make sweep-slow_cold`, `make sweep-fast` and `make sweep-mismatch` (every bench with a row at one
corner set, recorded in `doc/sweeps/` with the rows that failed or were not measured), and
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
