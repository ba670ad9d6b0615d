* pelad_input: complementary input pairs, steered tails, folded-cascode summing
.subckt pelad_input VDD VSS INP INN NB NC PB PC XGN XGP CCS FTM FTO FBO
* nMOS pair
XMN1 FTO INP TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; 60 uA a side, gm/Id about 5 for slew; INP side folds into the output branch
XMN2 FTM INN TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; INN side folds into the mirror branch
XMNT TN NB VSS VSS sg13_hv_nmos w=24u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units

* pMOS pair
XMP1 FBO INP TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1 ; about 4x the nMOS width for equal gm
XMP2 CCS INN TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1 ; INN side folds into the mirror branch (CCS)
XMPT TP PB VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units

* high steering: the pMOS tail into the nMOS pair above about 2.1 V
XMSP SDH VRH TP VDD sg13_hv_pmos w=40u l=1u ng=4 m=1 ; steering switch, wide for a sharp handover
XMSH1 SDH SDH VSS VSS sg13_hv_nmos w=8u l=1u ng=2 m=1 ; mirror input
XMSH2 TN SDH VSS VSS sg13_hv_nmos w=24u l=1u ng=6 m=1 ; 1:3: four times the current gives twice the gm

* low steering: the nMOS tail into the pMOS pair below about 1.2 V
XMSN SDL VRL TN VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 ; steering switch
XMSL1 SDL SDL VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 ; mirror input
XMSL2 TP SDL VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 ; 1:3 into the pMOS tail

* steering references, 10 uA each
XMRH1 VRH VRH VDD VDD sg13_hv_pmos w=3u l=2u ng=1 m=1 ; high overdrive sets VDD - VRH near 1.3 V
XMRH2 VRH NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMRL1 VRL VRL VSS VSS sg13_hv_nmos w=0.8u l=2u ng=1 m=1 ; VRL near 1.2 V
XMRL2 VRL PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1

* top folding sources and cascodes
XMP3 FTM PB VDD VDD sg13_hv_pmos w=536u l=1u ng=67 m=1 ; 670 uA: the steered nMOS pair (up to 240 uA a side) and gma2 (350 uA a side) leave the cascode about 100 uA
XMP4 FTO PB VDD VDD sg13_hv_pmos w=536u l=1u ng=67 m=1 ; as XMP3
XMP5 MIR PC FTM VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; cascode, mirror side
XMP6 XGN PC FTO VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; cascode, output side: R1 at XGN

* bottom low-voltage cascode mirror, its gate at the mirror-side drain
XMN3 CCS MIR VSS VSS sg13_hv_nmos w=128u l=1u ng=16 m=1 ; mirror input, about 600 uA
XMN4 FBO MIR VSS VSS sg13_hv_nmos w=128u l=1u ng=16 m=1 ; mirror output
XMN5 MIR NC CCS VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, mirror side; Cc enters at its source CCS
XMN6 XGP NC FBO VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, output side: R1 at XGP
.ends pelad_input
