# PELAD rail-to-rail ADC driver

PELAD is a single-ended, rail-to-rail-input amplifier that you place in front of the sampling
capacitors of a 10-bit SAR converter on IHP SG13G2. It is used as a unity-gain buffer and is meant
to settle a 1 V step into 10 pF to 0.1 % within 60 ns from a 3.3 V supply. Three stages (gain,
unity buffer, gain) are compensated by dual-loop active feedback, with no Miller capacitor from
the output back to the input stage. Between conversion bursts you power it down, and a small
sequencer on the 1.2 V logic supply wakes it up and tells the converter when it may sample.

The analog part is a hard macro of sg13_hv transistors at 3.3 V, rsil resistors and cap_cmim
capacitors. The sequencer is synthesised from SystemVerilog into sg13g2 standard cells.

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V analog supply (3.0 to 3.6 V). VSS is also the substrate |
| VDDL | supply | 1.2 V logic supply (1.08 to 1.32 V) for the sequencer and the level shifters |
| INP | analog input | signal input |
| INN | analog input | inverting input. Tie it to OUT for the buffer |
| OUT | analog output | to the sampling capacitors, 2 to 20 pF |
| IBIAS | analog input | 10 uA, sunk from a source on the 3.3 V rail. The path opens in power-down |
| PD | 1.2 V input | power-down, high is off, asynchronous. The clock may stop while PD is high |
| CLK | 1.2 V input | 50 MHz clock |
| READY | 1.2 V output | high once the wake-up sequence has released the compensation and the output has settled |

## Operating modes

| mode | PD | what happens |
|---|---|---|
| power-down | high | The bias path from IBIAS is opened, every current source is off and the output pair's gates are parked at the rails. The sequencer is held in reset, so READY, EN and HOLD are low. You can stop CLK. |
| wake-up | falls | The sequencer enables the bias, holds the feedback capacitors Ca1 and Ca2 at mid-rail and the summing nodes at their quiescent levels for 40 clock cycles, releases them, and raises READY nine cycles later. |
| run | low, READY high | The amplifier follows INP. |

### Wake-up sequence

All times are in periods of the 50 MHz clock, counted from the first rising edge after PD falls.

| event | edge | time at 50 MHz |
|---|---|---|
| PD released into the two-flip-flop synchroniser | 1 | up to 20 ns |
| EN and HOLD rise, bias and VMID start | 2 | up to 40 ns |
| HOLD falls, Ca1 and Ca2 are released | 42 | up to 840 ns |
| READY rises | 51 | up to 1020 ns |

The output must be within 1 mV of its final value within 1 us of the release of PD (row wake).
READY rises only after the output has settled at every corner (row ready_margin). A PD pulse
resets the sequencer, and the sequence starts again when PD falls.

## Using the buffer

Connect INN to OUT and drive INP from a source of 50 Ohm or less. The benches drive it through
50 Ohm with 1 ns edges. The rows hold for inputs from 0.65 to 2.65 V, except phase_margin at ff
and 3.0 V: at 20 pF it fails near INP 1.0 V and 1.95 V, where the input pairs hand over, with
54.05 deg at worst (-40 C, 1.95 V; row phase_margin_ff_3v0, listed in `signoff/pending`;
`signoff sim signoff/pelad.toml achand` on the sources of 5bc5e08). The benches read the rows at these levels: ac (ugb, phase_margin, dc_gain) at
every 0.25 V from 0.65 to 2.65 V, which crosses both handovers between the input pairs at every
supply; achand at every 0.05 V across both handovers at 3.0 V; gmcm every 20 mV from 0.65 to
2.65 V; thd over its 2 Vpp sine around 1.65 V; settle on 1 V edges between 0.65, 1.15, 1.65, 2.15 and
2.65 V; offset and localloop at 0.65, 1.65 and 2.65 V; outstage at 1.65 V and on steps between
1.15 and 2.15 V; wake at 2.65 V; iq and noise at 1.65 V. The load is the
converter's sampling capacitance, 2 to 20 pF, and the rows are stated at 10 pF unless they say
otherwise. Feed IBIAS with 10 uA from a current source on the 3.3 V rail. The source must
tolerate being opened in power-down.

The input offset is reported untrimmed and gates nothing. The input noise comes from ngspice's
`.noise` on the schematic input stage and the extracted core. ngspice has no periodic noise
analysis and its devices are silent in a transient, so any noise figure in a time record (the
model's THD+N) is an estimate made from that density.

## Electrical characteristics

The tables below hold every row of the sign-off with its limit, its figure at each corner and its
worst. The corners are:

| corner | process | VDD | VDDL | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| typ | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 3.0 V | 1.08 V | 105 C | worst case |
| slow_cold | ss | 3.0 V | 1.08 V | -40 C | worst case |
| fast | ff | 3.6 V | 1.32 V | -40 C | best case |

A figure given with a condition (cload=2p) is the worst of that corner's conditions. Mismatch rows
run fixed-seed samples at typical and give the range of their samples, or the bounds of their
statistic (mean and 3 sigma). The source column tags each figure:

| source | meaning |
|---|---|
| extracted core | the whole amplifier as transistors, with the drawn core (FVFs, output pair, both transconductors and the compensation network) extracted from its layout with its wiring capacitance, and the input stage and bias block as schematics |
| extracted | the drawn core alone, extracted from its layout |
| model | the behavioural model, against the extracted transistors |
| RTL | the sequencer's SystemVerilog in Icarus |
| routed | the sequencer after the stock OpenROAD flow, timed at the slow and fast Liberty corners one at a time with a 5 % derate, so it has no analog corner |

The status column gives the sign-off's verdict on the row. A row marked pending is unmet and
stands in the project's pending list, which is reproduced at the end of this datasheet with the
reason and best figure of each item. A stretch row is printed and gates nothing.

<!-- generated: runs -->
Generated by `make datasheet` (tools/datasheet.py) from the values and report of `signoff run signoff/pelad.toml` (OPEN, signoff 1.6c, sources of commit b574fa4) and `signoff run signoff/pelad_core.toml` (PASS, signoff 1.6c, sources of commit b574fa4), the runs that `make check` makes.
<!-- end generated -->

### Rows of the specification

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

### Rows of the design

These rows hold the blocks to the budgets that the specification's rows need: the input stage's
gm1 over the common mode, the output stage's quiescent and peak current, the local loops, the
offset's change over the input range and the mid-rail level VMID.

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

### The drawn core alone

<!-- generated: pelad_core -->
| row | figure | limit | typ | slow | slow_cold | fast | worst | source | status |
|---|---|---|---|---|---|---|---|---|---|
| core_iq (mA) | `core.iq_n_ma` | >= 0.5 and <= 2 mA | 1.067 | 1.048 | 0.989 | 1.108 | 0.989 (slow_cold) | extracted | met |
<!-- end generated -->

## Behavioural model

The behavioural model is the amplifier's nodal network in time: stage-1 and transconductor
currents limited by their tails, gm1 and the offset against the input level, the output pair's
current law and the mid-rail follower, all taken from simulations of the transistors at the same
corner in the same run. You can use it for records too long for the transistors. Its command
bench `model` compares it with the extracted transistors at typical. In the whole run named
above, it gave:

| figure | model | transistors |
|---|---|---|
| 0.1 % settling, 1.15 V to 2.15 V | 41.44 ns | 31.89 ns |
| 0.1 % settling, 2.15 V to 1.15 V | 43.15 ns | 33.79 ns |
| unity-gain bandwidth at 2, 10, 20 pF | 26.61, 25.59, 23.09 MHz | 25.92, 24.97, 22.65 MHz |
| phase margin at 2, 10, 20 pF | 87.13, 72.26, 59.27 deg | 86.67, 72.45, 59.76 deg |

The bandwidth and margin are read at an input of 1.65 V. The settling times miss the
model_settling row (30.0 %): the model settles about 10 ns later than the transistors on both
edges. Use the model for the small-signal figures and the
distortion, and the transistors for settling times near the band. The model's long THD+N record
at 5 MS/s (`make model-thdn`, recorded in `model_thdn.md` beside this datasheet) gave -70.9 dB at
typical, with a noise part estimated from `.noise`.

## Typical curves

Each curve is drawn by `make plots` (tools/plot_waves.py) from a `signoff sim` run at typical
with the extracted core, as its title says.

![open-loop gain and phase at 2, 10 and 20 pF](bode_typ.png)

![settling of six 1 V edges into 10 pF, and the error against each final value](settle_typ.png)

![output spectrum of the thd bench](thd_typ.png)

![wake-up from PD with the output starting at VSS](wake_typ.png)

## Layout

![the drawn core](layout.png)

The core is drawn by `layout/pelad_core.tcl` from the kit's devices and judged by
`signoff run signoff/pelad_core.toml` (DRC, LVS and the core_iq row above).

## Open items

Every item that is not met or not built yet, as the pending list gives it:

<!-- generated: pending -->
| item | reason and best figure |
|---|---|
| `pelad:spec:ugb` | 16.1 MHz at slow, 10 pF (row: 40); 22.9 MHz at typ, 22.6 at slow_cold, 31.6 at fast, with gma RB held by the tail servo and phase_margin met at every corner and input level. Three attempts (notes/ugb/attempt-1.md to attempt-3.md) reach 17.4 to 21.9 MHz at slow but take the margin at 20 pF to 48 to 53 deg; the analysis (notes/ugb/limit.md, make ugb-limit) gives about 6.1 mA more for 40 MHz at slow against 0.58 mA of headroom under the 6 mA row (review R22) |
| `pelad:spec:thd` | -67.1 dBc at slow, 10 pF (row: -70); -67.7 dBc at fast; met at typ (-70.6) and slow_cold (-72.7): the UGB is 16.1 MHz at slow, so the loop gain at 100 kHz is low there; the mechanism is the subject of the THD issue |
| `pelad:spec:offset_swing` | 9.0 mV, mean + 3 sigma of 30 samples at typ (row: 0.4): gma2's pair puts 5.3 uA (1 sigma) into the folding nodes (make gma-mismatch), which stage 1 (0.49 to 0.75 mS in the fits over the corners and range) cancels with a level-dependent input error (review R18) |
| `pelad:spec:thd_mismatch` | -62.3 dBc, worst of 5 samples at typ, 10 pF (row: -70); -71.3 dBc at best: the offset_swing error turned into harmonics |
| `pelad:spec:model_settling` | 30.0 % at typ (row: 15): the model settles about 10 ns later than the transistors on both edges, 41.4 against 31.9 ns rising and 43.1 against 33.8 ns falling (review R8); the subject of the THD, tail and offset issue |
| `crossings` | make crossings (doc/crossings.md, schematic input stage and bias, extracted core): outstage fails to converge at the ff, -40 C, 3.6 V, wcs crossing (Transient solution failed at its operating point), so that bench recorded no value at any crossing; its printed figures give float_sat -0.125 V at the ff, 105 C, 3.0 V crossing (row: 0) and at least 0.055 V elsewhere; gmcm, settle, vmid, gma and localloop hold at every crossing, and ac meets phase_margin at its three crossings (55.1 deg at worst, ff, 105 C, 3.0 V, bcs, 20 pF); not yet mended or kept as a row |
| `pelad:faults:replica_width` | the planted fault is not caught: with it, the outstage bench's peak-current sweep does not converge at fast (Transient op failed at VDRP 1.45 V; on a copy, a node shunt got past that sweep but stalled in the sink sweep, and a larger gmin or more stepping did not converge within 7 minutes), so out_iq_low gets no value there; at slow the row reads 0.495 mA (row: 0.5) and would catch it, at typ 0.58, slow_cold 0.55 and fast 0.70 mA |
<!-- end generated -->
