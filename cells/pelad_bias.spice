* pelad_bias: B5, bias distribution from the 10 uA IBIAS, class-AB replica stacks, power-down
* devices and level shifters from the 1.2 V logic.
* Hand-written source of the leaf cell; cells/pelad_bias.sch and .sym are generated from it by
* tools/spice2sch.py. Sizes: the architecture, Blocks (B5); review R2 (replicas) and R6 (IBIAS
* opens in off). Bias lines: NB and PB are the gates of the unit mirror devices (NMOS 2u/1u,
* PMOS 8u/1u at 10 uA); NC and PC are cascode gates about 0.5 V above the mirrors' Vgs.
* The level shifters need no 1.2 V supply because the sequencer gives both polarities; VDDL is
* a port of the macro's bias block only for the pin list, and nothing inside connects to it.
.subckt pelad_bias VDD VSS VDDL IBIAS NB NC PB PC ABN ABP EN EN_N HOLD HOLD_N EN_H ENB_H HOLD_H HOLDB_H
* --- IBIAS input: series switch opens the path in off (R6), then the NB diode
XMSW IBIAS EN_H NB VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1 ; series switch, a few mV at 10 uA
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; unit NMOS diode: NB
* --- PB: 10 uA from an NB unit; not cascoded at NC, since NC is made from PB (no start-up loop)
XMPB PB PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; unit PMOS diode: PB
XMP1 PB NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit, 10 uA
* --- NC: 10 uA from a PB unit into a long, narrow NMOS diode (Vgs 1.44 V)
XMNC NC NC VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1 ; NC diode: cascode sources 0.5 V above VSS
XMNCS NC PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; PB unit, 10 uA
* --- PC: 10 uA from an NB unit out of a long, narrow PMOS diode (|Vgs| 1.49 V)
XMPC PC PC VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1 ; PC diode
XMPCS PC NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit, 10 uA
* --- ABN replica stack: ABN = VDD - |Vgs(out P)| - |Vgs(FVF1 follower)| + Vgs(floating N)
XMR1 Z1 Z1 VDD VDD sg13_hv_pmos w=6u l=0.5u ng=1 m=1 ; replica of the output PMOS at 1/100 width
XMR2 Z2 Z2 Z1 Z1 sg13_hv_pmos w=2.67u l=0.5u ng=1 m=1 ; replica of FVF1's follower at 1/30 width
XMR3 ABN ABN Z2 VSS sg13_hv_nmos w=4.44u l=0.5u ng=1 m=1 ; replica of the floating NMOS at 1/9 width
XMR3S ABN PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; PB unit feeds the floating-N replica
XMZ2 Z2 NB VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1 ; two NB units: 10 uA from each branch
* --- ABP replica stack: ABP = Vgs(out N) + Vgs(FVF2 follower) - |Vgs(floating P)|
XMR4 Y1 Y1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; replica of the output NMOS at 1/100 width
XMR5 Y2 Y2 Y1 VSS sg13_hv_nmos w=0.8u l=0.5u ng=1 m=1 ; replica of FVF2's follower at 1/30 width
XMR6 ABP ABP Y2 Y2 sg13_hv_pmos w=13.3u l=0.5u ng=1 m=1 ; replica of the floating PMOS at 1/9 width
XMR6S ABP NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; NB unit sinks the floating-P replica
XMY2 Y2 PB VDD VDD sg13_hv_pmos w=16u l=1u ng=2 m=1 ; two PB units
* --- power-down: every bias line at its rail when EN_H is low
XMDNB NB ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; NB to VSS
XMDNC NC ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; NC to VSS
XMDAN ABN ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; ABN to VSS: floating N off
XMDPB PB EN_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; PB to VDD
XMDPC PC EN_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; PC to VDD
XMDAP ABP ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; ABP to VSS, not VDD: at VDD the drain of the
* ABP replica XMR6 forward-biases into its own well at Y2 and 70 uA runs down the stack (notes)
* --- level shifter EN/EN_N -> EN_H/ENB_H: cross-coupled PMOS, wide NMOS pull-downs driven at 1.08 V
XLE1 LEN LENB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLE2 LENB LEN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLE3 LENB EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLE4 LEN EN_N VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLE5 EN_H LENB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter: EN_H drives many gates
XLE6 EN_H LENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
XLE7 ENB_H LEN VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter
XLE8 ENB_H LEN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
* --- level shifter HOLD/HOLD_N -> HOLD_H/HOLDB_H, the same
XLH1 LHD LHDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLH2 LHDB LHD VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 ; weak latch PMOS
XLH3 LHDB HOLD VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLH4 LHD HOLD_N VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 ; pull-down, 1.2 V gate
XLH5 HOLD_H LHDB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter
XLH6 HOLD_H LHDB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
XLH7 HOLDB_H LHD VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 m=1 ; output inverter
XLH8 HOLDB_H LHD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; output inverter
.ends pelad_bias
