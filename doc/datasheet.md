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
| routed | the sequencer after the stock OpenROAD flow, timed by the flow |

The status column gives the sign-off's verdict on the row. A row marked pending is unmet and
stands in the project's pending list, which is reproduced at the end of this datasheet with the
reason and best figure of each item. A stretch row is printed and gates nothing.

<!-- generated: runs -->
<!-- end generated -->

### Rows of the specification

<!-- generated: pelad_locked -->
<!-- end generated -->

### Rows of the design

These rows hold the blocks to the budgets that the specification's rows need: the input stage's
gm1 over the common mode, the output stage's quiescent and peak current, the local loops, the
offset's change over the input range and the mid-rail level VMID.

<!-- generated: pelad_own -->
<!-- end generated -->

### The drawn core alone

<!-- generated: pelad_core -->
<!-- end generated -->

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
<!-- end generated -->
