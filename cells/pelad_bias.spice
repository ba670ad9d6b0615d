* pelad_bias: B5, bias lines, VMID and level shifters
.subckt pelad_bias VDD VSS VDDL IBIAS NB NC PB PC NS PS ABN ABP VMID EN EN_N HOLD HOLD_N EN_H ENB_H HOLD_H HOLDB_H XGN XGP
* IBIAS input, opened in off
XMSW IBIAS EN_H NB VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1 ; series switch, a few mV at 10 uA
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; unit NMOS diode: NB
* PB from an NB unit; NC is made from PB, so PB is not cascoded (no start-up loop)
XMPB PB PB VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 ; four PMOS units: PB
XMP1 PB NB VSS VSS sg13_hv_nmos w=8u l=1u ng=4 m=1 ; four NB units, 40 uA
* NC diode
XMNC NC NC VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1 ; NC diode: cascode sources 0.5 V above VSS
XMNCS NC PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; PB unit, 10 uA
* PC diode
XMPC PC PC VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1 ; PC diode
XMPCS PC NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit, 10 uA
* gma tail servo: a constant-gm loop of gma2's device against an rsil
XSA SA SG VSS VSS sg13_hv_nmos w=50u l=0.6u ng=5 m=1 ; five fingers of the gma2 pair at its current density, 30 uA
XSB SB SG SR VSS sg13_hv_nmos w=200u l=0.6u ng=20 m=1 ; four times XSA
XRS SR VSS VSS rsil w=1u l=260u m=1 b=0 ; RS: gm(XSA) RS is fixed, so gma2 follows 1/RB2
XSAC SG NC SA VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1 ; cascode: XSA's drain at XSB's level
XSBC PS NC SB VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1 ; cascode: XSB's drain stays put as VDD moves
XSP1 S1 PS VDD VDD sg13_hv_pmos w=24u l=1u ng=3 m=1 ; three PB-sized units, 10 uA each
XSC1 PS PC S1 VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1 ; cascode: XSP1 at a folding source's Vds
XSP2 S2 PS VDD VDD sg13_hv_pmos w=24u l=1u ng=3 m=1 ; feeds XSA
XSC2 SG PC S2 VDD sg13_hv_pmos w=12u l=0.5u ng=1 m=1 ; cascode, as XSC1
XSP3 S3 PS VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; one unit into the NS branch
XSC3 NQ PC S3 VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; cascode, at XSC1's current density
XSNP NQ VMID NT VSS sg13_hv_nmos w=20u l=0.6u ng=2 m=1 ; two gma2 pair fingers on VMID: NT sits at the pair's source level
XSNS NT NS VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NS unit at the gma2 tail's Vds, an NB unit's size
XSNF VDD NQ NS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; follower closes the NS loop with headroom over NT
XSNB NS NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit biases the follower
* servo start-up: STG stays high until XSA conducts
XSU1 PS STG VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 ; draws PS down at start
XSU2 STG PB VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1 ; about 0.2 uA from PB, so nothing without IBIAS
XSU3 STG SG VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1 ; turns XSU1 off once SG is up
XSU4 STG ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; start-up off
* servo power-down
XSDP PS EN_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; PS to VDD
XSDG SG ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; SG to VSS
XSDN NS ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; NS to VSS
XSDQ NQ ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; follower off
* ABN replica stack: VDD - |Vgs(out P)| - |Vgs(FVF1 follower)| + Vgs(floating N)
XMR1 Z1 Z1 VDD VDD sg13_hv_pmos w=8.25u l=0.5u ng=1 m=1 ; replica of the output PMOS, 20 uA
XMR2 Z2 Z2 Z1 Z1 sg13_hv_pmos w=3.56u l=0.5u ng=1 m=1 ; replica of FVF1's follower at its current density
XMR3 ABN ABN Z2 VSS sg13_hv_nmos w=8.9u l=0.5u ng=1 m=1 ; replica of the floating NMOS at 1/9 width
XMR3S ABN PB VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 ; two PB units feed the floating-N replica
XMZ2 Z2 NB VSS VSS sg13_hv_nmos w=8u l=1u ng=4 m=1 ; four NB units: 20 uA from each branch
* ABP replica stack: Vgs(out N) + Vgs(FVF2 follower) - |Vgs(floating P)|
XMR4 Y1 Y1 VSS VSS sg13_hv_nmos w=22u l=0.5u ng=2 m=1 ; replica of the output NMOS, 110 uA
XMR5 Y2 Y2 Y1 VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1 ; one 6 um finger of FVF2's follower at its current density: narrower ones sit 40 to 65 mV low
XMR6 ABP ABP Y2 Y2 sg13_hv_pmos w=53.3u l=0.5u ng=1 m=1 ; replica of the floating PMOS at 2/9 width
XMR6S ABP NB VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1 ; two NB units sink the floating-P replica
XMY2 Y2 PB VDD VDD sg13_hv_pmos w=104u l=1u ng=13 m=1 ; 13 PB units: 110 uA down the stack, 20 uA to XMR6
* power-down: every bias line at its rail
XMDNB NB ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; NB to VSS
XMDNC NC ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; NC to VSS
XMDAN ABN ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; ABN to VSS: floating N off
XMDPB PB EN_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; PB to VDD
XMDPC PC EN_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; PC to VDD
XMDAP ABP ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; ABP to VSS, not VDD: at VDD the drain of the
* ABP replica XMR6 forward-biases into its own well at Y2 and 70 uA runs down the stack (notes)
* hold clamps: XGN on Y2 and XGP on Z2 while the output pair is parked
* Stage 1 stays up in the hold with its inputs apart, so each node needs 0.2 to 0.25 mA to stay
* within 0.15 V of its level. Each clamp runs at 0.4 mA in the hold only. The clamps take their
* levels and tail bias from their own copies, because the switching at the release would otherwise
* kick Y2, Z2, NB and PB, and with them ABN, ABP and every tail, for some 100 ns.
* Outside the hold every node of the clamps is held at a rail, and each pair's common source is put
* where the pair device on the summing node is off: a floating common source stalled the DC sweeps.
* XGN clamp: own copy of Y2
XKY1 Y4 Y4 VSS VSS sg13_hv_nmos w=22u l=0.5u ng=2 m=1 ; as XMR4, 110 uA
XKY2 Y3 Y3 Y4 VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1 ; as XMR5: Y3 copies Y2
XKYS Y3S PB VDD VDD sg13_hv_pmos w=88u l=1u ng=11 m=1 ; 11 PB units
XKYW Y3 HOLDB_H Y3S VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=1 ; switch in the drain
* XGN clamp: tail bias
XKNS KNS PB VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 ; four PB units, 40 uA
XKNW KNB HOLDB_H KNS VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; switch in the drain
XKNB KNB KNB VSS VSS sg13_hv_nmos w=8u l=1u ng=4 m=1 ; diode of four NB units
* XGN clamp: NMOS pair as a unity follower of Y3
XKA KM Y3 KT VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; 200 uA a side
XKB XGN XGN KT VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; sinks from XGN
XKM1 KM KM VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1 ; mirror input
XKM2 XGN KM VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1 ; sources into XGN
XKT KT KNB VSS VSS sg13_hv_nmos w=80u l=1u ng=40 m=1 ; ten times XKNB, 400 uA
* XGN clamp: off outside the hold
XKYO Y3 HOLDB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; copy to VSS
XKBO KNB HOLDB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; tail off
XKMO KM HOLD_H VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; mirror off
XKTO KT HOLD_H VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; common source to VDD, so XKB stays off
* XGP clamp: own copy of Z2
XKZ1 Z4 Z4 VDD VDD sg13_hv_pmos w=8.25u l=0.5u ng=1 m=1 ; as XMR1, 20 uA
XKZ2 Z3 Z3 Z4 Z4 sg13_hv_pmos w=3.56u l=0.5u ng=1 m=1 ; as XMR2: Z3 copies Z2
XKZS Z3S NB VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1 ; two NB units
XKZW Z3 HOLD_H Z3S VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1 ; switch in the drain
* XGP clamp: tail bias
XKPS KPS NB VSS VSS sg13_hv_nmos w=8u l=1u ng=4 m=1 ; four NB units, 40 uA
XKPW KPB HOLD_H KPS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; switch in the drain
XKPB KPB KPB VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 ; diode of four PB units
* XGP clamp: PMOS pair as a unity follower of Z3
XKC KN Z3 KS VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; 200 uA a side
XKD XGP XGP KS VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; sources into XGP
XKN1 KN KN VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 m=1 ; mirror input
XKN2 XGP KN VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 m=1 ; sinks from XGP
XKS KS KPB VDD VDD sg13_hv_pmos w=320u l=1u ng=40 m=1 ; ten times XKPB, 400 uA
* XGP clamp: off outside the hold
XKZO Z3 HOLD_H VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; copy to VDD
XKPO KPB HOLD_H VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ; tail off
XKNO KN HOLDB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; mirror off
XKSO KS HOLDB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; common source to VSS, so XKD stays off
* VMID reference: two equal PMOS diodes, each in its own well, halve VDD
XVRS VS ENB_H VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; opens the divider in off
XVR1 VH VH VS VS sg13_hv_pmos w=4u l=2u ng=2 m=1 ; about 40 uA: XCVRP charges through it at enable
XVR2 VSS VSS VH VH sg13_hv_pmos w=4u l=2u ng=2 m=1 ; equal to XVR1, so VH = VDD/2
* VMID diamond follower: no loop of its own, so the Ca load through RB has nothing to ring with
XVA VSS VH VA VA sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; input follower, 20 uA: narrow, so its |Vgs| makes up XVON's body effect
XVAS VA PB VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 ; two PB units
XVB VDD VH VB VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1 ; input follower, 20 uA: wide, so VMID sits within 50 mV of VDD/2
XVBS VB NB VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1 ; two NB units
XVON VDD VA VMID VSS sg13_hv_nmos w=200u l=0.45u ng=50 m=1 ; about 0.66 mA at typical, wide for gm/Id
XVOP VSS VB VMID VMID sg13_hv_pmos w=320u l=0.45u ng=40 m=1 ; own well, carries XVON's current
XCVA VA VSS cap_cmim w=18.3u l=18.3u m=1 ; 0.5 pF: holds XVON's gate, which XVA alone lets follow VMID near 100 MHz
XCVB VB VSS cap_cmim w=18.3u l=18.3u m=1 ; 0.5 pF: the same for XVOP
XCVM VMID VSS cap_cmim w=81.6u l=81.6u m=4 ; 40 pF: carries VMID above a few MHz, where the pair alone gives 55 to 85 Ohm
* VMID power-down: every node at a rail
XVD1 VS ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; divider top to VSS
XVD2 VH ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; VH to VSS
XVDA VA ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; XVON off
XVDB VB EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; XVOP off
XVD7 VMID ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; VMID to VSS, with FB1 and FB2 through RB
* The sequencer gives both polarities, so the level shifters need no 1.2 V supply and VDDL is
* connected to nothing inside; it is a port for the pin list only.
* level shifter EN to EN_H, driven at 1.08 V
XLE1 LEN LENB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLE2 LENB LEN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLE3 LENB EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLE4 LEN EN_N VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLE5 EN_H LENB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter: EN_H drives many gates
XLE6 EN_H LENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
XLE7 ENB_H LEN VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter
XLE8 ENB_H LEN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
* level shifter HOLD to HOLD_H
XLH1 LHD LHDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLH2 LHDB LHD VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLH3 LHDB HOLD VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLH4 LHD HOLD_N VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLH5 HOLD_H LHDB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter
XLH6 HOLD_H LHDB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
XLH7 HOLDB_H LHD VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter
XLH8 HOLDB_H LHD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
.ends pelad_bias
