# The sizing network held VMID at AC ground

Seen: refitted at typical on the extracted core, the network of `model/smallsignal.py` read the
PM at 2.65 V 3.2 deg below ngspice ac at 2 pF (80.4 against 83.6 deg) and 2.3 deg below at
20 pF (52.6 against 54.9 deg). At 1 MHz and 2.65 V ngspice's VMID moved by 4.8 % of v(INN),
FB1 and FB2 read 4 dB above the network, and the gma pairs' tails 7 dB above it.

Cause: the network returned RB1, RB2, CB1 and both gma pairs' reference gates to AC ground,
while VMID's diamond follower gives about 68 Ohm (14.6 mS) with 41 pF on VMID. The model in time
already carried VMID (the note 'The model's open loop held VMID at AC ground'), the sizing network
did not. Two readings of the fit were wrong as well: the pMOS pairs had no body effect, though the
input pairs' bodies sit on VDD, and a device with its body on its source counted its gmb in a
node's conductance (VMID's pMOS follower).

Fix: VMID is a node of the network, with the follower's gm and gds and every capacitance on it
(`vmid.g_VMID_S`, `vmid.C_VMID_F` in the fit), and RB1, RB2, CB1 and the reference gates return
to it. The model in time keeps VMID's conductance from the follower's sweep in place of the
fitted one, and now takes VMID's capacitance from the fit. The pMOS pairs carry gmb, and gmb is
left out where a body sits on its source. At typical the PM at 2.65 V then reads 1.4 deg low at
2 pF and 2.2 deg low at 20 pF, and the UGB reads 1.2 to 2.7 % high, where it read 0.4 to 1.9 %
low (`doc/model_vs_ac.md`).

Still open: above 30 MHz, at 2.65 V, the bottom folding nodes CCS and FBO read 2 to 4 dB below
ngspice. With ngspice's node voltages put into the network, the current left over is largest at
CCS, FBO, MIR and XGP (about 50 uA at 30 MHz), of opposite sign across each bottom cascode, so an
element of the bottom cascodes is still missing from the network.
