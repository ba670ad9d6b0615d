* offset: untrimmed input offset of the buffer at the three input levels (the specification,
* input_offset; review R5)
* Unity-gain buffer, input from an ideal source, one dc sweep over 0.65, 1.65 and 2.65 V (a failed
* operating point stops a dc sweep with an error, so it can't pass unseen). At 0.65 V only the pMOS
* pair conducts and at 2.65 V only the nMOS pair (the tails are steered, pelad_input), so their
* offsets are vos_lo_mv and vos_hi_mv, and dvos_np_mv is the step the output takes at the handover.
* dvos_swing_mv is the largest change of the offset over the three levels: with the gma cells'
* offset currents divided by gm1(vcm) (second review, case 1) and the pair handover (R5), it is
* the error that turns into distortion over a 2 Vpp swing.

.param cload=10p
.param vddl=1.2
* the load: cap_cmim, four squares of cload/4 each (C = 1.5 fF/um2 area + 40 aF/um perimeter)
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
* bench IBIAS source (review R6): 1:1 PMOS mirror from VDD; its reference sits on VREF
VREF vref 0 {vdd}
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1 ; reference diode, long for a flat mirror
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; output: cuts off as IBIAS opens
VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}
VIN inp 0 1.65
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4

.control
set num_threads=1
dc VIN 0.65 2.65 1.0
let vos = (v(out) - v(inp))*1e3
let vos_lo_mv = vos[0]
let vos_mv = vos[1]
let vos_hi_mv = vos[2]
let dvos_np_mv = vos_hi_mv - vos_lo_mv
let dvos_swing_mv = vecmax(vos) - vecmin(vos)
print vos_mv vos_lo_mv vos_hi_mv dvos_np_mv dvos_swing_mv
.endc
.end
