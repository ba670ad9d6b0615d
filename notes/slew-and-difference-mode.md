# Settling stuck at 66 to 78 ns (slew and the XGN-XGP difference mode)

At typical, 10 pF, the settle bench's six edges took 72 to 78 ns at worst. Rising 1 V steps slewed
at about 45 V/us, and a small step rose to 99 % in 15 ns, then fell back by 10 % (a second slow
mode).

There were two causes:

1. Slew over UGB is 2 Id/gm of the input devices. At 30 uA a device and gm/Id of 7 the stage
   slewed at 45 V/us for a 25 MHz UGB.
2. A 100 mV output step needs a 15 mV change of XGN - XGP (class-AB balance with the output
   devices' finite output resistance). That difference mode settles through the floating pair's
   conductance against the damping capacitors, and with the 10u/1u floating NMOS (0.4 mS) it was
   slow.

The input tails run at 120 uA at gm/Id of about 5 (the same gm1, twice the slew), and the floating
pair is 40u/0.5u and 120u/0.5u (about 2 mS). The damping capacitors were then retuned down (Cc
2 pF, CXP 4 pF, CXN 3 pF).

| attempt at typical | worst of six edges |
|---|---|
| first stable sizing | 77.6 ns |
| larger C_X | 71.7 ns |
| tails and floating pair | 66.4 ns |
| C_X retuned, eight gma2 units | 43.4 ns |
| six gma2 units, for the supply current ("Eight gma2 units drew 6.02 mA") | 52.9 ns |
