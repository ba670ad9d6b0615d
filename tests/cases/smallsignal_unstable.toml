# Written by hand for tests/test_smallsignal.py: the planning values of model/params_plan.toml
# with the first compensation guess (before the sizing search), which the nodal model finds
# unstable at 2 pF: two right-half-plane open-loop poles near 630 MHz (review R4 saw the like).
# Kept as its own file so that later edits of the planning file do not move this test.
# Every value marked "guess" is a planning estimate to be replaced by a block bench figure.

[stage1]                      # B1: complementary pairs, steered tails, plain folded-cascode summing
gm1_S = 1.75e-3               # architecture: gm1 1.5 to 2 mS, held within +-15 % over 0.65-2.65 V
R1_ohm = 10e6                 # architecture: R1 >= 10 MOhm; the parallel value, each X node gets 2*R1
a_n = 0.5                     # share of gm1's current entering XGN; 0.5 at mid-rail (CLI sweeps 0, 0.5, 1)
g_f_S = 1e-3                  # floating class-AB pair joining XGN and XGP (brief: about 1 mS); guess
C_XGN_F = 100e-15             # guess: top cascode drain, floating pair, FVF2 input gate
C_XGP_F = 100e-15             # guess: bottom cascode drain, floating pair, FVF1 input gate

[fvf2]                        # B2: NMOS FVF, XGN -> GN
A_F = 0.95                    # architecture: FVF gain >= 0.95 (body effect of the input device)
rF_ohm = 250                  # architecture planning arithmetic: rF 250 Ohm (<= 300 Ohm)
fA_Hz = 1.5e9                 # architecture planning arithmetic: FVF pole 1.5 GHz, taken as the pole of
                              # the shunt loop's internal node (output impedance rises above it)
gms_S = 0.5e-3                # guess: input device gm+gmb, about 100 uA at 0.4 V overdrive (architecture,
                              # R2 headroom); sets the output impedance at high frequency, 1/gms
Cgs_F = 20e-15                # guess: input device gate-source, XGN to GN

[fvf1]                        # B2: PMOS FVF, XGP -> GP
A_F = 0.95                    # architecture: FVF gain >= 0.95
rF_ohm = 250                  # architecture planning arithmetic
fA_Hz = 1.5e9                 # architecture planning arithmetic (as fvf2)
gms_S = 0.5e-3                # guess (as fvf2)
Cgs_F = 20e-15                # guess: XGP to GP

[output]                      # B3: common-source class-AB pair
gmn_S = 10e-3                 # architecture: gm3 = gmn + gmp = 20 mS planning (>= 16 mS budget); half each
gmp_S = 10e-3                 # architecture: as gmn
Ro_ohm = 10e3                 # architecture planning arithmetic: Ro 10 kOhm
Cgn_F = 1.5e-12               # architecture planning arithmetic: gate 1.5 pF (NMOS output device)
Cgp_F = 1.5e-12               # architecture planning arithmetic: gate 1.5 pF (PMOS output device)
Cgd_n_F = 0.15e-12            # guess: Miller capacitance GN to OUT, about a tenth of Cgs
Cgd_p_F = 0.15e-12            # guess: GP to OUT
Cout_F = 0.3e-12              # guess: drain junctions of both output devices at OUT

[cc]                          # part 1: Cc as current buffer, GN -> CCS -> mirror -> XGP
Cc_F = 1.0e-12                # first guess before the sizing search
g_ccs_S = 0.5e-3              # brief: the folded cascode's gm, about 0.5 mS
C_ccs_F = 0.3e-12             # guess: folding node: current source drain (long device, R7), cascode source, pair drain
gm_mir_S = 1.0e-3             # guess: bottom mirror device, about 250 uA at large overdrive (R7)
C_mir_F = 0.3e-12             # guess: mirror input node (gates of both mirror devices); pole gm_mir/(2 pi C_mir)

[rmcm]                        # part 2: Rm-Cm in series, XGP -> GP
Rm_ohm = 300.0                # first guess before the sizing search; architecture: Rm <= 1 kOhm
Cm_F = 0.5e-12                # first guess before the sizing search
C_mid_F = 20e-15              # guess: cmim bottom plate and rsil parasitic at the Rm-Cm midpoint

[pmb]                         # part 3: Ca1 with gma1, OUT -> FB1 -> current into XGP
Ca1_F = 0.8e-12               # first guess before the sizing search
CB1_F = 1.0e-12               # first guess; architecture: CB1 a real (designed) capacitor
C_fb1_F = 30e-15              # guess: gma1 input gate and Ca1 bottom plate at FB1
gma1_S = 1.0e-3               # first guess; architecture: gma1 0.3 to 3 mS
g_fb1_over_gma1 = 1.0         # architecture rule (a): FB1's conductance to AC ground is near gma1
r_out1_ohm = 100e6            # architecture rule (c): gma output cascoded to at least 10 R1
C_out1_F = 20e-15             # guess: gma1 output drain at XGP
fp1_Hz = 2.0e9                # guess: gma1's internal (mirror) pole; 0 = none

[pmp]                         # part 4: Ca2 with gma2, OUT -> FB2 -> current into XGN
Ca2_F = 0.8e-12               # first guess before the sizing search
C_fb2_F = 30e-15              # guess: gma2 input gate and Ca2 bottom plate at FB2
gma2_S = 8.75e-3              # first guess; architecture: gma2 3 to 7 gm1
g_fb2_over_gma2 = 1.0         # architecture rule (a)
r_out2_ohm = 100e6            # architecture rule (c)
C_out2_F = 20e-15             # guess: gma2 output drain at XGN
fp2_Hz = 2.0e9                # guess: gma2's internal pole; 0 = none

[wire]                        # architecture: estimated wire loads until pelad_core is drawn; guesses
C_XGN_F = 20e-15
C_XGP_F = 20e-15
C_GN_F = 30e-15
C_GP_F = 30e-15
C_OUT_F = 50e-15

[sweep]
loads_F = [2e-12, 5e-12, 10e-12, 20e-12]   # specification: 2 to 20 pF
a_n_levels = [0.0, 0.5, 1.0]               # input 0.65, 1.65, 2.65 V (architecture rule d)
vin_levels_V = [0.65, 1.65, 2.65]          # labels for a_n_levels, same order
local_loads_F = [2e-12, 10e-12, 20e-12]    # review R4: local loop PM at 2, 10, 20 pF

[targets]                     # architecture, Speed and rule (b): planning targets
pm_min_deg = 60.0             # PM >= 60 deg from 2 to 20 pF
ugb_min_Hz = 100e6            # UGB >= 100 MHz at 10 pF
ugb_load_F = 10e-12
zeta_min = 0.4                # closed-loop damping of every pair below 1 GHz
zeta_fmax_Hz = 1e9

[search]                      # bounds of the sizing search (architecture rule b, network row)
Cc_F = [0.2e-12, 4e-12]
Rm_ohm = [10.0, 1000.0]
Cm_F = [0.1e-12, 4e-12]
Ca1_F = [0.1e-12, 2.9e-12]
Ca2_F = [0.1e-12, 2.9e-12]
Ca_sum_F = [1e-12, 3e-12]
CB1_F = [0.1e-12, 4e-12]
gma1_S = [0.3e-3, 3e-3]
gma2_over_gm1 = [3.0, 7.0]
n_global = 512                # scrambled Sobol points (fixed seed; a power of 2 keeps their balance)
n_local = 600                 # Nelder-Mead evaluations in all, shared by the starts
starts = 3                    # Nelder-Mead runs, from the best Sobol points
seed = 1
