# Nodal model against ngspice ac

The nodal model of `model/smallsignal.py`, fitted at typical, is set here beside the open loop of the transistors from the ac bench at typical (extracted core). The loop is broken at INN with INP at AC ground, and the local loops stay closed. A row is marked when the model's PM differs from ngspice's by more than 5 deg, or its UGB or its A0 by more than 10%.

The fit is `model/fit/typ.toml`, made on sources with SHA-256 `f055d02ae01ab98c`. You can remake this page with `make model-vs-ac`, or refit every corner and remake it with `make fits`.

| load pF | level V | A0 dB ngspice | A0 dB model | UGB MHz ngspice | UGB MHz model | PM deg ngspice | PM deg model | RHP poles, model | off |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 0.65 | 80.7 | 81.3 | 25.2 | 25.7 | 88.5 | 89.1 | 0 |  |
| 2 | 1.65 | 86.1 | 86.8 | 25.9 | 26.6 | 86.7 | 87.1 | 0 |  |
| 2 | 2.65 | 88.7 | 89.4 | 24.1 | 24.9 | 84.8 | 83.2 | 0 |  |
| 5 | 0.65 | 80.7 | 81.3 | 25.1 | 25.5 | 83.1 | 83.5 | 0 |  |
| 5 | 1.65 | 86.1 | 86.8 | 25.8 | 26.4 | 81.0 | 81.2 | 0 |  |
| 5 | 2.65 | 88.7 | 89.4 | 23.9 | 24.7 | 78.8 | 76.9 | 0 |  |
| 10 | 0.65 | 80.7 | 81.3 | 24.4 | 24.8 | 74.9 | 75.0 | 0 |  |
| 10 | 1.65 | 86.1 | 86.8 | 25.0 | 25.6 | 72.4 | 72.3 | 0 |  |
| 10 | 2.65 | 88.7 | 89.4 | 23.0 | 23.7 | 69.9 | 67.7 | 0 |  |
| 20 | 0.65 | 80.7 | 81.3 | 22.3 | 22.6 | 62.4 | 62.3 | 0 |  |
| 20 | 1.65 | 86.1 | 86.8 | 22.6 | 23.1 | 59.8 | 59.3 | 0 |  |
| 20 | 2.65 | 88.7 | 89.4 | 20.7 | 21.2 | 57.3 | 54.9 | 0 |  |

0 of 12 rows are off.

## Closed-loop pairs at 2 pF

Each complex pole pair of the model's buffer below 1 GHz is listed with its residue in the unit step, the amplitude 2 |R/p| of its term in % of the final value. A pair is marked when its zeta is below 0.4 and its residue is 1 % or more.

| level V | f_n MHz | zeta | residue in the step % | marked |
|---|---|---|---|---|
| 0.65 | 105.5 | 0.952 | 27.33 |  |
| 0.65 | 147.4 | 0.228 | 20.20 | yes |
| 0.65 | 179.0 | 0.654 | 3.55 |  |
| 0.65 | 528.8 | 0.494 | 2.85 |  |
| 1.65 | 104.3 | 0.949 | 30.42 |  |
| 1.65 | 141.4 | 0.229 | 20.70 | yes |
| 1.65 | 172.5 | 0.653 | 1.21 |  |
| 1.65 | 471.6 | 0.484 | 2.91 |  |
| 2.65 | 61.5 | 0.992 | 15.03 |  |
| 2.65 | 102.1 | 0.942 | 24.77 |  |
| 2.65 | 124.9 | 0.258 | 25.12 | yes |
| 2.65 | 162.3 | 0.642 | 1.91 |  |
| 2.65 | 368.6 | 0.490 | 3.61 |  |
| 2.65 | 923.0 | 0.984 | 0.48 |  |

3 pairs are marked.

## Where the phase goes

For each case, the model's open-loop poles and zeros are listed with the phase that each gives at the model's crossing, as the change of arg(1 - s/r) from DC. A conjugate pair is one row, and so is a pole and zero of one kind within 5% of each other in frequency (a doublet, at the first one's frequency). Rows below 1 deg are summed in one, and the last row is the phase of the loop itself, so that PM is 180 deg plus that sum.

### 2 pF, 0.65 V: UGB 25.7 MHz, PM 89.1 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002065 |  | -90.0 |
| zero | 47.77 |  | +28.2 |
| pole | 57.3 |  | -24.1 |
| zero | 75.07 |  | +18.9 |
| pole pair | 104.2 | 0.986 | -27.3 |
| pole pair | 155.2 | 0.306 | -5.9 |
| doublet (zero pair, pole pair) | 172.4 |  | +1.8 |
| zero pair | 225.3 | 0.991 | +12.9 |
| pole | 237.6 |  | -6.2 |
| zero | 278.5 |  | +5.3 |
| zero pair | 281.8 | 0.301 | +3.2 |
| pole | 347.1 |  | -4.2 |
| zero | 405.2 |  | +3.6 |
| zero, RHP | 427.4 |  | -3.4 |
| zero | 464.3 |  | +3.2 |
| pole pair | 538.4 | 0.503 | -2.8 |
| pole | 914.2 |  | -1.6 |
| zero | 978.9 |  | +1.5 |
| zero | 1015 |  | +1.4 |
| pole pair | 1051 | 0.944 | -2.6 |
| pole | 1078 |  | -1.4 |
| pole | 1378 |  | -1.1 |
| 7 further rows | | | -0.3 |
| sum: the phase of the loop | | | -90.9 |

### 2 pF, 1.65 V: UGB 26.6 MHz, PM 87.1 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| zero | 47.77 |  | +29.1 |
| pole | 57.51 |  | -24.8 |
| zero | 75.03 |  | +19.5 |
| pole | 84.29 |  | -17.5 |
| zero | 93.43 |  | +15.9 |
| pole pair | 103.1 | 0.983 | -28.5 |
| pole pair | 151.6 | 0.297 | -6.1 |
| zero | 160.7 |  | +9.4 |
| zero pair | 277.1 | 0.152 | +1.7 |
| zero | 293.6 |  | +5.2 |
| zero | 330.6 |  | +4.6 |
| pole | 347.2 |  | -4.4 |
| zero | 412.8 |  | +3.7 |
| pole | 444.1 |  | -3.4 |
| pole pair | 479.9 | 0.496 | -3.2 |
| zero, RHP | 633.7 |  | -2.4 |
| zero | 789.1 |  | +1.9 |
| pole pair | 1007 | 0.959 | -2.9 |
| zero | 1025 |  | +1.5 |
| pole | 1123 |  | -1.4 |
| pole | 1195 |  | -1.3 |
| zero | 1511 |  | +1.0 |
| 8 further rows | | | -0.5 |
| sum: the phase of the loop | | | -92.9 |

### 2 pF, 2.65 V: UGB 24.9 MHz, PM 83.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.0008048 |  | -90.0 |
| zero | 47.78 |  | +27.5 |
| pole pair | 58.91 | 0.999 | -45.8 |
| zero | 69.76 |  | +19.6 |
| zero | 74.52 |  | +18.5 |
| pole pair | 97.3 | 0.969 | -27.9 |
| zero | 124.9 |  | +11.3 |
| pole pair | 137.3 | 0.315 | -6.7 |
| zero pair | 314 | 0.999 | +9.1 |
| pole | 314.3 |  | -4.5 |
| pole pair | 371.5 | 0.506 | -3.9 |
| zero | 536.9 |  | +2.7 |
| zero pair, RHP | 664.6 | -0.398 | -1.7 |
| pole | 708.6 |  | -2.0 |
| pole pair | 912 | 0.987 | -3.1 |
| pole | 945.5 |  | -1.5 |
| zero pair | 970.3 | 0.996 | +2.9 |
| pole pair | 1032 | 0.995 | -2.8 |
| zero | 1049 |  | +1.4 |
| zero | 1259 |  | +1.1 |
| 7 further rows | | | -0.9 |
| sum: the phase of the loop | | | -96.8 |

### 5 pF, 0.65 V: UGB 25.5 MHz, PM 83.5 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002065 |  | -90.0 |
| zero | 47.77 |  | +28.1 |
| pole | 60.14 |  | -23.0 |
| zero | 75.07 |  | +18.8 |
| pole pair | 86.5 | 0.956 | -31.7 |
| zero | 94.65 |  | +15.1 |
| pole | 104.4 |  | -13.7 |
| pole pair | 150.7 | 0.433 | -8.6 |
| doublet (zero pair, pole pair) | 172.4 |  | +1.3 |
| zero pair | 225.3 | 0.991 | +12.8 |
| pole | 237.6 |  | -6.1 |
| zero | 278.5 |  | +5.2 |
| zero pair | 281.8 | 0.301 | +3.1 |
| pole | 347.7 |  | -4.2 |
| zero | 405.2 |  | +3.6 |
| zero, RHP | 427.4 |  | -3.4 |
| zero | 464.3 |  | +3.1 |
| pole | 489.2 |  | -3.0 |
| pole pair | 508.1 | 0.575 | -3.3 |
| zero | 513 |  | +2.8 |
| pole pair | 913.2 | 0.931 | -3.0 |
| zero | 1015 |  | +1.4 |
| pole | 1073 |  | -1.4 |
| pole | 1408 |  | -1.0 |
| 6 further rows | | | +0.5 |
| sum: the phase of the loop | | | -96.5 |

### 5 pF, 1.65 V: UGB 26.4 MHz, PM 81.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| zero | 47.77 |  | +29.0 |
| pole | 60.74 |  | -23.5 |
| zero | 75.03 |  | +19.4 |
| pole pair | 86.94 | 0.960 | -32.8 |
| pole pair | 147.9 | 0.431 | -9.0 |
| zero | 160.7 |  | +9.3 |
| zero pair | 277.1 | 0.152 | +1.7 |
| zero | 293.6 |  | +5.1 |
| zero | 330.6 |  | +4.6 |
| pole | 347.9 |  | -4.3 |
| zero | 412.8 |  | +3.7 |
| pole | 444.1 |  | -3.4 |
| pole pair | 450.6 | 0.557 | -3.8 |
| zero, RHP | 633.7 |  | -2.4 |
| zero | 789.1 |  | +1.9 |
| pole pair | 875.2 | 0.949 | -3.3 |
| zero | 1025 |  | +1.5 |
| pole | 1089 |  | -1.4 |
| pole | 1256 |  | -1.2 |
| zero | 1511 |  | +1.0 |
| 9 further rows | | | -0.9 |
| sum: the phase of the loop | | | -98.8 |

### 5 pF, 2.65 V: UGB 24.7 MHz, PM 76.9 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.0008047 |  | -90.0 |
| zero | 47.78 |  | +27.3 |
| pole pair | 59.29 | 0.994 | -45.0 |
| zero | 69.76 |  | +19.5 |
| zero | 74.52 |  | +18.3 |
| pole pair | 89.13 | 0.942 | -29.4 |
| zero | 124.9 |  | +11.2 |
| pole pair | 137.4 | 0.474 | -10.0 |
| pole pair | 157.6 | 0.663 | -12.0 |
| zero pair | 165.6 | 0.621 | +10.7 |
| zero pair | 314 | 0.999 | +9.0 |
| pole | 314.3 |  | -4.5 |
| pole pair | 345.6 | 0.549 | -4.5 |
| zero | 536.9 |  | +2.6 |
| zero pair, RHP | 664.6 | -0.398 | -1.7 |
| pole | 708.5 |  | -2.0 |
| pole pair | 785.9 | 0.977 | -3.5 |
| zero pair | 970.3 | 0.996 | +2.9 |
| pole | 988.8 |  | -1.4 |
| zero | 1049 |  | +1.3 |
| pole pair | 1055 | 0.998 | -2.7 |
| zero | 1259 |  | +1.1 |
| 6 further rows | | | -0.3 |
| sum: the phase of the loop | | | -103.1 |

### 10 pF, 0.65 V: UGB 24.8 MHz, PM 75.0 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002064 |  | -90.0 |
| zero | 47.77 |  | +27.4 |
| pole pair | 64.42 | 0.912 | -39.5 |
| pole | 67.14 |  | -20.3 |
| zero | 75.07 |  | +18.3 |
| zero | 94.65 |  | +14.7 |
| pole | 107.8 |  | -13.0 |
| pole pair | 160 | 0.523 | -9.4 |
| zero pair | 225.3 | 0.991 | +12.5 |
| pole | 237.6 |  | -6.0 |
| zero | 278.5 |  | +5.1 |
| zero pair | 281.8 | 0.301 | +3.1 |
| pole | 348.9 |  | -4.1 |
| zero | 405.2 |  | +3.5 |
| zero, RHP | 427.4 |  | -3.3 |
| zero | 464.3 |  | +3.1 |
| pole pair | 484.6 | 0.651 | -3.8 |
| pole pair | 823.7 | 0.919 | -3.2 |
| zero | 1015 |  | +1.4 |
| pole | 1069 |  | -1.3 |
| pole | 1419 |  | -1.0 |
| 8 further rows | | | +0.9 |
| sum: the phase of the loop | | | -105.0 |

### 10 pF, 1.65 V: UGB 25.6 MHz, PM 72.3 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| zero | 47.77 |  | +28.2 |
| pole pair | 63.57 | 0.915 | -41.3 |
| pole | 68.53 |  | -20.5 |
| zero | 75.03 |  | +18.8 |
| zero | 93.43 |  | +15.3 |
| pole | 99.55 |  | -14.4 |
| pole pair | 159.1 | 0.521 | -9.8 |
| zero | 160.7 |  | +9.0 |
| doublet (zero pair, pole pair) | 170.5 |  | -1.2 |
| zero pair | 277.1 | 0.152 | +1.6 |
| zero | 293.6 |  | +5.0 |
| zero | 330.6 |  | +4.4 |
| pole | 349.2 |  | -4.2 |
| zero | 412.8 |  | +3.5 |
| pole pair | 426.2 | 0.621 | -4.3 |
| pole | 444.1 |  | -3.3 |
| zero, RHP | 633.7 |  | -2.3 |
| zero | 789.1 |  | +1.9 |
| pole pair | 794.4 | 0.943 | -3.5 |
| zero | 938.1 |  | +1.6 |
| pole | 1078 |  | -1.4 |
| pole | 1274 |  | -1.2 |
| 8 further rows | | | +0.1 |
| sum: the phase of the loop | | | -107.7 |

### 10 pF, 2.65 V: UGB 23.7 MHz, PM 67.7 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.0008047 |  | -90.0 |
| zero | 47.78 |  | +26.4 |
| pole pair | 60.89 | 0.958 | -41.3 |
| pole pair | 67.76 | 0.964 | -37.5 |
| zero | 69.76 |  | +18.8 |
| zero | 74.52 |  | +17.6 |
| zero | 124.9 |  | +10.7 |
| pole pair | 155.7 | 0.763 | -13.4 |
| pole pair | 156.4 | 0.539 | -9.5 |
| zero pair | 165.6 | 0.621 | +10.3 |
| zero pair | 314 | 0.999 | +8.6 |
| pole | 314.3 |  | -4.3 |
| pole pair | 321.7 | 0.592 | -5.0 |
| zero | 536.9 |  | +2.5 |
| zero pair, RHP | 664.6 | -0.398 | -1.6 |
| pole | 708.5 |  | -1.9 |
| pole pair | 720.4 | 0.977 | -3.7 |
| zero pair | 970.3 | 0.996 | +2.8 |
| pole pair | 1058 | 0.999 | -2.6 |
| zero | 1259 |  | +1.1 |
| 7 further rows | | | -0.4 |
| sum: the phase of the loop | | | -112.3 |

### 20 pF, 0.65 V: UGB 22.6 MHz, PM 62.3 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002064 |  | -90.0 |
| pole pair | 44.69 | 0.921 | -51.3 |
| zero | 47.77 |  | +25.3 |
| zero | 94.65 |  | +13.4 |
| pole | 109.2 |  | -11.7 |
| doublet (pole pair, zero pair) | 167.8 |  | +2.7 |
| pole pair | 195.8 | 0.783 | -10.4 |
| zero pair | 225.3 | 0.991 | +11.3 |
| pole | 237.6 |  | -5.4 |
| zero | 278.5 |  | +4.6 |
| zero pair | 281.8 | 0.301 | +2.8 |
| pole | 351.4 |  | -3.7 |
| zero | 405.2 |  | +3.2 |
| zero, RHP | 427.4 |  | -3.0 |
| pole pair | 461.1 | 0.743 | -4.2 |
| zero | 464.3 |  | +2.8 |
| pole pair | 751.7 | 0.902 | -3.1 |
| zero | 1015 |  | +1.3 |
| pole | 1066 |  | -1.2 |
| 9 further rows | | | -1.2 |
| sum: the phase of the loop | | | -117.7 |

### 20 pF, 1.65 V: UGB 23.1 MHz, PM 59.3 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| pole pair | 44 | 0.924 | -53.2 |
| zero | 47.77 |  | +25.8 |
| zero | 93.43 |  | +13.9 |
| pole | 101.5 |  | -12.8 |
| zero | 160.7 |  | +8.2 |
| doublet (pole pair, zero pair) | 167.3 |  | +1.7 |
| pole pair | 190.8 | 0.793 | -11.0 |
| zero pair | 277.1 | 0.152 | +1.5 |
| zero | 293.6 |  | +4.5 |
| zero | 330.6 |  | +4.0 |
| pole | 351.9 |  | -3.8 |
| pole pair | 400.8 | 0.694 | -4.6 |
| zero | 412.8 |  | +3.2 |
| pole | 444.1 |  | -3.0 |
| zero, RHP | 633.7 |  | -2.1 |
| pole pair | 729.4 | 0.939 | -3.4 |
| zero | 789.1 |  | +1.7 |
| zero | 938.1 |  | +1.4 |
| pole | 1071 |  | -1.2 |
| pole | 1282 |  | -1.0 |
| 9 further rows | | | -0.4 |
| sum: the phase of the loop | | | -120.7 |

### 20 pF, 2.65 V: UGB 21.2 MHz, PM 54.9 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.0008045 |  | -90.0 |
| pole pair | 40.84 | 0.957 | -53.6 |
| zero | 47.78 |  | +23.9 |
| zero | 69.76 |  | +16.9 |
| pole pair | 71.99 | 0.992 | -32.6 |
| zero | 74.52 |  | +15.9 |
| zero | 124.9 |  | +9.6 |
| doublet (pole pair, zero pair) | 165 |  | +1.1 |
| pole pair | 177.6 | 0.829 | -11.3 |
| pole pair | 294.5 | 0.634 | -5.2 |
| zero pair | 314 | 0.999 | +7.7 |
| pole | 314.3 |  | -3.9 |
| zero | 536.9 |  | +2.3 |
| doublet (zero pair, RHP, pole pair) | 664.6 |  | -5.0 |
| pole | 708.4 |  | -1.7 |
| zero pair | 970.3 | 0.996 | +2.5 |
| pole pair | 1058 | 0.999 | -2.3 |
| 8 further rows | | | +0.7 |
| sum: the phase of the loop | | | -125.1 |
