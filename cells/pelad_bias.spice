* pelad_bias: B5, bias lines, VMID and level shifters
.subckt pelad_bias VDD VSS VDDL IBIAS NB NC PB PC ABN ABP VMID XNQ XPQ EN EN_N HOLD HOLD_N EN_H ENB_H HOLD_H HOLDB_H
* IBIAS input, opened in off
XMSW IBIAS EN_H NB VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1 ; series switch, a few mV at 10 uA
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; unit NMOS diode: NB
* PB from an NB unit; NC is made from PB, so PB is not cascoded (no start-up loop)
XMPB PB PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; unit PMOS diode: PB
XMP1 PB NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit, 10 uA
* NC diode
XMNC NC NC VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1 ; NC diode: cascode sources 0.5 V above VSS
XMNCS NC PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; PB unit, 10 uA
* PC diode
XMPC PC PC VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1 ; PC diode
XMPCS PC NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit, 10 uA
* ABN replica stack: VDD - |Vgs(out P)| - |Vgs(FVF1 follower)| + Vgs(floating N)
XMR1 Z1 Z1 VDD VDD sg13_hv_pmos w=6u l=0.5u ng=1 m=1 ; replica of the output PMOS at 1/100 width
XMR2 XPQ XPQ Z1 Z1 sg13_hv_pmos w=1.6u l=0.5u ng=1 m=1 ; replica of FVF1's follower at 1/30 width; XPQ is XGP's quiescent level
XMR3 ABN ABN XPQ VSS sg13_hv_nmos w=4.44u l=0.5u ng=1 m=1 ; replica of the floating NMOS at 1/9 width
XMR3S ABN PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; PB unit feeds the floating-N replica
XMZ2 XPQ NB VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1 ; two NB units: 10 uA from each branch
* ABP replica stack: Vgs(out N) + Vgs(FVF2 follower) - |Vgs(floating P)|
XMR4 Y1 Y1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; replica of the output NMOS at 1/100 width
XMR5 XNQ XNQ Y1 VSS sg13_hv_nmos w=0.47u l=0.5u ng=1 m=1 ; replica of FVF2's follower at 1/30 width; XNQ is XGN's quiescent level
XMR6 ABP ABP XNQ XNQ sg13_hv_pmos w=13.3u l=0.5u ng=1 m=1 ; replica of the floating PMOS at 1/9 width
XMR6S ABP NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit sinks the floating-P replica
XMY2 XNQ PB VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 ; two PB units
* power-down: every bias line at its rail
XMDNB NB ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; NB to VSS
XMDNC NC ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; NC to VSS
XMDAN ABN ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; ABN to VSS: floating N off
XMDPB PB EN_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; PB to VDD
XMDPC PC EN_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; PC to VDD
XMDAP ABP ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; ABP to VSS, not VDD: at VDD the drain of the
* ABP replica XMR6 forward-biases into its own well at XNQ and 70 uA runs down the stack (notes)
* VMID reference: two equal PMOS diodes, each in its own well, halve VDD
XVRS VS ENB_H VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; opens the divider in off
XVR1 VH VH VS VS sg13_hv_pmos w=4u l=2u ng=2 m=1 ; about 40 uA: XCVRP charges through it at enable
XVR2 VSS VSS VH VH sg13_hv_pmos w=4u l=2u ng=2 m=1 ; equal to XVR1, so VH = VDD/2
* VMID follower gate: VH less the Vgs of a replica of XVF1
XVRP VRP VRP VH VH sg13_hv_pmos w=5u l=0.45u ng=1 m=1 ; two thirds of an XVF1 finger at 10 uA: XVF1's density, own well as XVF1's
XVRN VRP NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; 10 uA out of the replica
XVRC VH PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; returns the 10 uA into VH
XCVRP VRP VSS cap_cmim w=25.8u l=25.8u m=1 ; 1 pF: holds XVF1's gate while VMID moves, which would otherwise cut its gm above a few MHz
* VMID flipped-voltage follower: XVF1 senses, XVN sinks
XVF1 Y VRP VMID VMID sg13_hv_pmos w=60u l=0.45u ng=8 m=1 ; 120 uA, gm about 1.1 mS, also VMID's damping conductance
XVFB Y NB VSS VSS sg13_hv_nmos w=24u l=1u ng=12 m=1 ; 120 uA, 12 NB units
XVN VMID Y VSS VSS sg13_hv_nmos w=30u l=0.45u ng=10 m=1 ; shunt, 150 uA at balance, sinks 0.5 mA on demand; NMOS for its gm over gate capacitance
* VMID class-AB source: XVP carries eleven times 40 uA less a tenth of XVN
XVS H Y VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1 ; a tenth of XVN
XVH H H VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; diode of the sense mirror
XVHM G H VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; returns the sensed current into G
XVI G NB VSS VSS sg13_hv_nmos w=8u l=1u ng=4 m=1 ; 40 uA, 4 NB units
XVG G G VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; diode at G, 25 uA at balance
XVP VMID G VDD VDD sg13_hv_pmos w=44u l=0.45u ng=11 m=1 ; eleven XVG: 270 uA at balance, 0.44 mA with XVN off, 0.32 mA of it into the load
* VMID power-down: every node at a rail
XVD1 VS ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; divider top to VSS
XVD2 VH ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; VH to VSS
XVD3 VRP ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; VRP starts from VSS, so that the replica charges XCVRP quickly at enable
XVD4 H EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; sense mirror off
XVD5 G EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; XVP off
XVD6 Y ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; XVN off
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
