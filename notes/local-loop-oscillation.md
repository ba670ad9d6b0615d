# The buffer oscillated at 100 to 150 MHz (local active loops, R4)

At typical, 10 pF, a closed-loop 10 mV step grew into an oscillation of about 150 MHz and 0.2 to
0.9 Vpp. At several sizings the open-loop ac's phase at the 0 dB crossing stayed above -180
degrees, so a margin read from it looked healthy. This is the failure of the second review's
case 2, because an .ac around an unstable operating point gives smooth curves.

The cause was located in three steps:

1. A slow main loop (1 MOhm, 100 pF in the feedback) still oscillated, so the main loop was not
   the cause.
2. With the Ca2 path removed the oscillation decayed.
3. With ideal followers in place of the FVFs it still oscillated, so the FVFs were not the cause.

The local loop X, OUT, Ca, gma, X closes a pole pair with
w0^2 = gm3 (gm1 Ca' + gma Ca) / (C_X CL Ca') and 2 zeta w0 = g_fb / Ca', where Ca' = Ca + C_FB.
With only parasitic C_X (a few tenths of a pF) the pair sat near 1 GHz with almost no damping.
gma2's current enters XGN, which Cc (into XGP) does not load (second review, case 4).

Each summing node got designed damping capacitance (CXN on XGN, CXP and Cc on XGP), with g_fb/Ca'
large enough for damping (pelad_core). The first stable sizing settled in 77.6 ns, and the rest is
in "Settling stuck at 66 to 78 ns". The nodal model with the architecture's planning parasitics
found no sizing meeting the planning targets either.
