Nodal model (model/fit/typ.toml) against ngspice ac at the same corner: the loop broken at INN, every local loop closed.
A row is marked when the PM differs by more than 5 deg or the UGB by more than 10%. The probe columns give the model's |T| and phase less ngspice's at 1, 10, 100, 300 MHz.

| load | level V | A0 dB ngspice / model | UGB MHz ngspice / model | PM deg ngspice / model | RHP poles (model) | probe dB | probe deg | off |
|---|---|---|---|---|---|---|---|---|
| 2p | 0.65 | 80.8 / 80.8 | 26.4 / 25.6 | 91.8 / 88.3 | 0 | +0.1 +0.0 -2.3 -2.4 | -0 -2 +9 -94 |  |
| 2p | 1.65 | 87.6 / 87.6 | 32.2 / 30.6 | 89.5 / 85.7 | 0 | +0.1 +0.0 -2.1 -11.8 | -0 -2 +8 -62 |  |
| 2p | 2.65 | 91.1 / 91.1 | 28.9 / 27.8 | 86.6 / 80.9 | 0 | +0.1 +0.0 -1.9 -17.2 | -0 -2 -3 -9 | yes |
| 10p | 0.65 | 80.8 / 80.8 | 26.1 / 24.9 | 77.2 / 75.1 | 0 | +0.1 +0.0 -0.8 -3.7 | -0 -2 +13 -93 |  |
| 10p | 1.65 | 87.6 / 87.6 | 31.4 / 29.4 | 70.6 / 69.4 | 0 | +0.1 +0.0 -0.5 -13.1 | -0 -2 +12 -58 |  |
| 10p | 2.65 | 91.1 / 91.1 | 27.4 / 26.2 | 66.1 / 62.8 | 0 | +0.1 +0.0 -0.8 -16.5 | -0 -2 -2 +3 |  |
| 20p | 0.65 | 80.8 / 80.8 | 24.0 / 22.9 | 63.1 / 62.5 | 0 | +0.1 -0.0 -0.4 -4.1 | -0 -2 +11 -92 |  |
| 20p | 1.65 | 87.6 / 87.6 | 27.6 / 26.2 | 55.4 / 55.7 | 0 | +0.1 -0.0 -0.2 -13.4 | -0 -2 +9 -56 |  |
| 20p | 2.65 | 91.1 / 91.1 | 23.6 / 22.8 | 51.2 / 49.2 | 0 | +0.1 -0.0 -0.7 -16.1 | -0 -2 -3 +6 |  |

1 of 9 rows differ by more than the tolerances.
