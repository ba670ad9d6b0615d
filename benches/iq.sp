* iq: enabled, idle supply current of the whole amplifier (the specification, supply_current)
* Buffer at 1.65 V, enabled and out of the hold (EN=vddl, HOLD=0). IBIAS's 10 uA comes from VDD
* through a PMOS mirror (MBO), so the whole 3.3 V current is seen (review R6); its reference
* diode (MBR) hangs on a separate bench supply VREF at {vdd}, whose current is not counted.
* i_vdd_ma = mean VDD current over 400 ns to 500 ns, after the circuit has settled from a
* transient start (the tool notes: a failed operating point silently becomes a transient one).

.param cload=10p
* the load: cap_cmim, four squares of cload/4 each (C = 1.5 fF/um2 area + 40 aF/um perimeter)
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
VREF vref 0 {vdd}
* bench IBIAS source: 1:1 PMOS mirror from VDD, reference 10 uA ideal sink on VREF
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
tran 1n 500n
meas tran i_vdd_avg avg i(VDD) from=400n to=500n
let i_vdd_ma = -i_vdd_avg*1e3
print i_vdd_ma
.endc
.end
