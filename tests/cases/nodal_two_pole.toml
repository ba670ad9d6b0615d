# Nodal network reduced to stage 1 and one output pole, for tests/test_smallsignal.py
# The summing nodes are merged by a 1 S floating pair, the top cascodes are ideal, the bottom
# output cascode alone sets R_X, the FVFs follow with gain 1, and Ca1 = Ca2 = Cc = Cm = 0.
#   R_X = (g_cbo + gds_cbo + gds_mio)/(gds_cbo gds_mio)
#   f_b = (g_cbo + gds_cbo)/(g_cbo + gds_cbo + gds_mio), the share that passes the bottom cascode
#   gm_X = gm(in_n1) (1 + f_b)/2 + gm(in_p1) f_b, the pairs' tails floating,  A0 = gm_X R_X (gmn + gmp)/gds
#   p1 = 1/(R_X C_X), C_X = C_XGN + C_XGP;  p2 = gds/CL
# VMID is held by 1 kS, like the input nodes.
[meta]
source = "tests/cases/nodal_two_pole.toml"

[sweep]
loads_F = [0.5e-12]
local_loads_F = [0.5e-12]

[targets]
pm_min_deg = 60.0
ugb_min_Hz = 1e6
ugb_load_F = 0.5e-12
zeta_min = 0.4
zeta_fmax_Hz = 1e12

[[level]]
vin_V = 1.65
[level.stage1]
gm_fn_S = 0.0
gm_fp_S = 0.0
gds_f_S = 1.0
C_XGN_F = 0.5e-12
C_XGP_F = 0.5e-12
[level.in_n1]
gm_S = 0.0005
gmb_S = 0.0
gds_S = 0.0
[level.in_n2]
gm_S = 0.0005
gmb_S = 0.0
gds_S = 0.0
[level.in_p1]
gm_S = 0.0005
gmb_S = 0.0
gds_S = 0.0
[level.in_p2]
gm_S = 0.0005
gmb_S = 0.0
gds_S = 0.0
[level.gma2a]
gm_S = 0.006
gmb_S = 0.0
gds_S = 0.0
[level.gma2b]
gm_S = 0.006
gmb_S = 0.0
gds_S = 0.0
[level.gma1a]
gm_S = 0.001
gmb_S = 0.0
gds_S = 0.0
[level.gma1b]
gm_S = 0.001
gmb_S = 0.0
gds_S = 0.0
[level.tails]
g_TN_S = 0.0
C_TN_F = 1e-18
g_TP_S = 0.0
C_TP_F = 1e-18
g_T2_S = 0.0
C_T2_F = 1e-18
g_T1_S = 0.0
C_T1_F = 1e-18
[level.folding]
g_stm_S = 1e-12
g_sto_S = 1e-12
g_ctm_S = 1.0
gds_ctm_S = 0.0
g_cto_S = 1.0
gds_cto_S = 0.0
g_cbm_S = 1.0
gds_cbm_S = 0.0
g_cbo_S = 1.0
gds_cbo_S = 1e-4
gm_mir_S = 1.0
gds_mim_S = 0.0
gds_mio_S = 1e-3
C_FTM_F = 1e-18
C_FTO_F = 1e-18
C_CCS_F = 1e-18
C_FBO_F = 1e-18
C_MIR_F = 1e-18
[level.fvf2]
gm_f_S = 1e3
gmb_f_S = 0.0
gds_f_S = 0.0
gm_s_S = 1e3
gds_s_S = 0.0
g_b_S = 1e3
C_D_F = 1e-18
Cgs_f_F = 0.0
[level.fvf1]
gm_f_S = 1e3
gmb_f_S = 0.0
gds_f_S = 0.0
gm_s_S = 1e3
gds_s_S = 0.0
g_b_S = 1e3
C_D_F = 1e-18
Cgs_f_F = 0.0
[level.output]
gmn_S = 5e-3
gmp_S = 5e-3
gds_S = 1e-3
Cgn_F = 1e-18
Cgp_F = 1e-18
Cgd_n_F = 0.0
Cgd_p_F = 0.0
Cout_F = 0.0
[level.gma]
C_fb1_F = 1e-18
C_fb2_F = 1e-18
[level.vmid]
g_VMID_S = 1e3
C_VMID_F = 1e-12
[level.network]
Cc_F = 0.0
CXN_F = 0.0
CXP_F = 0.0
Rm_ohm = 1.0
Cm_F = 0.0
C_rm_F = 1e-18
Ca1_F = 0.0
CB1_F = 0.0
RB1_ohm = 1e3
Ca2_F = 0.0
CB2_F = 0.0
RB2_ohm = 166.7
