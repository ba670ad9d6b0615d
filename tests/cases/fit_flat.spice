* two-level netlist for tests/test_fit.py
.subckt leaf VDD VSS A Y
XMN Y A VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 ; pull-down
XMP Y A VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
+ ; continued comment line
XC Y VSS cap_cmim w=10u l=10u m=1
.ends leaf
.subckt top VDD VSS IN OUT
x1 VDD VSS IN MID leaf
x2 VDD VSS MID OUT leaf
XR OUT IN VSS rsil w=1u l=10u m=1 b=0
.ends top
