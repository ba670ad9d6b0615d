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

* sweep out from the mid level
* The input is swept from 1.65 V down and then from 1.65 V up, so that 0.65 V and 2.65 V each start
* from the mid level's solution. From scratch at 0.65 V a mismatch sample at typical fell back to
* the end of a 10 us transient, and on the schematic at fast no operating point was found at all.
dc VIN 1.65 0.65 -1.0
let vos_down = (v(out) - v(inp))*1e3
set down_plot = $curplot
dc VIN 1.65 2.65 1.0
let vos_up = (v(out) - v(inp))*1e3
let vos_lo_mv = {$down_plot}.vos_down[1]
let vos_mv = vos_up[0]
let vos_hi_mv = vos_up[1]
let vos = vector(3)
let vos[0] = vos_lo_mv
let vos[1] = vos_mv
let vos[2] = vos_hi_mv

* take the pair step and swing
let dvos_np_mv = vos_hi_mv - vos_lo_mv
let dvos_swing_mv = vecmax(vos) - vecmin(vos)
print vos_mv vos_lo_mv vos_hi_mv dvos_np_mv dvos_swing_mv
.endc
.end
