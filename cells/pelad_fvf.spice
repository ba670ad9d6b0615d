* pelad_fvf: FVF buffers and floating class-AB pair
.subckt pelad_fvf VDD VSS XGN XGP GN GP NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H
* floating class-AB pair
XMFN XGN ABN XGP VSS sg13_hv_nmos w=80u l=0.5u ng=8 m=1 ; wide and short: low Vdsat with about 0.2 V across the pair at fast, 3.6 V
XMFP XGP ABP XGN XGN sg13_hv_pmos w=240u l=0.5u ng=24 m=1 ; own well at its source, 3x XMFN for the PMOS mobility

* FVF2, XGN down onto GN
XM21 D2 XGN GN VSS sg13_hv_nmos w=24u l=0.5u ng=4 m=1 ; follower, 450 uA, gm about 2.4 mS: its Vgs lifts XGN for the floating pair
XM22 GN D2 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 ; shunt: Vgs 1.7 V at 450 uA keeps M21 saturated above GN
XMB2 D2 PB VDD VDD sg13_hv_pmos w=360u l=1u ng=45 m=1 ; 450 uA, 45 bias units
XCD2 D2 VSS cap_cmim w=18u l=18u m=1 ; 0.5 pF: shunt-loop crossover below the follower's output pole

* FVF1, XGP up onto GP
XM11 D1 XGP GP GP sg13_hv_pmos w=80u l=0.5u ng=4 m=1 ; follower, 450 uA, gm about 1.9 mS, own well at its source
XM12 GP D1 VDD VDD sg13_hv_pmos w=30u l=1u ng=2 m=1 ; shunt: |Vgs| 1.6 V at 450 uA keeps M11 saturated below GP
XMB1 D1 NB VSS VSS sg13_hv_nmos w=90u l=1u ng=5 m=1 ; 450 uA, 45 bias units
XCD1 D1 VDD cap_cmim w=18u l=18u m=1 ; 0.5 pF, as CD2

* park the output pair when disabled or held
XMKN1 GN ENB_H VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 m=1 ; takes FVF2's 450 uA
XMKN2 GN HOLD_H VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XMKP1 GP EN_H VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XMKP2 GP HOLDB_H VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
.ends pelad_fvf
