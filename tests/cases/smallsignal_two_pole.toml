# Written by hand for tests/test_smallsignal.py: the nodal network reduced to stage 1 and one
# output pole.  Every element outside that path is removed (Cc = Cm = Ca1 = Ca2 = CB1 = 0) or
# pushed far away (parasitics 1e-18 F on ~1 S nodes, FVFs of 1 Ohm with gain 1).  Hand figures:
#   p1 = 1/(R1 CX) = 1e5 rad/s  (R1 1e7, CX = C_XGN + C_XGP = 1 pF; g_f joins the two X nodes)
#   p2 = 1/(Ro CL), CL chosen by the test;  A0 = gm1 R1 A_F (gmn + gmp) Ro = 1e5
[stage1]
gm1_S = 1e-3
R1_ohm = 1e7
a_n = 0.5
g_f_S = 1.0
C_XGN_F = 0.5e-12
C_XGP_F = 0.5e-12

[fvf2]
A_F = 1.0
rF_ohm = 1.0
fA_Hz = 1e16
gms_S = 0.999
Cgs_F = 0.0

[fvf1]
A_F = 1.0
rF_ohm = 1.0
fA_Hz = 1e16
gms_S = 0.999
Cgs_F = 0.0

[output]
gmn_S = 5e-3
gmp_S = 5e-3
Ro_ohm = 1e3
Cgn_F = 1e-18
Cgp_F = 1e-18
Cgd_n_F = 0.0
Cgd_p_F = 0.0
Cout_F = 0.0

[cc]
Cc_F = 0.0
g_ccs_S = 1.0
C_ccs_F = 1e-18
gm_mir_S = 1.0
C_mir_F = 1e-18

[rmcm]
Rm_ohm = 1.0
Cm_F = 0.0
C_mid_F = 1e-18

[pmb]
Ca1_F = 0.0
CB1_F = 0.0
C_fb1_F = 1e-18
gma1_S = 1.0
g_fb1_over_gma1 = 1.0
r_out1_ohm = 1e30
C_out1_F = 0.0
fp1_Hz = 0.0

[pmp]
Ca2_F = 0.0
C_fb2_F = 1e-18
gma2_S = 1.0
g_fb2_over_gma2 = 1.0
r_out2_ohm = 1e30
C_out2_F = 0.0
fp2_Hz = 0.0

[wire]
C_XGN_F = 0.0
C_XGP_F = 0.0
C_GN_F = 0.0
C_GP_F = 0.0
C_OUT_F = 0.0

[sweep]
loads_F = [0.05e-12]
a_n_levels = [0.5]
vin_levels_V = [1.65]
local_loads_F = [0.05e-12]

[targets]
pm_min_deg = 60.0
ugb_min_Hz = 100e6
ugb_load_F = 0.05e-12
zeta_min = 0.4
zeta_fmax_Hz = 1e12
