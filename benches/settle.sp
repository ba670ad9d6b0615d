* settle: 0.1 % settling of 1 V steps, unity-gain buffer (the specification, settling and
* settling_mismatch; post script benches/post_settle.py)
* Ideal PWL source behind 50 Ohm, 1 ns edges, 200 ns holds. The chain 0.65 -> 1.65 -> 2.65 ->
* 1.65 -> 0.65 -> 1.15 -> 2.15 -> 1.15 gives every 1 V step of the three pairs of levels both
* ways; the 0.5 V move to 1.15 V only bounds segments (post_settle measures edges within 1 % of
* the largest) and is held as long, so that each measured step starts settled.
* method=gear and reltol=1e-4: the band is 1 mV, and the tool notes give this pair for SG13G2.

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
VSRC src 0 pwl(0 0.65 100n 0.65 101n 1.65 301n 1.65 302n 2.65 502n 2.65 503n 1.65
+ 703n 1.65 704n 0.65 904n 0.65 905n 1.15 1105n 1.15 1106n 2.15 1306n 2.15 1307n 1.15 1507n 1.15)
RS src inp 50
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1507n 0 0.5n
wrdata settle.txt v(src) v(out)
.endc
.end
