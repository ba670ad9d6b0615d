* PELAD input offset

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
VIN inp 0 1.65
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4

.control
set num_threads=1

* sweep the three levels
dc VIN 0.65 2.65 1.0
let vos = (v(out) - v(inp))*1e3
let vos_lo_mv = vos[0]
let vos_mv = vos[1]
let vos_hi_mv = vos[2]

* take the pair step and swing
let dvos_np_mv = vos_hi_mv - vos_lo_mv
let dvos_swing_mv = vecmax(vos) - vecmin(vos)
print vos_mv vos_lo_mv vos_hi_mv dvos_np_mv dvos_swing_mv
.endc
.end
