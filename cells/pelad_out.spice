* pelad_out: B3, the common-source class-AB output pair.
* Hand-written source of the leaf cell; cells/pelad_out.sch and .sym are generated from it by
* tools/spice2sch.py. Sizes: the architecture, Blocks (B3): Iq 1.0 mA, gm3 >= 16 mS,
* >= 2.5 mA each way within 0.3 V of each rail. Replicas R1 and R4 in pelad_bias are these devices
* at 1/100 of their width, so the quiescent current is 100 times the replicas' 10 uA.
.subckt pelad_out VDD VSS GP GN OUT
XMPO OUT GP VDD VDD sg13_hv_pmos w=600u l=0.5u ng=60 m=1 ; gm about 8 mS at 1 mA, 3x the NMOS width
XMNO OUT GN VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20 m=1 ; gm about 9 mS at 1 mA
.ends pelad_out
