# Crossings

Each block's shortest bench at the specification's four corners and at the crossings of its ranges (tools/crossings.toml), with the input stage and the bias block as schematics and the core extracted, made by `make crossings`. The ac section holds the ac bench at three more crossings of the supply and temperature ranges (tools/crossings_ac.toml), where the phase margin at 20 pF was once short inside the pair handover.

## gmcm

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1_flatness | % | 10.05 | 9.852 | 8.426 | 8.964 | 14.37 | 14.69 | 10.31 | 10.77 | 11.5 | 8.673 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R1): input-stage gm1 within +-15 % of its 1.65 V value over 0.65 to 2.65 V | at most 15 | 14.685 | % | ss_hot_bcs | 8.4262 | 14.685 | met on the schematic |

## outstage

The run recorded no value, because one of its runs failed (signoff sim records a row's values only when every run gives one):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R2): least output-pair quiescent current over VDD 3.0 to 3.6 V | at least 0.5 |  | mA |  |  |  | not measured |
| the project's own (review R2): largest output-pair quiescent current over VDD 3.0 to 3.6 V | at most 2 |  | mA |  |  |  | not measured |
| the project's own (review R2, R14): current sourced with the output pair's gates at full drive from the summing nodes, OUT 0.3 V below VDD | at least 2.5 |  | mA |  |  |  | not measured |
| the project's own (review R2, R14): current sunk with the output pair's gates at full drive from the summing nodes, OUT 0.3 V above VSS | at least 2.5 |  | mA |  |  |  | not measured |
| the project's own (review R2, R14): least saturation margin (Vds - Vdsat) of the floating class-AB pair over VDD 3.0 to 3.6 V | at least 0 |  | V |  |  |  | not measured |

## vmid

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vmid_impedance | Ohm | 33.92 | 31.39 | 30.9 | 36.56 | 37.16 | 37.64 | 31.25 | 30.51 | 31.32 | 36.75 |
| vmid_settling | ns | 193.9 | 196.5 | 186.8 | 190.7 | 174.1 | 182.6 | 192.3 | 204.3 | 197.8 | 188.4 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R15): VMID's impedance at 100 MHz, loaded with both gma pairs and the Ca branches through RB | at most 50 | 37.64 | Ohm | ss_hot_bcs | 30.51 | 37.64 | met on the schematic |
| the project's own (review R15): VMID within 1 mV of its final level after EN, the bias starting from zero | at most 400 | 204.3 | ns | ff_cold_wcs | 174.07 | 204.3 | met on the schematic |

## settle

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settling | ns | 43.68 | 55.45 | 44.12 | 36.22 | 36.4 | 43.01 | 58.83 | 46.57 | 56.87 | 37 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.1% settling of a 1 V step into 10 pF, unity-gain buffer driven from 50 ohm with 1 ns edges | at most 60 | 58.828 | ns | ff_hot_3v0 cload=10p | 36.221 | 58.828 | met on the schematic |

## gma

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gma_rb_tracking | % | 0.04556 | 0.9343 | 2.319 | 1.889 | 4.18 | 1.571 | 4.557 | 1.888 | 1.639 | 1.809 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R19): largest deviation of gma1 RB1 and gma2 RB2 from their typical values, RB measured at each corner, the gma tails servoed from the constant-gm loop | at most 5 | 4.5566 | % | ff_hot_3v0 | 0.045564 | 4.5566 | met on the schematic |

## localloop

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| local_loop_pm | deg | 101.8 | 101.9 | 103.7 | 102.2 | 106 | 104.6 | 98.76 | 99.47 | 100.8 | 103 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R4): worst margin of the two local active loops, each broken at its Ca, main loop open | at least 45 | 60.977 | deg | fast cload=2p | 60.977 | 105.98 | met on the schematic |

## ac

| row | unit | ff_hot_3v0_bcs | ff_cold_3v3_bcs | tt_cold_3v0 |
|---|---|---|---|---|
| ugb | MHz | 19.78 | 29.02 | 24.89 |
| phase_margin | deg | 55.14 | 55.59 | 55.82 |
| dc_gain | dB | 74.78 | 80.42 | 77.32 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unity-gain bandwidth of the open loop, 10 pF load, extracted core | at least 40 | 19.783 | MHz | ff_hot_3v0_bcs cload=10p | 19.783 | 29.021 | missed on the schematic |
| phase margin of the open loop, loads from 2 pF to 20 pF, extracted core | at least 55 | 55.136 | deg | ff_hot_3v0_bcs cload=20p | 55.136 | 84.407 | met on the schematic |
| open-loop DC gain | at least 110 | 74.775 | dB | ff_hot_3v0_bcs | 74.775 | 80.422 | missed on the schematic (stretch) |

