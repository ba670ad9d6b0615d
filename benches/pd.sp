* PELAD power-down current

.param cload=10p
.param vddl=1.2
* size the load capacitor
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
* feed IBIAS from VDD, its leakage counted
VREF vref 0 {vdd}
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1 ; long for a flat mirror
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; cuts off as IBIAS opens
* set off mode, clock stopped
VEN en 0 0
VENN en_n 0 {vddl}
VH hold 0 0
VHN hold_n 0 {vddl}
VIN inp 0 1.65
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4
.option method=gear reltol=1e-4

.control
set num_threads=1
save i(VDD) i(VREF) v(ibias) v(out)

* A failed operating point silently becomes a transient one, so the current is read after 1.5 us.
tran 2n 2u
meas tran i_vdd_pd avg i(VDD) from=1.5u to=2u
let i_pd_ua = -i_vdd_pd*1e6
meas tran v_ibias avg v(ibias) from=1.5u to=2u
print i_pd_ua
.endc
.end
