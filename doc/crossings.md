# Crossings

Each block's shortest bench at the specification's four corners and at the crossings of its ranges (tools/crossings.toml), schematic netlists, made by `make crossings`.

## gmcm

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1_flatness | % | 10.66 | 14.35 | 11.37 | 14.26 | 11.37 | 14.35 | 9.343 | 14.26 | 12.47 | 14.19 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R1): input-stage gm1 within +-15 % of its 1.65 V value over 0.65 to 2.65 V | at most 15 | 14.352 | % | slow | 9.3428 | 14.352 | met on the schematic |

## outstage

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| out_iq_low | mA | 1.338 | 1.213 | 1.286 | 1.537 | 1.286 | 1.213 | 1.411 | 1.537 | 1.332 | 1.382 |
| out_iq_high | mA | 1.609 | 1.469 | 1.598 | 1.853 | 1.598 | 1.469 | 1.933 | 1.853 | 1.567 | 1.705 |
| out_peak_source | mA | 10.74 | 9.191 | 9.41 | 11.52 | 9.41 | 9.191 | 10.82 | 11.52 | 10.42 | 10.53 |
| out_peak_sink | mA | 13.49 | 7.11 | 11.55 | 17.38 | 11.55 | 7.11 | 10.79 | 17.38 | 8.073 | 16.83 |
| float_sat | V | 0.2322 | 0.3676 | 0.5917 | 0.05701 | 0.5917 | 0.3676 | -0.1251 | 0.05701 | 0.1132 | 0.3125 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R2): least output-pair quiescent current over VDD 3.0 to 3.6 V | at least 0.5 | 1.2126 | mA | ss_hot_bcs | 1.2126 | 1.537 | met on the schematic |
| the project's own (review R2): largest output-pair quiescent current over VDD 3.0 to 3.6 V | at most 2 | 1.9331 | mA | ff_hot_3v0 | 1.4686 | 1.9331 | met on the schematic |
| the project's own (review R2, R14): current sourced with the output pair's gates at full drive from the summing nodes, OUT 0.3 V below VDD | at least 2.5 | 9.1912 | mA | slow | 9.1912 | 11.519 | met on the schematic |
| the project's own (review R2, R14): current sunk with the output pair's gates at full drive from the summing nodes, OUT 0.3 V above VSS | at least 2.5 | 7.1099 | mA | ss_hot_bcs | 7.1099 | 17.378 | met on the schematic |
| the project's own (review R2, R14): least saturation margin (Vds - Vdsat) of the floating class-AB pair over VDD 3.0 to 3.6 V | at least 0 | -0.12513 | V | ff_hot_3v0 | -0.12513 | 0.59173 | missed on the schematic |

## vmid

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vmid_impedance | Ohm | 34.1 | 31.65 | 31.08 | 36.83 | 37.44 | 38.05 | 31.52 | 30.69 | 31.59 | 37.03 |
| vmid_settling | ns | 203.6 | 244.2 | 221.5 | 210.9 | 209.2 | 231.4 | 226.4 | 225.5 | 234.1 | 206.9 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the project's own (review R15): VMID's impedance at 100 MHz, loaded with both gma pairs and the Ca branches through RB | at most 50 | 38.054 | Ohm | ss_hot_bcs | 30.69 | 38.054 | met on the schematic |
| the project's own (review R15): VMID within 1 mV of its final level after EN, the bias starting from zero | at most 400 | 244.18 | ns | slow | 203.64 | 244.18 | met on the schematic |

## settle

| row | unit | typ | slow | slow_cold | fast | ss_cold_bcs | ss_hot_bcs | ff_hot_3v0 | ff_cold_wcs | sf_hot_3v0 | fs_cold_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settling | ns | 43.29 | 53.54 | 39.99 | 36.36 | 47.43 | 54.1 | 55.3 | 39.92 | 53.79 | 39.44 |

Worst case of each row, as the run judged it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.1% settling of a 1 V step into 10 pF, unity-gain buffer driven from 50 ohm with 1 ns edges | at most 60 | 55.3 | ns | ff_hot_3v0 cload=10p | 36.364 | 55.3 | met on the schematic |

