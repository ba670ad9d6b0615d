* PELAD harmonic distortion

.param cload=10p
.param vddl=1.2
* size the load capacitor
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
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
VSRC src 0 sin(1.65 1 100k)
RS src inp 50
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4
* Numerical error must stay 20 dB under -80 dBc, so this deck alone runs this tight.
.option method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* Four and a half periods, because four alone left two rising crossings for the frequency check
* at slow_cold.
tran 5n 45u 0 5n
wrdata thd.txt v(out)
.endc
.end
