# gma input devices divided the Ca signal away

In the typical ac, the loop gain flattened at 10 to 15 dB between 30 and 100 MHz instead of falling
through 0 dB.

The gma pair was 200u/1u PMOS. With four units on FB2 the gate capacitance was about 3 pF, so Ca2
saw a capacitive divider and the path turned from capacitive to flat near 85 MHz (at
g_fb/(Ca + C_FB)), well below the crossover.

The pair is 60u/0.5u and the FB diode is 0.5u long (pelad_gma), about one sixth of the area at the
same gm.
