# The input pairs' tails taken at the common mode

Seen: with VMID in the model, each input pair's tail current and gm were looked up at the pair's
common mode (INP + INN)/2 from the dc sweep of the buffer's level. A two-gate sweep of the input
stage alone later showed that during a 1 V step both pairs keep about 120 to 130 uA each, while
the common-mode look-up gave them up to 390 uA and 30 uA, the steered currents of the levels on
the way.

Cause: the high steering follows the pMOS tail node, which sits above the lower of the two
gates, and the low steering follows the nMOS tail node, below the higher gate. While OUT lags
INP, neither steering switch is on, whatever the mean of the gates.

Fix: each pair's tail current is read from a copy of pelad_input with its other ports held at the
buffer's levels and INP and INN swept apart (rows of INN 0.1 V apart, INP every 50 mV), and the
tails' own change is fed to both sides of each pair. The settling times hardly moved (rising
step 39.9 to 38.9 ns), so this was not what kept the rising step 17 % slow.
