* pelad_fvf: FVF buffers and floating class-AB pair
.subckt pelad_fvf VDD VSS XGN XGP GN GP NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H
* floating class-AB pair
XMFN XGN ABN XGP VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; 130 uA, wide and short: about 2 mS settles XGN - XGP
XMFP XGP ABP XGN XGN sg13_hv_pmos w=120u l=0.5u ng=12 m=1 ; own well at its source; replica R6 at 1/9 width

* FVF2, XGN down onto GN
XM21 D2 XGN GN VSS sg13_hv_nmos w=24u l=0.5u ng=4 m=1 ; follower, 300 uA, gm about 2.3 mS
XM22 GN D2 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 ; shunt: Vgs 1.45 V at 300 uA keeps M21 saturated above GN
XMB2 D2 PB VDD VDD sg13_hv_pmos w=240u l=1u ng=30 m=1 ; 300 uA, 30 bias units
XCD2 D2 VSS cap_cmim w=18u l=18u m=1 ; 0.5 pF: shunt-loop crossover below the follower's output pole

* FVF1, XGP up onto GP
XM11 D1 XGP GP GP sg13_hv_pmos w=80u l=0.5u ng=4 m=1 ; follower, 300 uA, gm about 1.6 mS, own well at its source
XM12 GP D1 VDD VDD sg13_hv_pmos w=30u l=1u ng=2 m=1 ; shunt: |Vgs| 1.48 V at 300 uA keeps M11 saturated below GP
XMB1 D1 NB VSS VSS sg13_hv_nmos w=60u l=1u ng=3 m=1 ; 300 uA, 30 bias units
XCD1 D1 VDD cap_cmim w=18u l=18u m=1 ; 0.5 pF, as CD2

* park the output pair when disabled or held
XMKN1 GN ENB_H VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 m=1 ; takes FVF2's 300 uA
XMKN2 GN HOLD_H VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XMKP1 GP EN_H VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
XMKP2 GP HOLDB_H VDD VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1
.ends pelad_fvf
