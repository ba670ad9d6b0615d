# Non-overlapping steering made settling at slow 69 ns

With the B1 steering windows apart at every corner ("Steering windows still overlapped at slow
with switches in moderate inversion"), the settle bench at slow, 10 pF, took 68.6 ns at worst
(1.65 to 2.65 V and 1.65 to 0.65 V) against 60.0 ns before. Typical went from 42.5 to 45.1 ns,
while slow_cold (56.6 to 44.6 ns) and fast (33.9 to 29.9 ns) became faster.

The old windows overlapped widely at 3.0 V. Both steering mirrors then fed each other's tail, so
gm1 at 1.65 V read 0.72 mS at slow and 1.02 mS at slow_cold, and during a 1 V step the low switch
already added current to the pMOS tail. The compensation was sized with that gm1. Without the
overlap, gm1 at 1.65 V is 0.53 mS at slow (pairs at their own 120 uA tails), the closed-loop
bandwidth at 1.65 V falls from 27.2 to 19.3 MHz, and the steps no longer get the extra slew
current.

Fix: none in B1. The gm1 that B1 gives without regeneration at slow (0.46 to 0.56 mS over the
range) has to be taken into the compensation, or the tails' bias has to hold gm1 over the corners.
