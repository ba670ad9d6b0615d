* pelad_input: complementary input pairs, steered tails, folded-cascode summing
.subckt pelad_input VDD VSS INP INN NB NC PB PC PS XGN XGP CCS FTM FTO FBO
* nMOS pair
XMN1 FTO INP TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; 60 uA a side, gm/Id about 5 for slew; INP side folds into the output branch
XMN2 FTM INN TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; INN side folds into the mirror branch
XMNT TN NB VSS VSS sg13_hv_nmos w=24u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units

* pMOS pair
XMP1 FBO INP TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1 ; about 4x the nMOS width for equal gm
XMP2 CCS INN TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1 ; INN side folds into the mirror branch (CCS)
XMPT TP PB VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units

* high steering: the pMOS tail into the nMOS pair as TP nears VDD
XMSP SDH VRH TP VDD sg13_hv_pmos w=288u l=1u ng=24 m=1 ; 5 uA a finger at full steer, near weak inversion, so it turns from a few uA to the whole tail within about 0.2 V of TP
XMSH1 SDH SDH SRH VSS sg13_hv_nmos w=12u l=1u ng=3 m=1 ; mirror input
XRSH SRH VSS VSS rsil w=1u l=228.6u m=1 b=0 ; 1.6 kOhm under the input: the mirror expands from 1:1 early in the handover to about 1:2.4 at full steer, so gm1 no longer peaks where both pairs conduct
XMSH2 TN SDH VSS VSS sg13_hv_nmos w=12u l=1u ng=3 m=1 ; 1:1 at small currents, 270 uA at full steer at typical

* fold the steered current back into the top folding nodes
* Two thirds of the nMOS pair's added current comes from here, so the top cascodes keep 0.27 mA at full steer at typical and their poles stay put.
XMSF1 FD SDH VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 ; one XMSH2 finger, a third of its current
XMFD FD FD VDD VDD sg13_hv_pmos w=48u l=1u ng=6 m=1 ; 95 uA at full steer at typical
XMFA FTM FD VDD VDD sg13_hv_pmos w=48u l=1u ng=6 m=1 ; 1:1 of XMFD into each side
XMFB FTO FD VDD VDD sg13_hv_pmos w=48u l=1u ng=6 m=1 ; as XMFA

* low steering: the nMOS tail into the pMOS pair as TN nears VSS
XMSN SDL VRL TN VSS sg13_hv_nmos w=192u l=1u ng=24 m=1 ; 5 uA a finger at full steer, as XMSP
XMSL1 SDL SDL VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 ; mirror input
XMSL2 TP SDL VDD VDD sg13_hv_pmos w=120u l=1u ng=15 m=1 ; 4:15, above 1:3 because the pMOS pair at 4x its current gives only 1.8x its gm

* high reference: one XMSP finger over a self-cascode, 10 uA
XMRH1 VRH VRH RHS VDD sg13_hv_pmos w=12u l=1u ng=1 m=1 ; replica of one XMSP finger at twice its full-steer density
XMRH3 RHS VRH VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=1 ; in triode, VDD - RHS follows the replica's overdrive and holds VDD - TP near 0.13 to 0.17 V at full steer
XMRH2 VRH NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; one NB unit

* low reference: one XMSN finger over a self-cascode, 10 uA
XMRL1 VRL VRL RLS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 ; replica of one XMSN finger at twice its full-steer density
XMRL3 RLS VRL VSS VSS sg13_hv_nmos w=5.5u l=1u ng=1 m=1 ; in triode, RLS holds TN near 0.14 to 0.18 V at full steer
XMRL2 VRL PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; one PB unit

* top folding sources and cascodes
XMP3 FTM PB VDD VDD sg13_hv_pmos w=280u l=1u ng=35 m=1 ; 350 uA less the nMOS pair, which XMFA helps feed at full steer, leaves the cascode 0.27 to 0.38 mA at typical
XMP4 FTO PB VDD VDD sg13_hv_pmos w=280u l=1u ng=35 m=1 ; as XMP3
XMS3 FTM PS VDD VDD sg13_hv_pmos w=280u l=1u ng=35 m=1 ; gma2's side current from the servo, 35 PS units, so it moves with gma2's tail over the corners
XMS4 FTO PS VDD VDD sg13_hv_pmos w=280u l=1u ng=35 m=1 ; as XMS3
XMP5 MIR PC FTM VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; cascode, mirror side
XMP6 XGN PC FTO VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; cascode, output side: R1 at XGN

* bottom low-voltage cascode mirror, its gate at the mirror-side drain
XMN3 CCS MIR VSS VSS sg13_hv_nmos w=128u l=1u ng=16 m=1 ; mirror input, about 600 uA
XMN4 FBO MIR VSS VSS sg13_hv_nmos w=128u l=1u ng=16 m=1 ; mirror output
XMN5 MIR NC CCS VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, mirror side; Cc enters at its source CCS
XMN6 XGP NC FBO VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, output side: R1 at XGP
.ends pelad_input
