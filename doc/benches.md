# Benches

PELAD is checked as a unity-gain buffer in plain ngspice decks under `benches/`. Each deck
includes the SPICE level above the cells (`pelad_amp`) and instantiates the whole amplifier with
its bias, compensation and power-down devices as transistors. The input stage and the bias block
are simulated as schematics, and the drawn core (`pelad_core`) as extracted from its layout with
its wiring capacitance. signoff supplies the models, the corner, the mismatch seed and the
parameters, and judges every figure that a deck or its post script prints as `name = value`.

You run one bench at one corner while you design:

    signoff sim signoff/pelad.toml BENCH --corner typ

Add `--samples 0` to leave out the mismatch samples of rows that ask for them, and `--schematic`
to simulate the core's schematic instead of its layout. `make` runs the
settle, ac and iq benches at typical and prints a table of their figures, and `make check` runs
the whole sign-off. Each run leaves its deck, its log and the files it writes in
`build/signoff/pelad.sim.BENCH/`.

## What every deck shares

| item | value | reason |
|---|---|---|
| supply | `VDD` at `{vdd}`, `VDDL` at `{vddl}` (default 1.2 V) | the corner sets both |
| load | `cap_cmim`, four squares of `cload/4` each, `cload` 10 pF by default; in ac and achand the squares are sized from the corner's `cap_carea`, elsewhere for the typical case | the kit's capacitor (1.5 fF/um2 of area at typical, x0.9 at bcs and x1.1 at wcs, and 40 aF/um of edge) |
| bias | 10 uA into IBIAS from VDD through a 1:1 PMOS mirror (8u/4u), except in noise and gmcm | the whole 3.3 V current is seen, and the mirror cuts off when the bias block opens IBIAS |
| mirror reference | its diode on a separate source `VREF` at `{vdd}` (on VDD in outstage, so that it follows the sweep) | the reference current is not counted as the amplifier's |
| mode | EN and HOLD_N at `{vddl}`, EN_N and HOLD at 0 | run mode, unless the bench is about power-down or wake-up |
| threads | `set num_threads=1` | required by the tool notes |
| transient options | `method=gear reltol=1e-4` in settle, pd, wake and outstage | the pair that keeps SG13G2 transients from stopping on a small time step |

A deck gives every parameter it uses a default, because a row without `at` leaves it unset and
ngspice stops on an undefined parameter. In ac, achand, settle, thd, wake and outstage the input
comes from an ideal source behind 50 Ohm, and every step has 1 ns edges.

## Devices named by role

The extracted core is one flat subcircuit. Its devices are renumbered and each finger is a device
of its own, often with drain and source written the other way round. Its nets keep their names,
and an inner net of a cell is joined by an underscore (`xamp.xcore.xfvf_d2` for the schematic's
`xamp.xcore.xfvf.d2`). A deck that probes or alters a device of the core therefore names it by its
role, and `benches/run_deck.py` finds the role's devices by their kind and terminal nets in the
netlist that signoff hands it. The roles are listed in `model/netlist.py` (`ROLES`). Drain and
source are matched either way round, and capacitor plates in either order. The same deck runs on
the schematic and on the extracted core.

| in the deck | becomes |
|---|---|
| `{{ca1}}` | the inner element of one device of the role (`c.xamp.xcore.x146.c1`) |
| `{{out_n[ids]}}` | the sum of `ids` over the role's fingers, in parentheses |
| `{{each out_n[ids]}}` | the fingers' vectors one after another, for a `save` line |

The kit's PSP reports every operating-point figure (ids, vds, vdsat, the capacitances) for the
device as it conducts, whichever way round it is written, so a sum over fingers needs no signs.
`run_deck.py` writes the deck into the run's folder with signoff's header and netlist, drops the
deck's own default of a parameter that the header sets, runs ngspice and prints the figures. A
role with no device, an ngspice error or a failed measure fails the run.

## Table of benches

| bench | measures | how | figures | rows |
|---|---|---|---|---|
| ac | open-loop gain and phase, and a closed-loop small step | loop broken at INN, `.ac` from 0.01 Hz to 10 GHz at 100 points a decade, then a 10 mV step as a buffer, at input 0.65 to 2.65 V in 0.25 V steps | `a0_db`, `ugb_mhz`, `pm_deg`, `gm_db` (each also per level, such as `pm_deg_1p65`), `ringing_<level>` | ugb, phase_margin, dc_gain |
| achand | the open loop across both pair handovers at 3.0 V | the ac bench's open loop without its step, at 0.7 to 1.3 V and 1.6 to 2.3 V in 0.05 V steps, 20 pF | as ac, without `ringing_<level>` | phase_margin_ff_3v0 |
| settle | 0.1 % settling of 1 V steps | six 1 V edges from 50 Ohm with 1 ns edges and 200 ns holds, one transient | `t_settle_ns` (worst edge), `t_settle_<r or f>_<level>_ns`, `overshoot_pct` | settling, settling_mismatch |
| thd | harmonic distortion | 100 kHz, 2 Vpp sine around 1.65 V from 50 Ohm, 45 us transient, coherent DFT | `thd_dbc`, `hd2_dbc`, `hd3_dbc` | thd, thd_mismatch |
| wake | wake-up time with the sequencer in co-simulation | PD released at 205 ns with a 50 MHz clock, input at 2.65 V, OUT held at VSS until the release | `t_wake_ns`, `t_en_ns`, `t_ready_ns` | wake |
| pd | power-down current | off mode with the clock stopped, 2 us transient, mean over the last 500 ns | `i_pd_ua` | pd_current |
| iq | enabled supply current | run mode at 1.65 V, 500 ns transient, mean over the last 100 ns | `i_vdd_ma` | supply_current |
| noise | input-referred noise and each block's share | `.noise` from 1 kHz to 100 MHz, every device's noise kept | `vn_1mhz_nv`, `vn_<group>_nv`, `vn_rest_nv` | input_noise |
| offset | untrimmed offset at three input levels | two dc sweeps of the input from 1.65 V, one to 0.65 V and one to 2.65 V | `vos_mv`, `vos_lo_mv`, `vos_hi_mv`, `dvos_np_mv`, `dvos_swing_mv` | input_offset, offset_swing |
| gmcm | gm1 of the input stage over the common mode | pelad_input alone, its outputs held at the buffer's levels, two dc sweeps at +-0.5 mV | `gm1_mid_ms`, `gm1_min_ms`, `gm1_max_ms`, `gm1_var_pct`, `gm1_xgn_mid_ms`, `gm1_xgp_mid_ms` | gm1_flatness |
| outstage | the class-AB output stage | a dc sweep of VDD from 3.0 to 3.6 V, then 1 V steps at the corner's supply, then each way at full drive (`run_deck.py`) | `iq_out_min_ma`, `iq_out_max_ma`, `ipeak_src_ma`, `ipeak_snk_ma`, margins in V, `ioff_min_ua` | out_iq_low, out_iq_high, out_peak_source, out_peak_sink |
| localloop | margin of the two local active loops | main loop open, each loop broken at its Ca by double injection, `.ac` at three levels (`run_deck.py`) | `ll_pm_deg`, `ll1_pm_deg`, `ll2_pm_deg`, `ll1_peak_db`, `ll2_peak_db` | local_loop_pm |
| ac_comp_removed | what each compensation element does | the ac bench's open loop at 10 pF and 1.65 V with one element removed at a time (`run_deck.py`) | `ugb_mhz_<case>`, `pm_deg_<case>`, `ncross_<case>`, `a0_db_<case>` | none (a recorded run) |
| seq_sim | the sequencer's wake sequence and its reset, in RTL | a self-checking testbench around a stand-in for the amplifier, then a reset test, both in Icarus (`tb/seq_sim.py`) | `failures` | sequencer_bench |
| seq_flow | the sequencer's routed layout and its timing | the stock OpenROAD flow from RTL to GDS, then OpenSTA on the routed design at each Liberty corner alone (`flow/run.sh`) | `violations`, `setup_slack_ns`, `hold_slack_ns`, each corner's slacks | sequencer_routing, sequencer_setup, sequencer_hold |
| model | the behavioural model in time against the transistors | fit, large-signal sweeps, two 1 V steps and the open loop at 2, 10 and 20 pF on both, a short THD+N record (`model/bench.py`) | `settle_error_pct`, settling times, `ugb_<model or ngspice>_<load>_mhz`, `pm_<model or ngspice>_<load>_deg`, `thdn_db` | model_settling |
| model_thdn | the model's long THD+N record | as model, without the steps and the open loop (`model/bench.py --long`) | `thdn_long_db`, `thd_long_dbc`, `noise_rms_uv` | none (a recorded run) |

The sequencer's two benches are command benches with no corners, since Icarus and the flow take no
analog corner, and their rows are judged once.

## ac

The loop is broken at INN. A 1 GH inductor from OUT to INN closes the loop at DC, and a 1 F
capacitor feeds the ac source VT into INN, so the loop gain is `T = -v(out)/v(inn)` with every local
loop of the core still closed. For the step, `alterparam` turns the inductor into a short and the
capacitor into an open, and the same circuit runs as a buffer with a 10 mV step at 100 ns.

Both run at nine input levels, 0.65 to 2.65 V in 0.25 V steps, because the phase margin at 20 pF
dips where the steered tails hand gm1 from one input pair to the other, and that handover moves
with the supply (near 1.9 V at 3.0 V, 2.15 V at 3.3 V and 2.4 V at 3.6 V). The load is sized from
the kit's area capacitance of the corner's capacitor case (`cap_carea`), so that it is `cload` at
every corner, and not 0.9 or 1.1 times it at the bcs and wcs cases.

Three settings are unusual. `.option pivrel=0.1` is needed because with the default pivot
tolerance the sparse solver lost the small entries of this badly scaled matrix and v(out) came out
wrong above about 10 MHz. `rshunt=1e12` (1 TOhm on every node, as in the fit, wake, gma and vmid
decks) is set because each level starts its operating point from scratch, and without it some
levels of some trial circuits found none. The sweep has 100 points a decade because at fast, 2 pF, a pole pair near
200 MHz moved |T| by 21.5 dB between two points of a 20-a-decade sweep.

`benches/post_ac.py` reads `ac_<level>.txt` and `step_<level>.txt` for each level and computes:

| figure | definition |
|---|---|
| `a0_db` | \|T\| at the lowest frequency, where \|T\| must be flat |
| `ugb_mhz` | the lowest 0 dB crossing |
| `pm_deg` | the worst 180 + phase over every 0 dB crossing, the phase unwrapped from DC |
| `gm_db` | the worst -\|T\| where the phase crosses -180 (-540, ...) degrees, printed only where it does |
| `ringing_<level>` | 1 when the closed-loop step still rings over the record's last third |

The figures without a level are the least over the levels. A level whose step rings counts
`pm_deg = 0`, because an `.ac` around an unstable operating point gives smooth curves and only the
step shows the oscillation. The script fails when |T| jumps by more than 20 dB between two points
of which one lies above -40 dB, when a level has no step file, or when a level named by
`--levels` is missing. Below -40 dB a jump is let through, because a zero close to the jw axis
gives the buffer a real notch there (-69 dB near 170 MHz at slow, 1.9 V) that no sweep resolves.

## achand

The ac bench's open loop (`benches/ac_loop.spice`, which both decks include) in 0.05 V steps across
both pair handovers at 3.0 V: 0.7 to 1.3 V, where the nMOS tail hands over to the pMOS pair, and
1.6 to 2.3 V, where the pMOS tail hands over to the nMOS pair. The 0.25 V grid of the ac bench
steps over the floor of these dips. It runs no step, to keep its 28 levels short in every sign-off
run; the ac bench steps the closed loop at its nine levels.
`benches/post_ac.py --no-step` reads it and refuses a folder that holds step files. Its row,
phase_margin_ff_3v0, runs it at the fast corner's devices and passives at 3.0 V, -40 and 105 C,
and `make crossings` at tt and ss at the same supply and temperatures.

## settle

The source runs 0.65, 1.65, 2.65, 1.65, 0.65, 1.15, 2.15, 1.15 V, which gives every 1 V step of the
three pairs of levels both ways. The 0.5 V move to 1.15 V only bounds segments, and it is held as
long as the others so that each measured step starts settled.

`benches/post_settle.py` finds the edges in `v(src)` and measures each edge within 1 % of the
largest. For each one, the final value is the mean of `v(out)` over the last 10 % of its segment,
`t_settle` is the last time that `v(out)` is more than 1 mV (0.1 % of the step) from it, and the
overshoot is the largest excursion past it in the step's direction. The script fails when a
segment's last 10 % is outside the band, which means that the hold is too short.

## thd

The sine starts at its mid level, where the operating point sits, and runs four and a half periods.
The first period is dropped as start-up and the DFT takes the three whole periods after it. The half
period at the end keeps a third rising mid-level crossing in the record, which the script needs to
check the frequency. Numerical error must stay 20 dB under -80 dBc, so this deck alone runs with
`reltol=1e-6` and a fixed maximum step of 5 ns (2000 points a period).

`benches/post_thd.py` resamples the whole periods onto a uniform grid by 4-point Lagrange
interpolation and takes one DFT over them, so that harmonic k falls on one bin with no window.
`thd_dbc` sums harmonics 2 to 9. The script fails when the record's frequency, taken from its
mid-level crossings, differs from 100 kHz by more than 1e-4.

The thd_mismatch row runs the same bench on 5 fixed-seed mismatch samples at typical.

## wake

The worst case of the architecture is simulated: OUT at VSS after power-down, the input at
2.65 V, and the bias starting from zero. The sequencer runs in Icarus through d_cosim (build it with
`make seq`). A switch holds OUT at VSS while PD is high and lets go as PD falls. `t_wake_ns` is the
last time that OUT is more than 1 mV from its final value (the mean over the last 100 ns), less the
release time. When the last 100 ns is not itself within 1 mV, `t_wake_ns` is the whole record, so
the row fails.

The co-simulation wrapper `benches/pelad_seq_cosim.spice` bridges the 1.2 V logic at `vddl/2`
with 0.2 ns output edges. ngspice lowers the case of the path that d_cosim hands to Icarus, so
the model card written by `make seq` names the image by its absolute path. When you run a deck
by hand outside signoff, the project's root must therefore be spelt in lower case. The flip-flops
reset on an edge of PD, and a PD that is high from time zero gives none. The wrapper passes PD
through an AND with a signal that rises at 10 ps, so that the reset is seen.

The operating point is the power-down state. At that point the bridges give all four enables
low, because Icarus has not yet run, so neither pull-down of a level shifter is on and its latch
has no state. A `.ic` therefore holds LEN and LHD at VSS for the operating point, as EN_N and
HOLD_N do from 0.3 ns on. In power-down the input stage, the bias replica stacks and the folding
nodes see only off devices, and at -40 C their leakage is below gmin, so `.option rshunt=1e12`
puts 1 TOhm from every node to ground (3.6 pA at most) and `itl1=1000` lets the last gmin step
converge at typical. The deck prints no figure unless ENB_H and HOLDB_H are at VDD at time zero.

## pd and iq

Both take the current from a transient, after the circuit has settled, because a failed operating
point silently becomes a transient one in ngspice. In pd the bias mirror sits at a fixed gate
voltage, so when the bias block opens IBIAS the mirror's drain rises to VDD and its leakage is
counted as a product's bias source would be. The pd_current row runs at the fast corner and
105 C. The supply_current row runs iq on 20 mismatch samples at typical.

## noise

The buffer runs at 1.65 V from an ideal, noiseless 10 uA bias source, since a mirror would add
its own noise to every bias line. `.noise` runs with `pts_per_summary` set, which keeps every
device's own output noise. The noise plot is written as an ascii rawfile rather than with wrdata,
because OSDI noise sources have names with spaces (`nr1_body thermal noise`). The default solver is
kept, because KLU breaks `.noise`.

`benches/post_noise.py` groups the devices and refers each group's power sum to the input at
1 MHz. In ngspice 45 a device's total is named `onoise_<letter>.<instance path>` (such as
`onoise_n.xamp.xin.xm1.nsg13_hv_nmos`), and its sources follow as `onoise_<device>_<source>`. A
group is an instance-path prefix (`--group b1=xamp.xin`), and it can be narrowed to some kinds of
device and to devices with a terminal on some nets, read from the deck as run (`run.sp` in the run
folder). A device falls into the first group that takes it. The core is grouped so, because the
extracted core renumbers its devices:

| group | devices |
|---|---|
| b1 | everything under `xamp.xin` |
| out | the core's MOS with a terminal on OUT |
| gma1 | the core's MOS on gma1's tail or FB1 (pair, tail and hold switches) |
| gma2 | the core's MOS on gma2's tail or FB2 |
| rb | the core's rsil on FB1 or FB2 (RB1, RB2) |
| fvf | the rest of the core's MOS (FVFs, floating pair, park and hold clamps) |
| bias | everything under `xamp.xbias` |

The groups and `vn_rest_nv` (Rm and the bench's own devices) add up in power to the total. The
script fails when the devices do not add up to the output noise within 1 %, when a group holds no
device, or when two plain prefixes nest.

## offset

Two dc sweeps start at 1.65 V, and one steps the input down to 0.65 V and the other up to 2.65 V,
so that each outer level starts from the mid level's solution. A sweep that starts at 0.65 V can
find no operating point by gmin or source stepping (one mismatch sample at typical), and ngspice
then silently takes the end of a 10 us transient, which leaves the steering mirror's input SDH
off its DC level. At 0.65 V only the pMOS pair conducts and at 2.65 V only the nMOS pair, so
`vos_lo_mv` and `vos_hi_mv` are the two pairs' offsets and `dvos_np_mv` is the step at the
handover. `dvos_swing_mv` is the largest change of the offset over the three levels, which is the
error that turns into distortion over a 2 Vpp swing. The input_offset row reports 3 sigma of 30
samples, and the offset_swing row holds `dvos_swing_mv` to 0.4 mV at 3 sigma.

## gmcm

The input cell runs alone with its own bias block. Its outputs XGN and XGP are held by sources at
the levels that a reference buffer at 1.65 V gives them, and gm1 is the short-circuit
transconductance into both nodes together:

    gm1(vcm) = [i(+0.5 mV) - i(-0.5 mV)] / 1 mV,   i = i(VXGN) + i(VXGP)

CCS is left open at DC as it is in the amplifier. A source there would take the pMOS pair's
mirror-side current out of the mirror and halve that pair's share of gm1. This bench feeds each
bias block from its own ideal 10 uA source, because with the shared mirror the first point found no
operating point at slow_cold. `gm1_var_pct` is the largest deviation from the 1.65 V value over the
sweep.

## outstage

Part one sweeps VDD from 3.0 to 3.6 V at 1.65 V and reads the output NMOS current, the floating
pair's voltage and saturation margin, and the cascode margins at the top (VDD - XGN) and bottom
(XGP) summing nodes. A margin is |Vds| - |Vdsat| from the PSP model. Part two, at the corner's
supply, steps the input 1.15, 2.15, 1.15 V and reads the peak load current each way and the least
current of either output device, since the off side of the crossed pairing may cut off. Part
three drives a second, open-loop copy of the amplifier to full drive each way with OUT 0.3 V
from the rail and reads its output current.

The output currents are summed over the output devices' fingers (`out_n`, `out_p`). The floating
pair's margins are read from one finger of each device (`float_n`, `float_p`) and the cascodes'
from MP6 and MN6 of pelad_input (`cas_to`, `cas_bo`). Every finger of a device carries the same
voltages.

## localloop

The main loop is open as in the ac bench, so only the core's own loops remain. Each local loop is
broken at its Ca. The core's Ca (role `ca1` or `ca2`) is altered to 1 aF and a bench copy of its
value joins the break node to the same FB node (the cap_cmim's 55 mOhm series resistance is left
out of the copy). On the extracted core the wiring capacitance from OUT to FB1 (3.4 fF) and to FB2
(5.0 fF) stays across the break, less than 1 % of Ca1 and Ca2.
Middlebrook's double injection at the break gives the loop gain without loading error:

    Tv = -v(out)/v(bk),  Ti = -i(VIk)/(i(VIk) + 1),  T = (Tv Ti - 1)/(Tv + Ti + 2)

At every 0 dB crossing the margin is the phase's distance to the nearest -180 + k 360 degrees. A
loop that never reaches 0 dB cannot oscillate alone and counts 180 degrees. The local_loop_pm row
holds the worse loop to 45 degrees at 2, 10 and 20 pF.

## ac_comp_removed

This is a recorded run, not a row. `make comp-removed` runs it at typical and writes
`doc/ac_comp_removed.md`. The cases are none, Cc, Rm-Cm, Ca1, CB1, Ca2, CXN and CXP, each removed by
altering its capacitor (found by role) to 1 aF (Rm goes with Cm, since they form one branch). ngspice compares no
strings, so the deck loops over case numbers. An `.ac` cannot show a right-half-plane pole, so a
case whose margin reads well may still be unstable in a transient.

## fit

`make fit CORNER=typ` runs the command bench `fit` (`model/fit.py`) and writes
`model/fit/typ.toml`. One deck takes the buffer's operating point at 0.65, 1.65 and 2.65 V and
prints every device's small-signal figures and the voltages of every drain and source. Each
transconductance of the nodal model is summed over the fingers of its role, and every capacitance
is placed between the model nodes of its device's terminals. A finger written the other way round
is turned by its terminals' voltages first, so that cgs lands between gate and source. Wiring
capacitance of the drawn core between two model nodes counts as a coupling, and the rest as
capacitance to ground.

## seq_sim

`make seq-sim` runs this bench alone. `tb/seq_sim.py` compiles each of the two benches with
`iverilog -g2012` into the run's folder, runs it in `vvp` and prints `failures`, the sum of both
benches' failures. A failed compile, a crash, a non-zero exit, a missing or garbled summary line,
or a summary whose count differs from the FAIL lines listed fails the run, and then no figure is
printed. Each failure is listed with its time and what was seen.

`tb/pelad_seq_tb.sv` runs the 50 MHz clock and counts the rising edges since PD last fell. From
that count it expects every output after each rising edge and at each falling edge:

| output | high from edge | low again at edge |
|---|---|---|
| EN | 2 (the second synchroniser flop) | PD |
| HOLD | 2 | 42 (exactly 40 cycles) |
| READY | 51 (9 cycles after HOLD falls) | PD |

EN_N and HOLD_N must be the complements of EN and HOLD at every check, and PD must clear EN, HOLD
and READY within 1 ns with or without a clock. An output may move only within 1 ns of a rising
clock edge or of PD rising, so a glitch between checks counts as a failure too. A settle delay
stands in for the amplifier. Its output is within 1 mV 160 ns after HOLD falls if EN stays high
and HOLD low, which is the budget that the architecture leaves after the hold. READY must never be
high while that output is still settling.

The PD patterns, each followed by a whole wake to READY:

| pattern | when |
|---|---|
| release mid-cycle, 1 ns before an edge and 1 ns after one | from power-down |
| pulses of 6 ns, 0.5 ns and 14 ns (across a rising edge) | in READY |
| PD for one cycle | in the synchroniser |
| PD for three cycles | in the middle of the hold |
| a 5 ns pulse | in the last hold cycle |
| PD for two cycles | between HOLD falling and READY |
| PD with the clock stopped, the clock restarted before the release | in READY |
| PD raised and released with the clock stopped | in the hold |

`tb/pelad_seq_reset_tb.sv` fails on any unknown (X or Z) output. PD is high from time zero with the
clock stopped, and the outputs are checked 1 ps later, after 200 ns, then with the clock running,
through a whole wake, and after PD is raised again with the clock running and then stopped. The
outputs are also checked at every change and after every clock edge. Note that PD is driven from
its unknown start to 1 at time zero, which Icarus takes as a rising edge. A PD that is already 1
when the flip-flops' processes start (as d_cosim hands it over) gives no edge, and the RTL then
stays unknown, which is why the co-simulation wrapper passes PD through an AND with a start-up
signal.

## seq_flow

`make seq-flow` runs this bench alone. It takes about a minute on two cores. `flow/run.sh` runs
the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with `flow/config.mk`, in the folder
`flow/` of the run, so that nothing of the flow's work lands in the repository. The flow repairs
timing at the slow and fast Liberty corners together (`CORNERS = slow fast`). Its settings:

| setting | value |
|---|---|
| core | 57.6 x 64.3 um, on whole sites and rows |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/tracks.tcl`) |
| global routing | layer adjustment 0.3 (`flow/fastroute.tcl`) |
| clock tree | `CTS_CLUSTER_SIZE` 8, `CTS_BUF_DISTANCE` 100 um |
| repair margins | 0.1 ns for setup and hold |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decaps |

The core is larger than its 876 um2 of cells need, because the stock power grid's TopMetal straps
need about 55 um each way. The platform's own tracks miss the cells' grid, so the flow makes its
own. The Liberty's fanout limit of 8 holds on the clock tree too, which sets the cluster size.

`flow/pelad_seq.sdc` sets the 50 MHz clock, 5 % derates early and late on cells and nets, and
drives every input from sg13g2_buf_4. Every output carries 20 fF for a level shifter's input and
its wire, and has an output delay of 15 ns, so that it settles within 5 ns of the edge and leaves
the shifter the rest of the cycle. PD is asynchronous and its release is caught by the
synchroniser, so its removal check is cut and its path to the flip-flops' resets is held to 10 ns.

After the flow, `flow/sta.tcl` times the routed design once for each corner in its own session:
the corner's Liberty, an extraction with the flow's RC rules scaled by 1.11 at slow and 0.89 at
fast (the rules have one nominal corner), the SDC with its derates, and propagated clocks.
`flow/figures.py` then reads the reports:

| figure | from |
|---|---|
| `drc_violations` | the markers in the router's `5_route_drc.rpt`, which must agree with its last count in `5_2_route.log` |
| `antenna_violations` | the nets of the last antenna check after routing, in `5_2_route.log` |
| `violations` | the sum of the two |
| `setup_slack_ns`, `hold_slack_ns` | the worst of `setup_slack_<corner>_ns` and `hold_slack_<corner>_ns` over slow and fast |

A missing report, a line that is not understood, a second or missing slack line, or a warning of
`check_setup` in the timing log fails the run. Note that the layout itself is judged only by the
router's and the antenna checks, since the sequencer has no configuration of kind block.

## model

The command bench `model` compares the behavioural model with the transistors at the corner that
signoff gives it, and every parameter of the model comes from simulations that it makes in the
same run through signoff's header and netlist. You run it as any other bench:

    signoff sim signoff/pelad.toml model --corner typ --samples 0

It takes between two and three minutes at typical on one thread. In order, it:

1. fits the nodal network (the fit deck of `model/fit.py`) at 0.65, 1.65 and 2.65 V and at the
   levels where the settle edges end, 1.15 and 2.15 V;
2. takes the large-signal elements from two dc decks, one of the buffer over its input level and
   one of copies of its blocks alone;
3. runs `benches/model_settle.sp` (1.15 V to 2.15 V and back, 50 Ohm, 1 ns edges, 200 ns holds,
   10 pF) and measures it with the settle bench's code;
4. steps the model on the same edges, writes its record in the same layout and measures it with
   the same code;
5. runs `benches/model_ac.sp` (the ac bench's deck at 1.65 V, at 2, 10 and 20 pF) and measures it
   with the ac bench's code, beside the open loop of the model linearised at 1.65 V (VMID
   included) through python-control, measured with the same code, whose pole-zero table and
   phase-margin equation go to the log;
6. runs the noise deck and a short THD+N record of the model.

In time, the model is the network of `model/smallsignal.py` as a buffer: INP is the source, INN
is joined to OUT, and VMID is a node of its own. `scipy.integrate.solve_ivp` (Radau) integrates

    C dz/dt + G z + g_u u + c_u du/dt + N(z, u) = 0

where z holds the nodes' deviations from the operating point of one level and N holds each
large-signal element's current less its linear part. The model linearised at a level is therefore
the network with VMID and its follower's conductance added, and the open loop that the margins
are read from is that linearisation with INN as the source. Each edge runs on the network fitted
at the level where it ends, starting at rest before it.

| element | law in the model | taken from |
|---|---|---|
| input pairs | (I_tail/2) tanh(gm (vd + e)/I_tail) a side, and the tail's own change split over both sides | I_tail from a copy of `pelad_input`, other ports held at the buffer's levels, INP and INN swept apart; gm and the buffer's DC error e at the common mode from the level sweep |
| gma pairs | the same law on FB1 or FB2 against VMID | each pair's tail current at the operating point |
| output pair | each device's current against its gate voltage | copies of the output fingers, drains at the output level, gates swept 0 to 3.6 V |
| VMID | the current that the diamond follower sources, and VMID's capacitance | copies of its two output devices, gates at their levels, VMID swept 0.4 V each way |

The input pairs' tails are swept with the gates apart, because the high steering follows the
lower gate and the low steering the higher one. During a 1 V step both pairs keep about their own
120 uA, whatever the level on the way.

| figure | definition |
|---|---|
| `settle_error_pct` | the worse of the two edges' \|t_model - t_ngspice\| / t_ngspice, in percent |
| `settle_error_rise_pct`, `settle_error_fall_pct` | the same for each edge |
| `t_settle_model_<rise or fall>_ns`, `t_settle_ngspice_<rise or fall>_ns` | each edge's 0.1 % settling time |
| `ugb_model_<load>_mhz`, `ugb_ngspice_<load>_mhz` | the lowest 0 dB crossing at 1.65 V, load 2p, 10p or 20p |
| `pm_model_<load>_deg`, `pm_ngspice_<load>_deg` | the worst margin; 0 for a model with a right-half-plane pole or a transistor step that rings on |
| `thdn_db`, `thd_model_dbc` | THD+N and THD of a 256-sample record at 5 MS/s |
| `bench_time_s` | the bench's own run time |

Any ngspice error, a missing or garbled value, an operating point that the model cannot find or an
integration that stops makes the bench exit 1. The model_settling row holds `settle_error_pct` to
15 % at typical.

The THD+N figures add the input noise of the noise bench's `.noise` at the same corner to the
model's output as a seeded Gaussian record. ngspice has no periodic noise analysis and its devices
are silent in a transient, so this noise part is an estimate. `make model-thdn` runs the long
record (4096 samples at 5 MS/s, 83 periods of 101.3 kHz) through the bench `model_thdn` at
typical and writes `doc/model_thdn.md`.

## Other recorded runs

| command | writes | what it shows |
|---|---|---|
| `make comp-removed` | `doc/ac_comp_removed.md` | the open loop with each compensation element removed |
| `make gma-mismatch` | `doc/gma_mismatch.txt` | each gma pair's output current at balance under mismatch, by device group, over 20 seeds |
| `make plots` | `doc/settle_typ.png`, `doc/wake_typ.png` | the settle and wake waveforms at typical |
| `make model-thdn` | `doc/model_thdn.md` | the model's THD+N over a long record at typical |

`make gma-mismatch` runs ngspice directly on copies of the cells in `build/gma_mismatch/`, with the
kit's per-instance switch `mm_ok` set for one group at a time (each pair, each tail, the hold
switches). The bias block's mismatch is off, because it is common to both pairs. FB1 and FB2 are
tied to VMID, and the drains are held at the folding nodes' levels at typical (FTM and FTO at
2.72 V, CCS and FBO at 0.69 V). The figure is each pair's drain current on its FB side less that on
its VMID side, which B1's folding nodes turn into offset.
