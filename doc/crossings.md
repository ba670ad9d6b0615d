# Crossings

Each block's shortest bench at the specification's four corners and at the crossings of its ranges (tools/crossings.toml), schematic netlists, made by `make crossings`.

## gmcm

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1_flatness | % | 15.87 | 31.14 | 39.62 | 24.99 | 39.62 | 31.14 | 37.82 | 24.99 | 34.53 | 24.93 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R1): input-stage gm1 within +-15 % of its 1.65 V value over 0.65 to 2.65 V | at most 15 | 39.62 | % | ss_cold_bcs | 15.872 | 39.62 | missed on the schematic |

## outstage

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| out_iq_low | mA | 0.9112 | 1.044 | 0.6537 | 0.9854 | 0.6537 | 1.044 | 1.115 | 0.9854 | 1.105 | 0.7685 |
| out_iq_high | mA | 1.545 | 1.517 | 1.222 | 1.918 | 1.222 | 1.517 | 2.735 | 1.918 | 1.741 | 1.353 |
| out_peak_source | mA | 8.419 | 7.706 | 7.427 | 8.764 | 7.427 | 7.706 | 8.694 | 8.764 | 8.429 | 8.079 |
| out_peak_sink | mA | 10.88 | 7.807 | 10.61 | 13.53 | 10.61 | 7.807 | 9.639 | 13.53 | 8.411 | 13.08 |
| float_sat | V | 0.04157 | 0.1774 | 0.3383 | -0.1277 | 0.3383 | 0.1774 | -0.2218 | -0.1277 | -0.0539 | 0.07313 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R2): least output-pair quiescent current over VDD 3.0 to 3.6 V | at least 0.5 | 0.65365 | mA | ss_cold_bcs | 0.65365 | 1.115 | met on the schematic |
| the project's own (review R2): largest output-pair quiescent current over VDD 3.0 to 3.6 V | at most 2 | 2.7351 | mA | ff_hot_3v0 | 1.2224 | 2.7351 | missed on the schematic |
| the project's own (review R2, R14): current sourced with the output pair's gates at full drive from the summing nodes, OUT 0.3 V below VDD | at least 2.5 | 7.4269 | mA | ss_cold_bcs | 7.4269 | 8.7636 | met on the schematic |
| the project's own (review R2, R14): current sunk with the output pair's gates at full drive from the summing nodes, OUT 0.3 V above VSS | at least 2.5 | 7.8065 | mA | ss_hot_bcs | 7.8065 | 13.528 | met on the schematic |
| the project's own (review R2, R14): least saturation margin (Vds - Vdsat) of the floating class-AB pair over VDD 3.0 to 3.6 V | at least 0 | -0.22179 | V | ff_hot_3v0 | -0.22179 | 0.3383 | missed on the schematic |

## vmid

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vmid_impedance | Ohm | 110.4 | 106 | 100.3 | 112.2 | 117.7 | 126.1 | 105.5 | 97.23 | 105.6 | 114.5 |
| vmid_settling | ns | 119.3 | 132.4 | 116.9 | 107.3 | 115.8 | 131.1 | 125.8 | 108.4 | 128.3 | 111.3 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R15): VMID's impedance at 100 MHz, loaded with both gma pairs and the Ca branches through RB | at most 50 | 126.1 | Ohm | ss_hot_bcs | 97.229 | 126.1 | missed on the schematic |
| the project's own (review R15): VMID within 1 mV of its final level after EN, the bias starting from zero | at most 400 | 132.45 | ns | slow | 107.34 | 132.45 | met on the schematic |

## settle

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settling | ns | 42.22 | 60.21 | 54.99 | 37.12 | 65.41 | 65.13 | 63.12 | 49.41 | 59.05 | 37.48 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.1% settling of a 1 V step into 10 pF, unity-gain buffer driven from 50 ohm with 1 ns edges | at most 60 | 65.41 | ns | ss_cold_bcs cload=10p | 37.116 | 65.41 | missed on the schematic |

