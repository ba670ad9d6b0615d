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
| wake-up | falls | The sequencer enables the bias, holds the feedback capacitors Ca1 and Ca2 at mid-rail for 40 clock cycles, releases them, and raises READY nine cycles later. |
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
50 Ohm with 1 ns edges. The input levels that the rows name are 0.65, 1.65 and 2.65 V. The load
is the converter's sampling capacitance, 2 to 20 pF, and the rows are stated at 10 pF unless they
say otherwise. Feed IBIAS with 10 uA from a current source on the 3.3 V rail. The source must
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
Generated by `make datasheet` (tools/datasheet.py) from the values and report of `signoff run signoff/pelad.toml` (OPEN, signoff 1.6c, sources of commit 5807160) and `signoff run signoff/pelad_core.toml` (PASS, signoff 1.6c, sources of commit 5807160), the runs that `make check` makes.
<!-- end generated -->

### Rows of the specification

<!-- generated: pelad_locked -->
| row | figure | limit | typ | slow | slow_cold | fast | worst | source | status |
|---|---|---|---|---|---|---|---|---|---|
| ugb (MHz) | `ac.ugb_mhz` | >= 40 MHz | 25.03 | 15.41 | 24.16 | 40.59 | 15.41 (slow cload=10p) | extracted core | unmet, pending |
| phase_margin (deg) | `ac.pm_deg` | >= 55 deg | 54.92 (cload=20p) | 58.76 (cload=20p) | 51.73 (cload=20p) | 42.75 (cload=20p) | 42.75 (fast cload=20p) | extracted core | unmet, pending |
| settling (ns) | `settle.t_settle_ns` | <= 60 ns | 43.29 | 53.54 | 39.99 | 36.36 | 53.54 (slow cload=10p) | extracted core | met |
| settling_mismatch (ns) | `settle.t_settle_ns` | <= 60 ns | 40.83 to 45.05 (10 samples) |  |  |  | 45.05 (typ cload=10p sample 9) | extracted core | met |
| thd (dBc) | `thd.thd_dbc` | <= -70 dBc | -71.01 | -64.87 | -71.55 | -67.92 | -64.87 (slow cload=10p) | extracted core | unmet, pending |
| wake (ns) | `wake.t_wake_ns` | <= 1000 ns | 943.4 | 995.9 | 953.9 | 920.7 | 995.9 (slow cload=10p) | extracted core | met |
| pd_current (uA) | `pd.i_pd_ua` | <= 2 uA |  |  |  | 0.04682 | 0.04682 (fast temp=105) | extracted core | met |
| supply_current (mA) | `iq.i_vdd_ma` | <= 6 mA | 4.782 to 5.477 (20 samples) |  |  |  | 5.477 (typ sample 1) | extracted core | met |
| dc_gain (dB) | `ac.a0_db` | >= 110 dB | 80.62 | 66.06 | 73.57 | 81.43 | 66.06 (slow) | extracted core | unmet, stretch |
| input_noise (nV/rtHz) | `noise.vn_1mhz_nv` | <= 12 nV/rtHz | 45.11 | 52.04 | 36.26 | 36.92 | 52.04 (slow) | extracted core | unmet, stretch |
| input_offset (mV) | `offset.vos_mv` | none | -22.7 to 33.58 (3sigma of 30 samples) |  |  |  |  | extracted core | reported |
| model_settling (%) | `model.settle_error_pct` | <= 15 % | 75.12 |  |  |  | 75.12 (typ) | model | unmet, pending |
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
| gm1_flatness (%) | `gmcm.gm1_var_pct` | <= 15 % | 10.66 | 14.35 | 11.37 | 14.26 | 14.35 (slow) | extracted core | met |
| out_iq_low (mA) | `outstage.iq_out_min_ma` | >= 0.5 mA | 1.338 | 1.213 | 1.286 | 1.537 | 1.213 (slow) | extracted core | met |
| out_iq_high (mA) | `outstage.iq_out_max_ma` | <= 2 mA | 1.609 | 1.469 | 1.598 | 1.853 | 1.853 (fast) | extracted core | met |
| out_peak_source (mA) | `outstage.ipeak_src_ma` | >= 2.5 mA | 10.74 | 9.191 | 9.41 | 11.52 | 9.191 (slow) | extracted core | met |
| out_peak_sink (mA) | `outstage.ipeak_snk_ma` | >= 2.5 mA | 13.49 | 7.11 | 11.55 | 17.38 | 7.11 (slow) | extracted core | met |
| float_sat (V) | `outstage.float_sat_min_v` | >= 0 V | 0.2322 | 0.3676 | 0.5917 | 0.05701 | 0.05701 (fast) | extracted core | met |
| ready_margin (ns) | `wake.ready_margin_ns` | >= 0 ns | 62.01 | 9.544 | 51.54 | 84.72 | 9.544 (slow cload=10p) | extracted core | met |
| local_loop_pm (deg) | `localloop.ll_pm_deg` | >= 45 deg | 62.02 (cload=2p) | 61.24 (cload=2p) | 68.86 (cload=2p) | 64.95 (cload=2p) | 61.24 (slow cload=2p) | extracted core | met |
| offset_swing (mV) | `offset.dvos_swing_mv` | <= 0.4 mV | -5.083 to 11.86 (3sigma of 30 samples) |  |  |  | 11.86 (typ, 3sigma of 30 samples) | extracted core | unmet, pending |
| thd_mismatch (dBc) | `thd.thd_dbc` | <= -70 dBc | -71.38 to -63.49 (5 samples) |  |  |  | -63.49 (typ cload=10p sample 3) | extracted core | unmet, pending |
| vmid_impedance (Ohm) | `vmid.z_100mhz_ohm` | <= 50 Ohm | 34.1 | 31.65 | 31.08 | 36.83 | 36.83 (fast) | extracted core | met |
| vmid_settling (ns) | `vmid.t_settle_ns` | <= 400 ns | 203.6 | 244.2 | 221.5 | 210.9 | 244.2 (slow) | extracted core | met |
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
| 0.1 % settling, 1.15 V to 2.15 V | 38.33 ns | 21.88 ns |
| 0.1 % settling, 2.15 V to 1.15 V | 38.12 ns | 43.29 ns |
| unity-gain bandwidth at 2, 10, 20 pF | 29.89, 28.42, 25.22 MHz | 29.13, 27.78, 24.81 MHz |
| phase margin at 2, 10, 20 pF | 85.20, 68.77, 55.43 deg | 84.23, 68.68, 55.74 deg |

The bandwidth and margin are read at an input of 1.65 V. The rising step misses the
model_settling row: the transistors' slow tail after that edge peaks at 0.96 mV, just inside the
1 mV band, so their settling time is read before it, and the model's edge, which rings a little
more, crosses the band last at 38 ns. Use the model for the small-signal figures and the
distortion, and the transistors for settling times near the band. The model's long THD+N record
at 5 MS/s (`make model-thdn`, recorded in `model_thdn.md` beside this datasheet) gave -69.7 dB at
typical, with a noise part estimated from `.noise`. It was recorded before the rework of the
steering, the FVFs and VMID, and has not been made again.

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
| `pelad:spec:ugb` | 15.4 MHz at slow, 10 pF (row: 40); 25.0 MHz at typ, 40.6 MHz at fast. Four attempts are in the note 'Unity-gain bandwidth: four attempts': the sizing search on the fitted models of the four corners (model/size.py) finds no network that meets this row and phase_margin together, and without the steering windows' overlap gm1 at slow is 0.46 to 0.56 mS |
| `pelad:spec:phase_margin` | 42.7 deg at fast, 20 pF (row: 55); 51.7 deg at slow_cold, 54.8 at fast, 10 pF, and 54.9 at typ, 20 pF; the step no longer rings at any corner or load (74.6 deg at fast, 2 pF); the same trade as ugb (the notes 'Unity-gain bandwidth: four attempts' and 'The PMP loop rang at fast, 2 pF') |
| `pelad:spec:thd` | -64.9 dBc at slow, 10 pF (row: -70); -71.0 dBc at typ, -67.9 at fast: the UGB is 15.4 MHz at slow, so the loop gain at 100 kHz is low there |
| `pelad:spec:offset_swing` | 11.9 mV, mean + 3 sigma of 30 samples at typ (row: 0.4): gma2's pair puts 5.3 uA (1 sigma) into the folding nodes (make gma-mismatch), which stage 1 (0.46 to 0.77 mS over the corners and range) cancels with a level-dependent input error (review R18) |
| `pelad:spec:thd_mismatch` | -63.5 dBc, worst of 5 samples at typ, 10 pF (row: -70); -71.4 dBc at best: the offset_swing error turned into harmonics |
| `pelad:spec:model_settling` | 75.1 % at typ (row: 15): the transistors' rising edge reads 21.9 ns against the model's 38.3 ns, because its slow tail peaks at 0.96 mV, just inside the band; the falling edge agrees within 11.9 % (the note 'The model's rising edge lost its match with the transistors' tail') |
| `hold_clamps` | not built: the summing nodes are not held near their quiescent levels during the hold (review R13); the clamps to the replica levels were tried and withdrawn (the note 'Summing nodes held on the replica levels during the hold'), so the output still overshoots after the release |
| `crossings` | make crossings (doc/crossings.md, schematic): float_sat -0.125 V at the fast, 105 C, 3.0 V crossing (row: 0), because the floating devices' Vdsat grows when hot; the other rows of the crossings' four benches (gmcm, outstage, vmid, settle) hold at every crossing; not yet mended or kept as a row |
| `signoff_concurrent_sim` | tool: two signoff sim runs started at once from two checkouts of this project: one stopped with 'there is no bench vmid' and listed a bench (fit) of the other checkout's configuration; run again alone it worked. CI runs one signoff at a time, so its runs are not affected |
<!-- end generated -->
