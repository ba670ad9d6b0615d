# The buffer oscillated at 100 to 150 MHz (local active loops, R4)

Seen: typical, 10 pF, closed-loop 10 mV step: the output grew into an oscillation of about
150 MHz and 0.2 to 0.9 Vpp. At several sizings the open-loop ac's phase at the 0 dB crossing
stayed above -180 degrees, so a margin read from it looked healthy, which is the failure of the
second review's case 2: an .ac around an unstable operating point gives smooth curves.
Located: (1) a slow main loop (1 MOhm, 100 pF in the feedback) still oscillated, so the main loop
was not the cause; (2) with the Ca2 path removed it decayed; (3) with ideal followers in place of
the FVFs it still oscillated, so the FVFs were not the cause.
Cause: the local loop X -> OUT -> Ca -> gma -> X closes a pole pair with
w0^2 = gm3 (gm1 Ca' + gma Ca) / (C_X CL Ca') and 2 zeta w0 = g_fb / Ca', Ca' = Ca + C_FB.
With only parasitic C_X (a few tenths of a pF) the pair sat near 1 GHz with almost no damping;
gma2's current enters XGN, which Cc (into XGP) does not load (second review, case 4).
Fix: designed damping capacitance on each summing node (CXN on XGN, CXP and Cc on XGP),
with g_fb/Ca' large enough for damping (spice/pelad_core.spice). First stable sizing: settle
77.6 ns; see slew-and-difference-mode.md for the rest.
The nodal model with the architecture's planning parasitics found no sizing meeting the planning
targets either (model/params_plan.toml header).
