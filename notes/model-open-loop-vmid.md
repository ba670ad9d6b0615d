# The model's open loop held VMID at AC ground

Seen: with VMID's sinking follower drawn 4.5 um long for 0.45 um (the planted fault
vmid_follower_length), ngspice's open loop at 1.65 V and 10 pF moved from 31.4 MHz and 70.6 deg
to 36.5 MHz and 57.5 deg at typical, while the network of `model/smallsignal.py` stayed at
29.3 MHz and 69.6 deg. The model in time already followed the slip's settling.

Cause: the nodal network returns RB1, RB2, CB1 and the gma pairs' reference gates to AC
ground. VMID's impedance sits in series with RB1 and RB2, so it moves z1 and z3 and the gain of
both active paths.

Fix: the model bench reads the margins from the model in time linearised at 1.65 V, which
carries VMID with its follower's conductance and capacitance, with INN as the source. At
typical it gives 32.7 MHz and 70.7 deg at 10 pF against ngspice's 31.4 MHz and 70.6 deg, and
under the slip 36.3 MHz and 59.3 deg against 36.5 MHz and 57.5 deg. The sizing tool's network
is unchanged.
