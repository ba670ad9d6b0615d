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
Generated by `make datasheet` (tools/datasheet.py) from the values and report of `signoff run signoff/pelad.toml` (OPEN, signoff 1.6c, sources of commit bea2e0c) and `signoff run signoff/pelad_core.toml` (PASS, signoff 1.6c, sources of commit bea2e0c), the runs that `make check` makes.
<!-- end generated -->

### Rows of the specification

<!-- generated: pelad_locked -->
| row | figure | limit | typ | slow | slow_cold | fast | worst | source | status |
|---|---|---|---|---|---|---|---|---|---|
| ugb (MHz) | `ac.ugb_mhz` | >= 40 MHz | 26.12 | 16.94 | 25.44 | 39.73 | 16.94 (slow cload=10p) | extracted core | unmet, pending |
| phase_margin (deg) | `ac.pm_deg` | >= 55 deg | 51.19 (cload=20p) | 52.94 (cload=20p) | 35.96 (cload=20p) | 0 (cload=2p) | 0 (fast cload=2p) | extracted core | unmet, pending |
| settling (ns) | `settle.t_settle_ns` | <= 60 ns | 42.52 | 59.99 | 56.58 | 33.93 | 59.99 (slow cload=10p) | extracted core | met |
| settling_mismatch (ns) | `settle.t_settle_ns` | <= 60 ns | 40.96 to 43.74 (10 samples) |  |  |  | 43.74 (typ cload=10p sample 2) | extracted core | met |
| thd (dBc) | `thd.thd_dbc` | <= -70 dBc | -68.84 | -59.99 | -63.18 | -69.19 | -59.99 (slow cload=10p) | extracted core | unmet, pending |
| wake (ns) | `wake.t_wake_ns` | <= 1000 ns | 912.6 | 979 | 933.8 | 908.6 | 979 (slow cload=10p) | extracted core | met |
| pd_current (uA) | `pd.i_pd_ua` | <= 2 uA |  |  |  | 0.02685 | 0.02685 (fast temp=105) | extracted core | met |
| supply_current (mA) | `iq.i_vdd_ma` | <= 6 mA | 3.727 to 4.465 (20 samples) |  |  |  | 4.465 (typ sample 15) | extracted core | met |
| dc_gain (dB) | `ac.a0_db` | >= 110 dB | 80.78 | 70.53 | 75.87 | 81.32 | 70.53 (slow) | extracted core | unmet, stretch |
| input_noise (nV/rtHz) | `noise.vn_1mhz_nv` | <= 12 nV/rtHz | 41.01 | 39.59 | 25.43 | 37.51 | 41.01 (typ) | extracted core | unmet, stretch |
| input_offset (mV) | `offset.vos_mv` | none | -22.56 to 23.48 (3sigma of 30 samples) |  |  |  |  | extracted core | reported |
| model_settling (%) | `model.settle_error_pct` | <= 15 % | 5.942 |  |  |  | 5.942 (typ) | model | met |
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
| gm1_flatness (%) | `gmcm.gm1_var_pct` | <= 15 % | 15.87 | 31.14 | 39.62 | 24.99 | 39.62 (slow_cold) | extracted core | unmet, pending |
| out_iq_low (mA) | `outstage.iq_out_min_ma` | >= 0.5 mA | 0.9112 | 1.044 | 0.6537 | 0.9854 | 0.6537 (slow_cold) | extracted core | met |
| out_iq_high (mA) | `outstage.iq_out_max_ma` | <= 2 mA | 1.545 | 1.517 | 1.222 | 1.918 | 1.918 (fast) | extracted core | met |
| out_peak_source (mA) | `outstage.ipeak_src_ma` | >= 2.5 mA | 8.419 | 7.706 | 7.427 | 8.763 | 7.427 (slow_cold) | extracted core | met |
| out_peak_sink (mA) | `outstage.ipeak_snk_ma` | >= 2.5 mA | 10.88 | 7.807 | 10.61 | 13.53 | 7.807 (slow) | extracted core | met |
| float_sat (V) | `outstage.float_sat_min_v` | >= 0 V | 0.04157 | 0.1774 | 0.3383 | -0.1277 | -0.1277 (fast) | extracted core | unmet, pending |
| ready_margin (ns) | `wake.ready_margin_ns` | >= 0 ns | 92.81 | 26.48 | 71.62 | 96.87 | 26.48 (slow cload=10p) | extracted core | met |
| local_loop_pm (deg) | `localloop.ll_pm_deg` | >= 45 deg | 41.31 (cload=2p) | 40.66 (cload=2p) | 56.19 (cload=2p) | 35.59 (cload=2p) | 35.59 (fast cload=2p) | extracted core | unmet, pending |
| offset_swing (mV) | `offset.dvos_swing_mv` | <= 0.4 mV | -4.381 to 12.58 (3sigma of 30 samples) |  |  |  | 12.58 (typ, 3sigma of 30 samples) | extracted core | unmet, pending |
| thd_mismatch (dBc) | `thd.thd_dbc` | <= -70 dBc | -69.66 to -57.01 (5 samples) |  |  |  | -57.01 (typ cload=10p sample 1) | extracted core | unmet, pending |
| vmid_impedance (Ohm) | `vmid.z_100mhz_ohm` | <= 50 Ohm | 112 | 110.2 | 101.9 | 112.4 | 112.4 (fast) | extracted core | unmet, pending |
| vmid_settling (ns) | `vmid.t_settle_ns` | <= 400 ns | 119.4 | 132.6 | 117 | 107.4 | 132.6 (slow) | extracted core | met |
<!-- end generated -->

### The drawn core alone

<!-- generated: pelad_core -->
| row | figure | limit | typ | slow | slow_cold | fast | worst | source | status |
|---|---|---|---|---|---|---|---|---|---|
| core_iq (mA) | `core.iq_n_ma` | >= 0.5 and <= 2 mA | 1.038 | 1.014 | 0.9636 | 1.084 | 0.9636 (slow_cold) | extracted | met |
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
distortion, and the transistors for settling times near the band. The THD+N record below was
made before the rework of the steering, the FVFs and VMID. The model's long THD+N record at
5 MS/s (`make model-thdn`, recorded in `model_thdn.md` beside this datasheet) gives -69.7 dB at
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
| `pelad:spec:ugb` | 16.9 MHz at slow, 10 pF (row: 40); 26.1 MHz at typ, 39.7 MHz at fast. Three attempts are in the note 'Unity-gain bandwidth: three attempts': the sizing search on the fitted models of the four corners (model/size.py) finds no network that meets this row and phase_margin together |
| `pelad:spec:phase_margin` | 0 deg at fast, 2 pF: the closed-loop step rings on there; 51.2 deg at typ, 20 pF (row: 55); the same trade as ugb (the note 'Unity-gain bandwidth: three attempts') |
| `pelad:spec:thd` | -60.0 dBc at slow, 10 pF (row: -70); -69.2 dBc at typ: gm1 varies by up to 39.6 % over the swing and the UGB is 16.9 MHz at slow |
| `pelad:spec:gm1_flatness` | 39.6 % at slow_cold (row: 15); 15.9 % at typ: the steering windows still overlap at slow_cold (review R10; the non-overlapping steering tried is in the note 'Steering that never overlaps, with larger pairs: not taken into the buffer') |
| `pelad:spec:float_sat` | -0.128 V at fast (row: 0); -0.222 V at the fast, 105 C, 3.0 V crossing; three attempts are in the note 'The floating pair leaves saturation at fast'; the minimum selector is not built |
| `pelad:spec:local_loop_pm` | 35.6 deg at fast, 2 pF (row: 45): the PMP loop through gma2 |
| `pelad:spec:offset_swing` | 12.6 mV, mean + 3 sigma of 30 samples at typ (row: 0.4): gma2's pair puts 5.3 uA (1 sigma) into the folding nodes (make gma-mismatch), which stage 1 (0.6 to 0.7 mS over the range) cancels with a level-dependent input error (review R18) |
| `pelad:spec:thd_mismatch` | -57.0 dBc, worst of 5 samples at typ, 10 pF (row: -70); -69.7 dBc at best: the offset_swing error turned into harmonics |
| `pelad:spec:vmid_impedance` | 112.4 Ohm at 100 MHz at fast, 112.0 at typ (row: 50): the diamond follower's output NMOS carries little current, so one side sets the impedance (the note 'The buffer oscillated through VMID's follower') |
| `hold_clamps` | not built: the summing nodes are not held near their quiescent levels during the hold (review R13); the clamps to the replica levels were tried and withdrawn (the note 'Summing nodes held on the replica levels during the hold'), so the output still overshoots after the release |
| `crossings` | make crossings (doc/crossings.md, schematic): out_iq_high 2.74 mA at the fast, 105 C, 3.0 V crossing (row: 2); float_sat -0.222 V there; settling 65.4 ns at slow_cold with fast passives; not yet mended or kept as rows |
| `signoff_concurrent_sim` | tool: two signoff sim runs started at once from two checkouts of this project: one stopped with 'there is no bench vmid' and listed a bench (fit) of the other checkout's configuration; run again alone it worked. CI runs one signoff at a time, so its runs are not affected |
<!-- end generated -->
