* flat core in the extracted style
.subckt core VDD VSS XGN OUT
X0 gn XGN xfvf_d2 VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=7u l=0.5u pre_layout=0
X1 xfvf_d2 XGN gn VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=7u l=0.5u pre_layout=0
X2 VSS gn OUT VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=0.5u pre_layout=0
X3 OUT gn VSS VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=0.5u pre_layout=0
X4 fb1 OUT cap_cmim l=18.2u w=18.2u
X5 fb1 VMID VSS rsil l=140u w=1u
Cw0 OUT fb1 3.4e-15
Rfloat0 net_1 0 1e15
.ends core
.subckt amp VDD VSS XGN OUT
xcore VDD VSS XGN OUT core
.ends amp
