* PELAD enabled supply current

.param cload=10p
* size the load capacitor
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
VREF vref 0 {vdd}
* feed IBIAS from VDD
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}
VIN inp 0 1.65
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4

.control
set num_threads=1

* A failed operating point silently becomes a transient one, so the current is read after 400 ns.
tran 1n 500n
meas tran i_vdd_avg avg i(VDD) from=400n to=500n
let i_vdd_ma = -i_vdd_avg*1e3
print i_vdd_ma
.endc
.end
