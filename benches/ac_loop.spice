* PELAD open loop at one input level, the loop broken at INN
* The deck sets cload, vddl, lev, lb and cb: LB 1 GH with CB 1 F breaks the loop for .ac, and
* LB 1 nH with CB 1 aF closes it again for the step.

* size the load for the corner's capacitor case
* cap_carea is the kit's area capacitance of that case (x0.9 at bcs, x1.1 at wcs); the 40 aF/um edge stays.
.param carea_ff={cap_carea*1e15}
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 4*carea_ff*cq_ff))/(2*carea_ff)*1e-6}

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
* drive the level and a 10 mV step through 50 Ohm, as the other benches do
VSRC src 0 pwl(0 {lev} 100n {lev} 101n {lev+0.01})
RS src inp 50
xamp vdd 0 vddl inp inn out ibias en en_n hold hold_n pelad_amp
LB out inn {lb}
CB inn vt {cb}
VT vt 0 dc 0 ac 1
XCL out 0 cap_cmim w={wload} l={wload} m=4
* The default pivot tolerance gave a wrong v(out) above 10 MHz on this badly scaled break.
* Levels run one after another lost the operating point at some levels without the 1 TOhm node shunt.
.option pivrel=0.1 rshunt=1e12 itl1=1000
