* spice2sch_demo: a made-up leaf for tests/test_spice2sch.py, not a PELAD block. It uses each
* device kind that tools/spice2sch.py handles, a resistor body net, a continuation line and
* both kinds of comment.
* port INP in
* port OUT out
.subckt spice2sch_demo VDD VSS INP OUT BIAS SUB
* input device: long channel for matching, 10 fingers
XM1 OUT INP TAIL VSS sg13_hv_nmos w=20u l=1u ng=10 m=1
XM2 TAIL BIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=2 ; tail source, two copies
* PMOS load, its own well tied to VDD
XM3 OUT OUT VDD VDD sg13_hv_pmos w=8u
+ l=0.5u ng=2 m=1
XR1 OUT MID SUB rsil w=1u l=10u m=1 b=0 ; feedback resistor, body on the substrate pin SUB
XR2 MID VSS VSS rsil w=2u l=4u m=1 b=1
XC1 MID VSS cap_cmim w=10u l=10u m=1 ; filter capacitor
.ends spice2sch_demo
