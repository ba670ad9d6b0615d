* pelad_out: class-AB output pair
.subckt pelad_out VDD VSS GP GN OUT
XMPO OUT GP VDD VDD sg13_hv_pmos w=600u l=0.5u ng=60 m=1 ; gm about 8 mS at 1 mA, 3x the NMOS width
XMNO OUT GN VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20 m=1 ; gm about 9 mS at 1 mA
.ends pelad_out
