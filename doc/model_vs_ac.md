# Nodal model against ngspice ac

The nodal model of `model/smallsignal.py`, fitted at typical, is set here beside the open loop of the transistors from the ac bench at typical (extracted core). The loop is broken at INN with INP at AC ground, and the local loops stay closed. A row is marked when the model's PM differs from ngspice's by more than 5 deg, or its UGB or its A0 by more than 10%.

The fit is `model/fit/typ.toml`, made on sources with SHA-256 `79983f39f671fd17`. You can remake this page with `make model-vs-ac`, or refit every corner and remake it with `make fits`.

| load pF | level V | A0 dB ngspice | A0 dB model | UGB MHz ngspice | UGB MHz model | PM deg ngspice | PM deg model | RHP poles, model | off |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 0.65 | 80.7 | 81.3 | 25.2 | 25.7 | 88.4 | 89.1 | 0 |  |
| 2 | 1.65 | 86.1 | 86.8 | 25.9 | 26.6 | 86.6 | 87.1 | 0 |  |
| 2 | 2.65 | 85.6 | 86.3 | 23.7 | 24.4 | 86.6 | 85.2 | 0 |  |
| 5 | 0.65 | 80.7 | 81.3 | 25.1 | 25.5 | 83.1 | 83.5 | 0 |  |
| 5 | 1.65 | 86.1 | 86.8 | 25.8 | 26.5 | 80.9 | 81.2 | 0 |  |
| 5 | 2.65 | 85.6 | 86.3 | 23.5 | 24.2 | 81.3 | 79.7 | 0 |  |
| 10 | 0.65 | 80.7 | 81.3 | 24.4 | 24.8 | 74.9 | 75.1 | 0 |  |
| 10 | 1.65 | 86.1 | 86.8 | 25.0 | 25.6 | 72.4 | 72.3 | 0 |  |
| 10 | 2.65 | 85.6 | 86.3 | 22.9 | 23.5 | 73.2 | 71.2 | 0 |  |
| 20 | 0.65 | 80.7 | 81.3 | 22.3 | 22.6 | 62.4 | 62.3 | 0 |  |
| 20 | 1.65 | 86.1 | 86.8 | 22.6 | 23.1 | 59.7 | 59.3 | 0 |  |
| 20 | 2.65 | 85.6 | 86.3 | 20.9 | 21.4 | 60.9 | 58.7 | 0 |  |

0 of 12 rows are off.

## Closed-loop pairs at 2 pF

Each complex pole pair of the model's buffer below 1 GHz is listed with its residue in the unit step, the amplitude 2 |R/p| of its term in % of the final value. A pair is marked when its zeta is below 0.4 and its residue is 1 % or more.

| level V | f_n MHz | zeta | residue in the step % | marked |
|---|---|---|---|---|
| 0.65 | 105.6 | 0.953 | 27.15 |  |
| 0.65 | 147.2 | 0.227 | 20.24 | yes |
| 0.65 | 178.9 | 0.654 | 3.53 |  |
| 0.65 | 527.5 | 0.495 | 2.85 |  |
| 1.65 | 104.5 | 0.950 | 30.15 |  |
| 1.65 | 141.2 | 0.229 | 20.79 | yes |
| 1.65 | 172.4 | 0.652 | 1.19 |  |
| 1.65 | 470.3 | 0.485 | 2.93 |  |
| 1.65 | 995.7 | 0.963 | 2.78 |  |
| 2.65 | 103.4 | 0.956 | 27.21 |  |
| 2.65 | 137.0 | 0.245 | 20.72 | yes |
| 2.65 | 166.7 | 0.647 | 2.04 |  |
| 2.65 | 435.4 | 0.496 | 3.13 |  |

3 pairs are marked.

## Where the phase goes

For each case, the model's open-loop poles and zeros are listed with the phase that each gives at the model's crossing, as the change of arg(1 - s/r) from DC. A conjugate pair is one row, and so is a pole and zero of one kind within 5% of each other in frequency (a doublet, at the first one's frequency). Rows below 1 deg are summed in one, and the last row is the phase of the loop itself, so that PM is 180 deg plus that sum.

### 2 pF, 0.65 V: UGB 25.7 MHz, PM 89.1 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002065 |  | -90.0 |
| zero | 47.77 |  | +28.3 |
| pole | 57.3 |  | -24.1 |
| zero | 75.07 |  | +18.9 |
| pole pair | 104.4 | 0.986 | -27.3 |
| pole pair | 154.9 | 0.306 | -5.9 |
| doublet (zero pair, pole pair) | 172.4 |  | +1.8 |
| zero pair | 225.2 | 0.991 | +12.9 |
| pole | 237.6 |  | -6.2 |
| zero | 277.9 |  | +5.3 |
| zero pair | 281.8 | 0.301 | +3.2 |
| pole | 347.1 |  | -4.2 |
| zero | 407.7 |  | +3.6 |
| zero, RHP | 427.4 |  | -3.4 |
| zero | 454.8 |  | +3.2 |
| pole | 479.4 |  | -3.1 |
| zero | 503.6 |  | +2.9 |
| pole pair | 536.9 | 0.504 | -2.8 |
| pole | 918.6 |  | -1.6 |
| zero | 979.1 |  | +1.5 |
| zero | 1018 |  | +1.4 |
| pole pair | 1045 | 0.944 | -2.7 |
| pole | 1078 |  | -1.4 |
| pole | 1379 |  | -1.1 |
| 6 further rows | | | -0.2 |
| sum: the phase of the loop | | | -90.9 |

### 2 pF, 1.65 V: UGB 26.6 MHz, PM 87.1 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| zero | 47.77 |  | +29.1 |
| pole | 57.51 |  | -24.8 |
| zero | 75.03 |  | +19.5 |
| pole | 84.22 |  | -17.5 |
| zero | 93.38 |  | +15.9 |
| pole pair | 103.2 | 0.983 | -28.5 |
| pole pair | 151.3 | 0.296 | -6.1 |
| zero | 160.3 |  | +9.4 |
| zero pair | 276.6 | 0.154 | +1.7 |
| zero | 296.5 |  | +5.1 |
| zero | 393.2 |  | +3.9 |
| pole | 435.9 |  | -3.5 |
| pole pair | 478.6 | 0.497 | -3.2 |
| zero, RHP | 629.1 |  | -2.4 |
| zero | 776.2 |  | +2.0 |
| pole pair | 1003 | 0.959 | -2.9 |
| zero | 1026 |  | +1.5 |
| pole | 1123 |  | -1.4 |
| pole | 1196 |  | -1.3 |
| zero | 1510 |  | +1.0 |
| 9 further rows | | | -0.4 |
| sum: the phase of the loop | | | -92.9 |

### 2 pF, 2.65 V: UGB 24.4 MHz, PM 85.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001117 |  | -90.0 |
| zero | 47.78 |  | +27.0 |
| pole | 57.59 |  | -22.9 |
| zero | 91.54 |  | +14.9 |
| pole pair | 102 | 0.982 | -26.4 |
| zero | 136.1 |  | +10.1 |
| pole pair | 147.7 | 0.299 | -5.8 |
| zero | 320.4 |  | +4.3 |
| pole pair | 438.7 | 0.510 | -3.2 |
| zero | 549.9 |  | +2.5 |
| pole | 720.4 |  | -1.9 |
| zero pair, RHP | 764.4 | -0.395 | -1.4 |
| pole | 916.2 |  | -1.5 |
| pole pair | 997.6 | 0.972 | -2.7 |
| zero | 1047 |  | +1.3 |
| zero pair | 1058 | 0.995 | +2.6 |
| pole | 1084 |  | -1.3 |
| pole | 1326 |  | -1.1 |
| 10 further rows | | | +0.7 |
| sum: the phase of the loop | | | -94.8 |

### 5 pF, 0.65 V: UGB 25.5 MHz, PM 83.5 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002065 |  | -90.0 |
| zero | 47.77 |  | +28.1 |
| pole | 60.13 |  | -23.0 |
| zero | 75.07 |  | +18.8 |
| pole pair | 86.65 | 0.957 | -31.7 |
| zero | 94.65 |  | +15.1 |
| pole | 104.4 |  | -13.8 |
| pole pair | 150.4 | 0.433 | -8.6 |
| doublet (zero pair, pole pair) | 172.4 |  | +1.3 |
| zero pair | 225.2 | 0.991 | +12.8 |
| pole | 237.6 |  | -6.1 |
| zero | 277.9 |  | +5.3 |
| zero pair | 281.8 | 0.301 | +3.2 |
| pole | 347.7 |  | -4.2 |
| zero | 407.7 |  | +3.6 |
| zero, RHP | 427.4 |  | -3.4 |
| zero | 454.8 |  | +3.2 |
| pole | 479.4 |  | -3.0 |
| zero | 503.6 |  | +2.9 |
| pole pair | 506.6 | 0.576 | -3.3 |
| pole pair | 909 | 0.931 | -3.0 |
| zero | 1018 |  | +1.4 |
| pole | 1073 |  | -1.4 |
| pole | 1408 |  | -1.0 |
| 6 further rows | | | +0.5 |
| sum: the phase of the loop | | | -96.5 |

### 5 pF, 1.65 V: UGB 26.5 MHz, PM 81.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| zero | 47.77 |  | +29.0 |
| pole | 60.73 |  | -23.5 |
| zero | 75.03 |  | +19.4 |
| pole pair | 87.12 | 0.961 | -32.7 |
| pole pair | 147.6 | 0.431 | -9.1 |
| zero | 160.3 |  | +9.4 |
| zero pair | 276.6 | 0.154 | +1.7 |
| zero | 296.5 |  | +5.1 |
| zero | 393.2 |  | +3.8 |
| pole | 435.9 |  | -3.5 |
| pole pair | 449.3 | 0.558 | -3.8 |
| zero, RHP | 629.1 |  | -2.4 |
| zero | 776.2 |  | +2.0 |
| pole pair | 871.4 | 0.949 | -3.3 |
| zero | 1026 |  | +1.5 |
| pole | 1089 |  | -1.4 |
| pole | 1256 |  | -1.2 |
| zero | 1510 |  | +1.0 |
| 10 further rows | | | -0.8 |
| sum: the phase of the loop | | | -98.8 |

### 5 pF, 2.65 V: UGB 24.2 MHz, PM 79.7 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001117 |  | -90.0 |
| zero | 47.78 |  | +26.9 |
| pole | 61.54 |  | -21.5 |
| zero | 75.01 |  | +17.9 |
| pole | 82.19 |  | -16.4 |
| pole pair | 88.79 | 0.966 | -29.7 |
| zero | 91.54 |  | +14.8 |
| zero | 136.1 |  | +10.1 |
| pole pair | 145.1 | 0.437 | -8.5 |
| doublet (pole pair, zero pair) | 164.6 |  | -1.2 |
| zero | 320.4 |  | +4.3 |
| pole pair | 409.4 | 0.563 | -3.8 |
| zero | 549.9 |  | +2.5 |
| pole | 720.3 |  | -1.9 |
| zero pair, RHP | 764.4 | -0.395 | -1.4 |
| pole pair | 867 | 0.968 | -3.1 |
| pole | 976.9 |  | -1.4 |
| zero | 1047 |  | +1.3 |
| zero pair | 1058 | 0.995 | +2.6 |
| pole | 1074 |  | -1.3 |
| pole | 1356 |  | -1.0 |
| 8 further rows | | | +0.5 |
| sum: the phase of the loop | | | -100.3 |

### 10 pF, 0.65 V: UGB 24.8 MHz, PM 75.1 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002064 |  | -90.0 |
| zero | 47.77 |  | +27.4 |
| pole pair | 64.52 | 0.912 | -39.5 |
| pole | 67.13 |  | -20.3 |
| zero | 75.07 |  | +18.3 |
| zero | 94.65 |  | +14.7 |
| pole | 107.8 |  | -13.0 |
| pole pair | 159.9 | 0.524 | -9.5 |
| zero pair | 225.2 | 0.991 | +12.5 |
| pole | 237.6 |  | -6.0 |
| zero | 277.9 |  | +5.1 |
| zero pair | 281.8 | 0.301 | +3.1 |
| pole | 348.9 |  | -4.1 |
| zero | 407.7 |  | +3.5 |
| zero, RHP | 427.4 |  | -3.3 |
| zero | 454.8 |  | +3.1 |
| pole | 479.4 |  | -3.0 |
| pole pair | 482.9 | 0.652 | -3.8 |
| zero | 503.6 |  | +2.8 |
| pole pair | 820.7 | 0.918 | -3.2 |
| zero | 1018 |  | +1.4 |
| pole | 1069 |  | -1.3 |
| pole | 1419 |  | -1.0 |
| 7 further rows | | | +1.0 |
| sum: the phase of the loop | | | -104.9 |

### 10 pF, 1.65 V: UGB 25.6 MHz, PM 72.3 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| zero | 47.77 |  | +28.2 |
| pole pair | 63.68 | 0.915 | -41.2 |
| pole | 68.52 |  | -20.5 |
| zero | 75.03 |  | +18.8 |
| zero | 93.38 |  | +15.3 |
| pole | 99.56 |  | -14.4 |
| pole pair | 158.9 | 0.522 | -9.8 |
| zero | 160.3 |  | +9.1 |
| doublet (zero pair, pole pair) | 170.5 |  | -1.2 |
| zero pair | 276.6 | 0.154 | +1.7 |
| zero | 296.5 |  | +4.9 |
| zero | 393.2 |  | +3.7 |
| pole pair | 424.9 | 0.621 | -4.3 |
| pole | 435.9 |  | -3.4 |
| zero, RHP | 629.1 |  | -2.3 |
| zero | 776.2 |  | +1.9 |
| pole pair | 791.4 | 0.943 | -3.5 |
| zero | 943 |  | +1.6 |
| pole | 1078 |  | -1.4 |
| pole | 1274 |  | -1.2 |
| 9 further rows | | | +0.2 |
| sum: the phase of the loop | | | -107.7 |

### 10 pF, 2.65 V: UGB 23.5 MHz, PM 71.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001117 |  | -90.0 |
| zero | 47.78 |  | +26.2 |
| pole pair | 62.62 | 0.922 | -38.9 |
| pole | 71.22 |  | -18.3 |
| zero | 75.01 |  | +17.4 |
| zero | 136.1 |  | +9.8 |
| pole pair | 158 | 0.522 | -9.0 |
| doublet (pole pair, zero pair) | 165.5 |  | -2.3 |
| zero | 320.4 |  | +4.2 |
| pole pair | 383.9 | 0.617 | -4.3 |
| zero | 549.9 |  | +2.4 |
| pole | 720.3 |  | -1.9 |
| doublet (zero pair, RHP, pole pair) | 764.4 |  | -4.7 |
| zero pair | 1058 | 0.995 | +2.5 |
| pole | 1069 |  | -1.3 |
| 11 further rows | | | -0.7 |
| sum: the phase of the loop | | | -108.8 |

### 20 pF, 0.65 V: UGB 22.6 MHz, PM 62.3 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002064 |  | -90.0 |
| pole pair | 44.72 | 0.921 | -51.3 |
| zero | 47.77 |  | +25.3 |
| zero | 94.65 |  | +13.4 |
| pole | 109.2 |  | -11.7 |
| doublet (pole pair, zero pair) | 167.8 |  | +2.7 |
| pole pair | 195.5 | 0.784 | -10.4 |
| zero pair | 225.2 | 0.991 | +11.3 |
| pole | 237.6 |  | -5.4 |
| zero | 277.9 |  | +4.6 |
| zero pair | 281.8 | 0.301 | +2.8 |
| pole | 351.4 |  | -3.7 |
| zero | 407.7 |  | +3.2 |
| zero, RHP | 427.4 |  | -3.0 |
| zero | 454.8 |  | +2.8 |
| pole pair | 459 | 0.744 | -4.2 |
| pole | 479.4 |  | -2.7 |
| zero | 503.6 |  | +2.6 |
| pole pair | 750.1 | 0.900 | -3.1 |
| 9 further rows | | | -1.0 |
| sum: the phase of the loop | | | -117.7 |

### 20 pF, 1.65 V: UGB 23.1 MHz, PM 59.3 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001143 |  | -90.0 |
| pole pair | 44.03 | 0.924 | -53.2 |
| zero | 47.77 |  | +25.8 |
| zero | 93.38 |  | +13.9 |
| pole | 101.5 |  | -12.8 |
| zero | 160.3 |  | +8.2 |
| doublet (pole pair, zero pair) | 167.3 |  | +1.7 |
| pole pair | 190.5 | 0.794 | -11.1 |
| zero pair | 276.6 | 0.154 | +1.5 |
| zero | 296.5 |  | +4.5 |
| zero | 393.2 |  | +3.4 |
| pole pair | 399.4 | 0.694 | -4.6 |
| pole | 435.9 |  | -3.0 |
| zero, RHP | 629.1 |  | -2.1 |
| pole pair | 727.1 | 0.938 | -3.4 |
| zero | 776.2 |  | +1.7 |
| zero | 943 |  | +1.4 |
| pole | 1071 |  | -1.2 |
| pole | 1283 |  | -1.0 |
| 10 further rows | | | -0.3 |
| sum: the phase of the loop | | | -120.7 |

### 20 pF, 2.65 V: UGB 21.4 MHz, PM 58.7 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001117 |  | -90.0 |
| pole pair | 43.31 | 0.931 | -50.6 |
| zero | 47.78 |  | +24.2 |
| zero | 136.1 |  | +8.9 |
| pole pair | 185.6 | 0.807 | -10.7 |
| zero | 320.4 |  | +3.8 |
| pole pair | 356.2 | 0.677 | -4.7 |
| zero | 549.9 |  | +2.2 |
| pole | 720.2 |  | -1.7 |
| doublet (pole pair, zero pair, RHP) | 731.9 |  | -4.5 |
| zero pair | 1058 | 0.995 | +2.3 |
| pole | 1065 |  | -1.2 |
| 13 further rows | | | +0.6 |
| sum: the phase of the loop | | | -121.3 |
