# Nodal model against ngspice ac

The nodal model of `model/smallsignal.py`, fitted at typical, is set here beside the open loop of the transistors from the ac bench at typical (extracted core). The loop is broken at INN with INP at AC ground, and the local loops stay closed. A row is marked when the model's PM differs from ngspice's by more than 5 deg, or its UGB or its A0 by more than 10%.

The fit is `model/fit/typ.toml`, made on sources with SHA-256 `6c990ee599d049b6`. You can remake this page with `make model-vs-ac`, or refit every corner and remake it with `make fits`.

| load pF | level V | A0 dB ngspice | A0 dB model | UGB MHz ngspice | UGB MHz model | PM deg ngspice | PM deg model | RHP poles, model | off |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 0.65 | 80.6 | 80.6 | 28.1 | 28.7 | 85.8 | 86.9 | 0 |  |
| 2 | 1.65 | 85.9 | 85.9 | 29.1 | 29.8 | 84.2 | 85.2 | 0 |  |
| 2 | 2.65 | 88.0 | 88.0 | 26.3 | 27.0 | 83.6 | 82.2 | 0 |  |
| 5 | 0.65 | 80.6 | 80.6 | 27.9 | 28.5 | 79.9 | 80.7 | 0 |  |
| 5 | 1.65 | 85.9 | 85.9 | 28.9 | 29.5 | 77.9 | 78.5 | 0 |  |
| 5 | 2.65 | 88.0 | 88.0 | 26.1 | 26.7 | 77.2 | 75.5 | 0 |  |
| 10 | 0.65 | 80.6 | 80.6 | 27.0 | 27.5 | 71.0 | 71.4 | 0 |  |
| 10 | 1.65 | 85.9 | 85.9 | 27.8 | 28.3 | 68.7 | 68.8 | 0 |  |
| 10 | 2.65 | 88.0 | 88.0 | 25.0 | 25.6 | 67.9 | 65.8 | 0 |  |
| 20 | 0.65 | 80.6 | 80.6 | 24.3 | 24.6 | 58.2 | 58.2 | 0 |  |
| 20 | 1.65 | 85.9 | 85.9 | 24.8 | 25.2 | 55.7 | 55.5 | 0 |  |
| 20 | 2.65 | 88.0 | 88.0 | 22.3 | 22.7 | 54.9 | 52.7 | 0 |  |

0 of 12 rows are off.

## Closed-loop pairs at 2 pF

Each complex pole pair of the model's buffer below 1 GHz is listed with its residue in the unit step, the amplitude 2 |R/p| of its term in % of the final value. A pair is marked when its zeta is below 0.4 and its residue is 1 % or more.

| level V | f_n MHz | zeta | residue in the step % | marked |
|---|---|---|---|---|
| 0.65 | 110.0 | 0.964 | 23.73 |  |
| 0.65 | 150.9 | 0.223 | 20.88 | yes |
| 0.65 | 186.5 | 0.698 | 3.43 |  |
| 0.65 | 581.4 | 0.513 | 2.43 |  |
| 1.65 | 110.1 | 0.962 | 26.24 |  |
| 1.65 | 145.0 | 0.220 | 21.59 | yes |
| 1.65 | 178.4 | 0.696 | 0.93 |  |
| 1.65 | 518.7 | 0.503 | 2.32 |  |
| 2.65 | 71.5 | 0.997 | 35.00 |  |
| 2.65 | 107.8 | 0.965 | 21.95 |  |
| 2.65 | 129.8 | 0.249 | 24.90 | yes |
| 2.65 | 167.8 | 0.681 | 3.07 |  |
| 2.65 | 419.1 | 0.506 | 2.62 |  |
| 2.65 | 935.2 | 0.976 | 0.19 |  |

3 pairs are marked.

## Where the phase goes

For each case, the model's open-loop poles and zeros are listed with the phase that each gives at the model's crossing, as the change of arg(1 - s/r) from DC. A conjugate pair is one row, and so is a pole and zero of one kind within 5% of each other in frequency (a doublet, at the first one's frequency). Rows below 1 deg are summed in one, and the last row is the phase of the loop itself, so that PM is 180 deg plus that sum.

### 2 pF, 0.65 V: UGB 28.7 MHz, PM 86.9 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.00252 |  | -90.0 |
| zero | 49.06 |  | +30.4 |
| pole | 57.45 |  | -26.6 |
| zero | 94.9 |  | +16.9 |
| pole pair | 112 | 0.986 | -28.4 |
| pole pair | 158.9 | 0.306 | -6.5 |
| zero pair | 170.5 | 0.766 | +14.9 |
| pole pair | 184 | 0.688 | -12.4 |
| zero pair | 233.3 | 0.991 | +13.9 |
| pole | 237.6 |  | -6.9 |
| zero | 279 |  | +5.9 |
| zero pair | 320.6 | 0.296 | +3.1 |
| pole | 366.7 |  | -4.5 |
| zero pair | 453.9 | 1.000 | +7.2 |
| zero, RHP | 479.4 |  | -3.4 |
| pole pair | 590.2 | 0.521 | -2.9 |
| pole | 916.3 |  | -1.8 |
| zero | 969.7 |  | +1.7 |
| zero | 1013 |  | +1.6 |
| pole pair | 1057 | 0.941 | -2.9 |
| pole | 1073 |  | -1.5 |
| pole | 1370 |  | -1.2 |
| 7 further rows | | | +0.5 |
| sum: the phase of the loop | | | -93.1 |

### 2 pF, 1.65 V: UGB 29.8 MHz, PM 85.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001413 |  | -90.0 |
| zero | 49.07 |  | +31.3 |
| pole | 57.6 |  | -27.3 |
| zero | 94.8 |  | +17.4 |
| pole pair | 111.4 | 0.985 | -29.6 |
| pole pair | 155.2 | 0.295 | -6.7 |
| zero | 167.1 |  | +10.1 |
| zero | 295.7 |  | +5.8 |
| zero pair | 317.5 | 0.159 | +1.7 |
| zero | 332.9 |  | +5.1 |
| pole | 366.9 |  | -4.6 |
| pole | 371.8 |  | -4.6 |
| zero pair | 414.6 | 0.999 | +8.2 |
| pole | 458.8 |  | -3.7 |
| pole pair | 526.5 | 0.513 | -3.3 |
| zero, RHP | 722.1 |  | -2.4 |
| zero | 813.4 |  | +2.1 |
| pole pair | 1014 | 0.955 | -3.2 |
| zero | 1024 |  | +1.7 |
| pole | 1119 |  | -1.5 |
| pole | 1188 |  | -1.4 |
| zero | 1504 |  | +1.1 |
| 8 further rows | | | -0.9 |
| sum: the phase of the loop | | | -94.8 |

### 2 pF, 2.65 V: UGB 27.0 MHz, PM 82.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001018 |  | -90.0 |
| zero | 49.07 |  | +28.8 |
| pole | 57.92 |  | -25.0 |
| zero | 94.47 |  | +16.0 |
| pole pair | 107 | 0.984 | -27.9 |
| zero | 135.2 |  | +11.3 |
| pole pair | 141.9 | 0.312 | -7.0 |
| zero pair | 324.4 | 0.999 | +9.5 |
| pole | 336.5 |  | -4.6 |
| pole pair | 421.7 | 0.518 | -3.8 |
| zero | 529.3 |  | +2.9 |
| zero pair, RHP | 674.7 | -0.397 | -1.8 |
| pole | 690.5 |  | -2.2 |
| pole pair | 925.8 | 0.979 | -3.3 |
| pole | 949.2 |  | -1.6 |
| zero pair | 978.9 | 0.996 | +3.1 |
| zero | 1048 |  | +1.5 |
| pole pair | 1056 | 0.995 | -2.9 |
| zero | 1289 |  | +1.2 |
| 8 further rows | | | -1.9 |
| sum: the phase of the loop | | | -97.8 |

### 5 pF, 0.65 V: UGB 28.5 MHz, PM 80.7 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.00252 |  | -90.0 |
| zero | 49.06 |  | +30.2 |
| pole | 60.78 |  | -25.1 |
| zero | 94.9 |  | +16.7 |
| pole pair | 98.41 | 0.969 | -31.5 |
| pole pair | 151.5 | 0.428 | -9.5 |
| zero pair | 170.5 | 0.766 | +14.8 |
| pole pair | 182.2 | 0.729 | -13.2 |
| zero pair | 233.3 | 0.991 | +13.8 |
| pole | 237.6 |  | -6.8 |
| zero | 279 |  | +5.8 |
| zero pair | 320.6 | 0.296 | +3.0 |
| pole | 367.4 |  | -4.4 |
| zero pair | 453.9 | 1.000 | +7.2 |
| zero, RHP | 479.4 |  | -3.4 |
| pole pair | 563 | 0.587 | -3.4 |
| pole pair | 911.7 | 0.929 | -3.3 |
| zero | 1013 |  | +1.6 |
| pole | 1069 |  | -1.5 |
| pole | 1398 |  | -1.2 |
| 8 further rows | | | +0.9 |
| sum: the phase of the loop | | | -99.3 |

### 5 pF, 1.65 V: UGB 29.5 MHz, PM 78.5 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001413 |  | -90.0 |
| zero | 49.07 |  | +31.0 |
| pole | 61.09 |  | -25.8 |
| zero | 94.8 |  | +17.3 |
| pole pair | 98.84 | 0.970 | -32.5 |
| pole pair | 148.7 | 0.427 | -10.0 |
| zero | 167.1 |  | +10.0 |
| zero | 295.7 |  | +5.7 |
| zero pair | 317.5 | 0.159 | +1.7 |
| zero | 332.9 |  | +5.1 |
| pole | 367.6 |  | -4.6 |
| pole | 371.8 |  | -4.5 |
| zero pair | 414.6 | 0.999 | +8.1 |
| pole | 458.8 |  | -3.7 |
| pole pair | 499.2 | 0.568 | -3.9 |
| zero, RHP | 722.1 |  | -2.3 |
| zero | 813.4 |  | +2.1 |
| pole pair | 876.6 | 0.946 | -3.7 |
| zero | 917.8 |  | +1.8 |
| pole | 970.6 |  | -1.7 |
| zero | 1024 |  | +1.7 |
| pole | 1086 |  | -1.6 |
| pole | 1247 |  | -1.4 |
| zero | 1504 |  | +1.1 |
| 7 further rows | | | -1.6 |
| sum: the phase of the loop | | | -101.5 |

### 5 pF, 2.65 V: UGB 26.7 MHz, PM 75.5 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001018 |  | -90.0 |
| zero | 49.07 |  | +28.6 |
| pole | 64.04 |  | -22.7 |
| pole | 70.85 |  | -20.7 |
| zero | 78 |  | +18.9 |
| zero | 94.47 |  | +15.8 |
| pole pair | 97.34 | 0.969 | -29.9 |
| zero | 135.2 |  | +11.2 |
| pole pair | 139.1 | 0.468 | -10.6 |
| pole pair | 163.2 | 0.715 | -13.5 |
| zero pair | 172.5 | 0.638 | +11.5 |
| zero pair | 324.4 | 0.999 | +9.4 |
| pole | 336.5 |  | -4.5 |
| pole pair | 396.9 | 0.556 | -4.3 |
| zero | 529.3 |  | +2.9 |
| zero pair, RHP | 674.7 | -0.397 | -1.8 |
| pole | 690.4 |  | -2.2 |
| pole pair | 800.2 | 0.971 | -3.7 |
| zero pair | 978.9 | 0.996 | +3.1 |
| pole | 989.2 |  | -1.5 |
| zero | 1048 |  | +1.5 |
| pole pair | 1072 | 0.998 | -2.9 |
| zero | 1289 |  | +1.2 |
| 6 further rows | | | -0.2 |
| sum: the phase of the loop | | | -104.5 |

### 10 pF, 0.65 V: UGB 27.5 MHz, PM 71.4 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002519 |  | -90.0 |
| zero | 49.06 |  | +29.2 |
| pole pair | 66.19 | 0.945 | -43.5 |
| pole | 83.96 |  | -18.1 |
| zero | 94.9 |  | +16.1 |
| pole pair | 158.5 | 0.524 | -10.6 |
| zero pair | 170.5 | 0.766 | +14.2 |
| pole pair | 186.8 | 0.795 | -13.4 |
| zero pair | 233.3 | 0.991 | +13.3 |
| pole | 237.6 |  | -6.6 |
| zero | 279 |  | +5.6 |
| zero pair | 320.6 | 0.296 | +2.9 |
| pole | 368.5 |  | -4.3 |
| zero pair | 453.9 | 1.000 | +6.9 |
| zero, RHP | 479.4 |  | -3.3 |
| pole pair | 545.8 | 0.656 | -3.8 |
| pole pair | 815.8 | 0.917 | -3.5 |
| zero | 1013 |  | +1.6 |
| pole | 1066 |  | -1.5 |
| pole | 1409 |  | -1.1 |
| 8 further rows | | | +1.1 |
| sum: the phase of the loop | | | -108.6 |

### 10 pF, 1.65 V: UGB 28.3 MHz, PM 68.8 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001413 |  | -90.0 |
| zero | 49.07 |  | +30.0 |
| pole pair | 65.86 | 0.942 | -44.8 |
| pole | 84.94 |  | -18.4 |
| zero | 94.8 |  | +16.6 |
| pole pair | 157.6 | 0.524 | -11.0 |
| zero | 167.1 |  | +9.6 |
| doublet (zero pair, pole pair) | 173.7 |  | -1.6 |
| zero | 295.7 |  | +5.5 |
| zero pair | 317.5 | 0.159 | +1.6 |
| zero | 332.9 |  | +4.9 |
| pole | 368.8 |  | -4.4 |
| pole | 371.9 |  | -4.4 |
| zero pair | 414.6 | 0.999 | +7.8 |
| pole | 458.8 |  | -3.5 |
| pole pair | 479.1 | 0.623 | -4.2 |
| zero, RHP | 722.1 |  | -2.2 |
| pole pair | 792.2 | 0.941 | -3.9 |
| zero | 813.4 |  | +2.0 |
| zero | 917.8 |  | +1.8 |
| pole | 1076 |  | -1.5 |
| pole | 1264 |  | -1.3 |
| zero | 1504 |  | +1.1 |
| 7 further rows | | | -0.8 |
| sum: the phase of the loop | | | -111.2 |

### 10 pF, 2.65 V: UGB 25.6 MHz, PM 65.8 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001018 |  | -90.0 |
| zero | 49.07 |  | +27.5 |
| pole pair | 61.16 | 0.939 | -43.6 |
| zero | 78 |  | +18.2 |
| pole pair | 83.07 | 0.994 | -34.1 |
| zero | 94.47 |  | +15.2 |
| zero | 135.2 |  | +10.7 |
| pole pair | 155.6 | 0.550 | -10.5 |
| pole pair | 162 | 0.811 | -14.7 |
| zero pair | 172.5 | 0.638 | +11.0 |
| zero pair | 324.4 | 0.999 | +9.0 |
| pole | 336.5 |  | -4.3 |
| pole | 372.1 |  | -3.9 |
| pole pair | 376.4 | 0.595 | -4.6 |
| zero | 383.3 |  | +3.8 |
| zero | 529.3 |  | +2.8 |
| zero pair, RHP | 674.7 | -0.397 | -1.7 |
| pole | 690.4 |  | -2.1 |
| pole pair | 731.4 | 0.972 | -3.9 |
| zero pair | 978.9 | 0.996 | +3.0 |
| pole pair | 1073 | 0.999 | -2.7 |
| zero | 1289 |  | +1.1 |
| 6 further rows | | | -0.1 |
| sum: the phase of the loop | | | -114.2 |

### 20 pF, 0.65 V: UGB 24.6 MHz, PM 58.2 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.002518 |  | -90.0 |
| pole pair | 45.21 | 0.940 | -55.5 |
| zero | 49.06 |  | +26.6 |
| zero | 110.3 |  | +12.6 |
| pole | 116.3 |  | -11.9 |
| doublet (pole pair, zero pair) | 166.6 |  | +3.3 |
| pole pair | 204.4 | 0.848 | -11.7 |
| zero pair | 233.3 | 0.991 | +11.9 |
| pole | 237.6 |  | -5.9 |
| zero | 279 |  | +5.0 |
| zero pair | 320.6 | 0.296 | +2.6 |
| pole | 371 |  | -3.8 |
| zero pair | 453.9 | 1.000 | +6.2 |
| zero, RHP | 479.4 |  | -2.9 |
| pole pair | 535 | 0.739 | -3.9 |
| pole pair | 732.3 | 0.898 | -3.5 |
| 10 further rows | | | -1.0 |
| sum: the phase of the loop | | | -121.8 |

### 20 pF, 1.65 V: UGB 25.2 MHz, PM 55.5 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001412 |  | -90.0 |
| pole pair | 44.77 | 0.940 | -57.1 |
| zero | 49.07 |  | +27.1 |
| pole pair | 166.1 | 0.549 | -9.7 |
| zero | 167.1 |  | +8.6 |
| zero pair | 173.7 | 0.688 | +11.5 |
| pole pair | 197.6 | 0.855 | -12.5 |
| zero | 295.7 |  | +4.9 |
| zero pair | 317.5 | 0.159 | +1.4 |
| zero | 332.9 |  | +4.3 |
| pole | 371.1 |  | -3.9 |
| pole | 372.1 |  | -3.9 |
| zero pair | 414.6 | 0.999 | +6.9 |
| pole | 458.8 |  | -3.1 |
| pole pair | 461.3 | 0.684 | -4.3 |
| zero, RHP | 722.1 |  | -2.0 |
| pole pair | 722.7 | 0.937 | -3.7 |
| zero | 813.4 |  | +1.8 |
| zero | 917.8 |  | +1.6 |
| pole | 1069 |  | -1.3 |
| pole | 1273 |  | -1.1 |
| 9 further rows | | | -0.0 |
| sum: the phase of the loop | | | -124.5 |

### 20 pF, 2.65 V: UGB 22.7 MHz, PM 52.7 deg

| root | f MHz | zeta | phase deg |
|---|---|---|---|
| pole | 0.001018 |  | -90.0 |
| pole pair | 41.9 | 0.954 | -55.6 |
| zero | 49.07 |  | +24.8 |
| pole | 88.84 |  | -14.3 |
| zero | 94.47 |  | +13.5 |
| zero | 135.2 |  | +9.5 |
| pole pair | 180.9 | 0.874 | -12.5 |
| zero pair | 324.4 | 0.999 | +8.0 |
| pole | 336.6 |  | -3.9 |
| pole pair | 356.2 | 0.633 | -4.6 |
| zero | 529.3 |  | +2.5 |
| doublet (zero pair, RHP, pole pair) | 674.7 |  | -5.3 |
| pole | 690.4 |  | -1.9 |
| zero pair | 978.9 | 0.996 | +2.6 |
| pole pair | 1072 | 0.999 | -2.4 |
| zero | 1289 |  | +1.0 |
| 9 further rows | | | +1.3 |
| sum: the phase of the loop | | | -127.3 |
