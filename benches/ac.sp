* PELAD open loop and small step

.param cload=10p
.param vddl=1.2
.param lev=1.65
* break the loop, closed again for the step
.param lb=1G cb=1
* size the load for the corner's capacitor case
* cap_carea is the kit's area capacitance of that case (x0.9 at bcs, x1.1 at wcs); the 40 aF/um edge stays.
.param carea_ff={cap_carea*1e15}
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 4*carea_ff*cq_ff))/(2*carea_ff)*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
* feed IBIAS from VDD
VREF vref 0 {vdd}
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1 ; long for a flat mirror
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; cuts off as IBIAS opens
VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}
* drive the level and a 10 mV step
VSRC src 0 pwl(0 {lev} 100n {lev} 101n {lev+0.01})
xamp vdd 0 vddl src inn out ibias en en_n hold hold_n pelad_amp
LB out inn {lb}
CB inn vt {cb}
VT vt 0 dc 0 ac 1
XCL out 0 cap_cmim w={wload} l={wload} m=4
* The default pivot tolerance gave a wrong v(out) above 10 MHz on this badly scaled break.
* Nine levels from scratch lost the operating point at some levels without the 1 TOhm node shunt.
.option pivrel=0.1 rshunt=1e12 itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the open loop, then the step, at each level
* The 0.25 V grid crosses the pair handover at every supply.
foreach l 0.65 0.9 1.15 1.4 1.65 1.9 2.15 2.4 2.65
  alterparam lev=$l
  alterparam lb=1G
  alterparam cb=1
  reset
  ac dec 100 0.01 10G
  wrdata ac_{$l}.txt v(out) v(inn)
  alterparam lb=1n
  alterparam cb=1e-18
  reset
  tran 0.1n 500n 0 0.2n
  wrdata step_{$l}.txt v(src) v(out)
end
.endc
.end
