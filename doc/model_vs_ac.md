Nodal model (model/fit/typ.toml) against ngspice ac at the same corner: the loop broken at INN, every local loop closed.
A row is marked when the PM differs by more than 5 deg or the UGB by more than 10%. The probe columns give the model's |T| and phase less ngspice's at 1, 10, 100, 300 MHz.

| load | level V | A0 dB ngspice / model | UGB MHz ngspice / model | PM deg ngspice / model | RHP poles (model) | probe dB | probe deg | off |
|---|---|---|---|---|---|---|---|---|
| 2p | 0.65 | 80.8 / 80.8 | 26.4 / 25.6 | 91.4 / 87.9 | 0 | +0.1 +0.0 -2.3 -4.5 | -0 -2 +9 -99 |  |
| 2p | 1.65 | 87.6 / 87.6 | 32.3 / 30.7 | 89.1 / 85.3 | 0 | +0.1 +0.0 -2.1 -13.5 | -0 -2 +8 -53 |  |
| 2p | 2.65 | 90.9 / 91.1 | 28.8 / 27.8 | 86.3 / 80.8 | 0 | +0.1 +0.1 -2.0 -15.8 | -0 -2 -3 -1 | yes |
| 10p | 0.65 | 80.8 / 80.8 | 26.1 / 24.9 | 76.7 / 74.6 | 0 | +0.1 +0.0 -0.9 -5.8 | -0 -2 +13 -98 |  |
| 10p | 1.65 | 87.6 / 87.6 | 31.3 / 29.4 | 70.3 / 69.1 | 0 | +0.1 +0.0 -0.6 -14.8 | -0 -2 +12 -49 |  |
| 10p | 2.65 | 90.9 / 91.1 | 27.2 / 26.1 | 66.2 / 62.8 | 0 | +0.1 +0.0 -0.9 -15.4 | -0 -2 -2 +10 |  |
| 20p | 0.65 | 80.8 / 80.8 | 23.9 / 22.9 | 62.8 / 62.1 | 0 | +0.1 -0.0 -0.5 -6.1 | -0 -2 +10 -97 |  |
| 20p | 1.65 | 87.6 / 87.6 | 27.4 / 26.1 | 55.3 / 55.5 | 0 | +0.1 -0.0 -0.3 -15.2 | -0 -2 +9 -48 |  |
| 20p | 2.65 | 90.9 / 91.1 | 23.5 / 22.7 | 51.4 / 49.4 | 0 | +0.1 -0.0 -0.7 -15.1 | -0 -2 -3 +12 |  |

1 of 9 rows differ by more than the tolerances.
