* pelad_input: B1, complementary input pairs with steered tails and plain folded-cascode summing.
* Hand-written source of the leaf cell; cells/pelad_input.sch and .sym are generated from it by
* tools/spice2sch.py. Sizes: the architecture, Blocks, ports and budgets (B1); review R1, R5.
* Unit devices of the bias lines (pelad_bias): NMOS 2u/1u and PMOS 8u/1u carry 10 uA at NB/PB.
* Output side: the nMOS pair folds into the top branch (XGN), the pMOS pair into the bottom
* branch (XGP); the mirror side's bottom folding node is CCS, whose current reaches XGP inverted.
.subckt pelad_input VDD VSS INP INN NB NC PB PC XGN XGP CCS
* --- nMOS pair: 60 uA a side at mid-rail, gm about 0.3 mS a device (gm/Id about 5: slew over UGB is
*     2 Id/gm, so the pairs run at high overdrive for 80 to 100 V/us at a 40 MHz UGB), so that the
*     1:3 steering below gives about the same gm from one pair at four times the current (R1); gm1
*     is kept near 0.7 mS so that the main loop crosses below the local active loops (R4)
XMN1 FT2 INP TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; INP side folds into the output branch
XMN2 FT1 INN TN VSS sg13_hv_nmos w=16u l=2u ng=2 m=1 ; INN side folds into the mirror branch
XMNT TN NB VSS VSS sg13_hv_nmos w=24u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units: slew about 2 x 120 uA / C_M
* --- pMOS pair: 60 uA a side, about 4x the nMOS width for equal gm at equal current
XMP1 FB2 INP TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1 ; INP side folds into the output branch
XMP2 CCS INN TP VDD sg13_hv_pmos w=60u l=2u ng=6 m=1 ; INN side folds into the mirror branch (CCS)
XMPT TP PB VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 ; tail 120 uA, 12 bias units
* --- tail steering (R1): the tail of the pair that leaves its range feeds the other pair
* high end: TP rises with the input; MSP takes the pMOS tail once TP > VRH + |Vth| (input about 2.1 V)
XMSP SDH VRH TP VDD sg13_hv_pmos w=40u l=1u ng=4 m=1 ; steering switch, wide for a sharp handover
XMSH1 SDH SDH VSS VSS sg13_hv_nmos w=8u l=1u ng=2 m=1 ; mirror input for the steered pMOS tail
XMSH2 TN SDH VSS VSS sg13_hv_nmos w=24u l=1u ng=6 m=1 ; 1:3 into the nMOS tail: 4x the current gives 2x the gm
* low end: TN falls with the input; MSN takes the nMOS tail once TN < VRL - Vth (input about 1.2 V)
XMSN SDL VRL TN VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 ; steering switch
XMSL1 SDL SDL VDD VDD sg13_hv_pmos w=32u l=1u ng=4 m=1 ; mirror input for the steered nMOS tail
XMSL2 TP SDL VDD VDD sg13_hv_pmos w=96u l=1u ng=12 m=1 ; 1:3 into the pMOS tail: 4x the current gives 2x the gm
* steering references, 10 uA each: VRH about VDD - 1.3 V, VRL about 1.2 V
XMRH1 VRH VRH VDD VDD sg13_hv_pmos w=3u l=2u ng=1 m=1 ; VRH diode, high overdrive sets VDD - VRH
XMRH2 VRH NB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; 10 uA sink, one bias unit
XMRL1 VRL VRL VSS VSS sg13_hv_nmos w=0.8u l=2u ng=1 m=1 ; VRL diode
XMRL2 VRL PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; 10 uA source, one bias unit
* --- folded-cascode summing, top (PMOS) branches: 320 uA each, so that the cascodes keep 80 uA
*     when the steered nMOS pair carries 480 uA at the top of the range
XMP3 FT1 PB VDD VDD sg13_hv_pmos w=256u l=1u ng=32 m=1 ; 32 bias units
XMP4 FT2 PB VDD VDD sg13_hv_pmos w=256u l=1u ng=32 m=1 ; 32 bias units
XMP5 MIR PC FT1 VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; cascode, mirror side
XMP6 XGN PC FT2 VDD sg13_hv_pmos w=80u l=0.5u ng=8 m=1 ; cascode, output side: R1 at XGN
* --- bottom (NMOS) branches: low-voltage cascode mirror, its gate taken at the mirror-side drain
XMN3 CCS MIR VSS VSS sg13_hv_nmos w=64u l=1u ng=8 m=1 ; mirror input, about 320 uA
XMN4 FB2 MIR VSS VSS sg13_hv_nmos w=64u l=1u ng=8 m=1 ; mirror output
XMN5 MIR NC CCS VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, mirror side; its source is CCS (Cc enters here)
XMN6 XGP NC FB2 VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1 ; cascode, output side: R1 at XGP
.ends pelad_input
