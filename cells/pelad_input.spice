* pelad_input
.subckt pelad_input VDD VSS INP INN NB NC PB PC XGN XGP CCS FTM FTO FBO HOLD_H HOLDB_H
* nMOS pair
XMN1 FTO INP TN VSS sg13_hv_nmos w=168u l=6u ng=12 m=1 ; 1000 um2 for sigma(Vos) 0.31 mV a pair, gm/Id 8
XMN2 FTM INN TN VSS sg13_hv_nmos w=168u l=6u ng=12 m=1 ; INN side folds into the mirror branch
XMNT TN NBT VSS VSS sg13_hv_nmos w=24u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units

* pMOS pair
XMP1 FBO INP TP TP sg13_hv_pmos w=240u l=2.5u ng=16 m=1 ; 600 um2 for sigma(Vos) 0.26 mV a pair; own well, no body effect
XMP2 CCS INN TP TP sg13_hv_pmos w=240u l=2.5u ng=16 m=1 ; INN side folds into the mirror branch
XMPT TP PBT VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units

* high steering: pMOS tail into the nMOS tail
XMSH SDH VRH TP TP sg13_hv_pmos w=480u l=1u ng=12 m=1 ; wide, weak inversion at 10 uA a finger: a sharp window
XMSH1 SDH SDH VSS VSS sg13_hv_nmos w=24u l=1u ng=12 m=1 ; mirror input
XMSH2 TN SDH VSS VSS sg13_hv_nmos w=48u l=1u ng=24 m=1 ; 1:2 into the nMOS tail

* low steering: nMOS tail into the pMOS tail
XMSL SDL VRL TN VSS sg13_hv_nmos w=396u l=1u ng=12 m=1 ; wide, weak inversion at 10 uA a finger: a sharp window
XMSL1 SDL SDL VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 ; mirror input
XMSL2 TP SDL VDD VDD sg13_hv_pmos w=192u l=1u ng=24 m=1 ; 1:2 into the pMOS tail

* VRH: VDD less a switch finger's Vgs and a tail margin
XMRHX SRH VRH VDD VDD sg13_hv_pmos w=8u l=1.5u ng=1 m=1 ; triode, drops about the tail's Vdsat
XMRHS VRH VRH SRH SRH sg13_hv_pmos w=40u l=1u ng=1 m=1 ; replica of one switch finger
XMRHB VRH NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; 10 uA, one bias unit

* VRL: a switch finger's Vgs and a tail margin above VSS
XMRLB VRL PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; 10 uA, one bias unit
XMRLS VRL VRL SRL VSS sg13_hv_nmos w=33u l=1u ng=1 m=1 ; replica of one switch finger
XMRLX SRL VRL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1 ; triode, drops about the tail's Vdsat

* top folding sources
XMPF PF PF VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 ; local reference for the sources, one finger of theirs
XMPFB PF NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; 10 uA, one bias unit
XMPCD PCL PCL VDD VDD sg13_hv_pmos w=2u l=3u ng=1 m=1 ; cascode gate, lower than PC for the sources' Vds
XMPCB PCL NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; 10 uA, one bias unit
XMP3 FTM PF VDD VDD sg13_hv_pmos w=256u l=1u ng=32 m=1 ; 630 uA; 1 um long for less drain junction at FTM
XMP4 FTO PF VDD VDD sg13_hv_pmos w=256u l=1u ng=32 m=1 ; 630 uA
XMP5 MIR PCL FTM VDD sg13_hv_pmos w=96u l=0.5u ng=8 m=1 ; cascode, mirror side; short, so that FTM's pole stays far above the PMP loop
XMP6 XGN PCL FTO VDD sg13_hv_pmos w=96u l=0.5u ng=8 m=1 ; cascode, output side, short as XMP5

* bottom mirror
XMNCD NCL NCL VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1 m=1 ; cascode gate, higher than NC for the mirror's Vds
XMNCB NCL PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; 10 uA, one bias unit
XMN3 CCS MIR VSS VSS sg13_hv_nmos w=72u l=0.75u ng=6 m=1 ; mirror input; short, so that MIR's pole stays far above the PMP loop
XMN4 FBO MIR VSS VSS sg13_hv_nmos w=72u l=0.75u ng=6 m=1 ; mirror output
XMN5 MIR NCL CCS VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, mirror side; short for CCS's pole
XMN6 XGP NCL FBO VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, output side, short as XMN5

* tails off during the hold, so that stage 1 drives nothing into the held summing nodes
XMHN1 NBT HOLDB_H NB VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ; passes NB when running
XMHN2 NBT HOLD_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMHP1 PBT HOLD_H PB VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 ; passes PB when running
XMHP2 PBT HOLDB_H VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends pelad_input
