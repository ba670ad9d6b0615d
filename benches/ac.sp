* ac: open-loop gain and phase of the buffer's loop, and a closed-loop small step, at each input
* level 0.65, 1.65 and 2.65 V (the specification, ugb, phase_margin, dc_gain; the architecture,
* rule (d); post script benches/post_ac.py, whose header gives the file formats).
* Loop broken at INN: DC feedback through LB (large) from OUT, the ac drive through CB (large)
* from VT, so T = -v(out)/v(inn) with every local loop of the core still closed (R4). For the
* step, alterparam makes LB a short and CB an open, and the same circuit runs as a buffer: a
* 10 mV step from the ideal PWL source. pivrel=0.1: with the default, the sparse solver keeps the
* first frequency's pivots and the broken loop's v(out) came out wrong (tests/cases/post_rlc.sp).
* 100 points a decade: at fast, 2 pF a pole pair near 200 MHz moved |T| 21.5 dB between two points
* of a 20-a-decade sweep, which post_ac rejects as too coarse.

.param cload=10p
.param vddl=1.2
.param lev=1.65
* loop breaker: lb=1G, cb=1 for .ac (L pole far below 0.01 Hz); 1 nH and 1 aF for the step
.param lb=1G cb=1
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
* input: the level, and the 10 mV step at 100 ns for the closed-loop run (DC value = lev)
VSRC src 0 pwl(0 {lev} 100n {lev} 101n {lev+0.01})
xamp vdd 0 vddl src inn out ibias en en_n hold hold_n pelad_amp
LB out inn {lb}
CB inn vt {cb}
VT vt 0 dc 0 ac 1
XCL out 0 cap_cmim w={wload} l={wload} m=4
.option pivrel=0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach l 0.65 1.65 2.65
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
