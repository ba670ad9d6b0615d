# Settling stuck at 66 to 78 ns (slew and the XGN-XGP difference mode)

Seen: typical, 10 pF, the settle bench's six edges: 72 to 78 ns worst; rising 1 V steps slewed at
about 45 V/us; a small step rose to 99 % in 15 ns, then fell back by 10 % (a second slow mode).
Causes: (1) slew over UGB is 2 Id/gm of the input devices; at 30 uA a device and gm/Id 7 the
stage slewed at 45 V/us for a 25 MHz UGB. (2) A 100 mV output step needs a 15 mV change of
XGN - XGP (class-AB balance with the output devices' finite output resistance); that difference
mode settles through the floating pair's conductance against the damping capacitors, and with
the 10u/1u floating NMOS (0.4 mS) it was slow.
Fix: input tails 120 uA at gm/Id about 5 (same gm1, twice the slew); floating pair 40u/0.5u and
120u/0.5u (about 2 mS); then the damping capacitors retuned down (Cc 2 pF, CXP 4 pF, CXN 3 pF).
Recorded attempts at typical (settle bench, worst of six edges): 77.6 ns (first stable), 71.7 ns
(larger C_X), 66.4 ns (tails and floating pair), 43.4 ns (C_X retuned, eight gma2 units),
52.9 ns (six units, for the supply current: supply-current.md).
