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

  IBIAS 10 uA --> [B5 bias: mirrors, class-AB replicas, VMID diamond follower, power-down,
                   level shifters]  <-- EN, HOLD (both polarities, 3.3 V)
  PD, CLK (1.2 V) --> [sequencer] --> READY
```

B1 `pelad_input`, B2 `pelad_fvf`, B3 `pelad_out`, B4 `pelad_gma` (both transconductors in one
cell: each a simple differential pair whose drains fold into B1's folding nodes like a third
input pair), B5 `pelad_bias`. `spice/pelad_core.spice` joins B2, B3, B4 and the compensation
network; this core is drawn (`layout/pelad_core.tcl`). `spice/pelad_amp.spice` adds B1 and B5.
The summing nodes carry damping capacitors CXN and CXP beside Cc, and VMID sits near mid-rail,
driven by a diamond follower with 10 pF of cap_cmim.

## Results

Every figure below comes from one whole run of the sign-off, `signoff run signoff/pelad.toml`
(what `make check` runs). In that run the drawn core is simulated as extracted from its layout
(capacitance only), and the input stage and the bias block as schematics, which the source
column calls "extracted core". The model row compares the behavioural model with those
transistors, and the sequencer rows come from its RTL in Icarus and from its routed layout. The
corners are listed in `doc/datasheet.md`, which holds the same tables with a user's guide. Its
verdict is SIGNOFF OPEN: everything that fails stands in `signoff/pending`, with its reason and
best figure. Only SIGNOFF PASS is signed off.

<!-- generated: runs -->
<!-- end generated -->

<!-- generated: pelad_locked -->
<!-- end generated -->

The project's own rows in the same run:

<!-- generated: pelad_own -->
<!-- end generated -->

## Curves at typical

`make plots` reruns the ac, settle, thd and wake benches at typical and draws them
(tools/plot_waves.py):

![open-loop gain and phase at 2, 10 and 20 pF](doc/bode_typ.png)

![settling of the six 1 V edges into 10 pF, and the error against each final value](doc/settle_typ.png)

![output spectrum of the thd bench](doc/thd_typ.png)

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
corners one at a time. `doc/benches.md` describes both benches.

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
