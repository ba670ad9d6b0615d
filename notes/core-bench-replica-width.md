# Core bench: narrow replicas read half the quiescent current

The first core bench set XGN and XGP from replica stacks at 10 uA, each device at 1/100 (output
pair) or 1/30 (FVF followers) of its width, as pelad_bias does. The output NMOS drew 0.49 mA at
typical instead of 1 mA.

GN sat 46 mV below the replica's gate (0.745 against 0.791 V). The 1/30 copy of M21 is 0.47 um
wide against M21's 7 um fingers, and the narrow device's threshold differs. In moderate inversion
46 mV halves the current.

The replicas are now one finger of each device at that finger's own current (MNO and MPO fingers
of 10 um at 50 uA and 16.7 uA, M21 and M11 fingers at 150 uA and 75 uA). The output NMOS draws
1.00 mA at typical and 0.93 to 1.05 mA over the four corners.
