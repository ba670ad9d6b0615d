# Crossings

Each block's shortest bench at the specification's four corners and at the crossings of its ranges (tools/crossings.toml), schematic netlists, made by `make crossings`.

## gmcm

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1_flatness | % | 11.28 | 14.69 | 11.97 | 14.28 | 12.79 | 15.33 | 9.354 | 14.83 | 12.47 | 14.14 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R1): input-stage gm1 within +-15 % of its 1.65 V value over 0.65 to 2.65 V | at most 15 | 15.325 | % | ss_hot_bcs | 9.3544 | 15.325 | missed on the schematic |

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
| settling | ns | 43.5 | 54.56 | 45.36 | 36.23 | 39.15 | 42.54 | 58.59 | 46.55 | 56.52 | 36.96 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.1% settling of a 1 V step into 10 pF, unity-gain buffer driven from 50 ohm with 1 ns edges | at most 60 | 58.591 | ns | ff_hot_3v0 cload=10p | 36.232 | 58.591 | met on the schematic |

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
| local_loop_pm | deg | 101.8 | 102.3 | 103.9 | 102.2 | 106.2 | 104.8 | 98.93 | 99.52 | 101 | 103.1 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R4): worst margin of the two local active loops, each broken at its Ca, main loop open | at least 45 | 62.202 | deg | fast cload=2p | 62.202 | 106.21 | met on the schematic |

