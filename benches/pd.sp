* pd: power-down current from the 3.3 V rail (the specification, pd_current; review R6)
* Off mode as the sequencer leaves it with the clock stopped: EN=0, EN_N=vddl, HOLD=0,
* HOLD_N=vddl. IBIAS's 10 uA comes from VDD through a compliance-limited source, a 1:1 PMOS
* mirror (MBO) at a fixed gate voltage: when the bias block opens the IBIAS path, MBO's drain rises
* to VDD and its current falls to leakage, which is counted, as a product's bias source on the
* 3.3 V rail would be. Its reference diode MBR hangs on a separate bench supply VREF at {vdd},
* not counted. i_pd_ua = mean current of VDD over the last 500 ns of a 2 us transient (a failed
* operating point would silently become a transient one: the tool notes).

.param cload=10p
.param vddl=1.2
* the load: cap_cmim, four squares of cload/4 each (C = 1.5 fF/um2 area + 40 aF/um perimeter)
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
VREF vref 0 {vdd}
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1 ; reference diode, long for a flat mirror
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; output: cuts off as IBIAS opens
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
tran 2n 2u
meas tran i_vdd_pd avg i(VDD) from=1.5u to=2u
let i_pd_ua = -i_vdd_pd*1e6
meas tran v_ibias avg v(ibias) from=1.5u to=2u
print i_pd_ua
.endc
.end
