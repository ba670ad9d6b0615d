* pelad_fvf: B2, the two flipped-voltage-follower buffers and the floating class-AB pair.
* Hand-written source of the leaf cell; cells/pelad_fvf.sch and .sym are generated from it by
* tools/spice2sch.py. Sizes: the architecture, Blocks (B2) and Class-AB levels; review R2.
* FVF2 (NMOS input) shifts XGN down onto GN, FVF1 (PMOS input) shifts XGP up onto GP; both hold
* their outputs at low impedance. The floating pair MFN/MFP joins XGN to XGP; with the replica
* stacks of pelad_bias on ABN/ABP it closes the translinear loops that set the output Iq.
* Park: GN to VSS and GP to VDD when disabled (EN_H low) or held (HOLD_H high). EN_H and HOLDB_H
* are ports beside the architecture's ENB_H and HOLD_H because the PMOS park switches need them.
.subckt pelad_fvf VDD VSS XGN XGP GN GP NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H
* --- floating class-AB pair, about 130 uA each at mid-rail; wide and short (gm/Id about 12) so that
*     its conductance, about 2 mS, settles the difference mode of XGN and XGP quickly
XMFN XGN ABN XGP VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; replica R3 in pelad_bias is this at 1/9 width
XMFP XGP ABP XGN XGN sg13_hv_pmos w=120u l=0.5u ng=12 m=1 ; own well at its source; replica R6 at 1/9 width
* --- FVF2: NMOS follower M21 at 300 uA (its gm against the output gate sets the follower's speed),
*     shunt M22, and CD2 making the shunt loop's internal node dominant
XM21 D2 XGN GN VSS sg13_hv_nmos w=24u l=0.5u ng=4 m=1 ; follower, 300 uA, gm about 2.3 mS
XM22 GN D2 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 ; shunt: Vgs 1.45 V at 300 uA keeps M21 saturated above GN
XMB2 D2 PB VDD VDD sg13_hv_pmos w=240u l=1u ng=30 m=1 ; 300 uA, 30 bias units
XCD2 D2 VSS cap_cmim w=18u l=18u m=1 ; 0.5 pF: shunt-loop crossover below the follower's output pole
* --- FVF1: PMOS follower M11 at 300 uA, shunt M12, CD1 as CD2
XM11 D1 XGP GP GP sg13_hv_pmos w=80u l=0.5u ng=4 m=1 ; follower, 300 uA, gm about 1.6 mS, own well at its source
XM12 GP D1 VDD VDD sg13_hv_pmos w=30u l=1u ng=2 m=1 ; shunt: |Vgs| 1.48 V at 300 uA keeps M11 saturated below GP
XMB1 D1 NB VSS VSS sg13_hv_nmos w=60u l=1u ng=3 m=1 ; 300 uA, 30 bias units
XCD1 D1 VDD cap_cmim w=18u l=18u m=1 ; 0.5 pF, as CD2
* --- park switches: GN to VSS, GP to VDD when disabled or held
XMKN1 GN ENB_H VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 m=1 ; park when disabled; takes FVF2's 300 uA
XMKN2 GN HOLD_H VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 m=1 ; park during the hold
XMKP1 GP EN_H VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1 ; park when disabled
XMKP2 GP HOLDB_H VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1 ; park during the hold
.ends pelad_fvf
