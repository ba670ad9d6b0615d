* thd: harmonic distortion of the buffer at 100 kHz, 2 Vpp around 1.65 V (the specification, thd;
* post script benches/post_thd.py: coherent DFT over whole periods after the first)
* The sine starts at its mid level, where the operating point sits, and runs four and a half
* periods; the first is dropped as start-up, and the DFT takes the three whole ones after it. The
* half period past them keeps a third rising mid-level crossing in the record: post_thd needs three
* to check the frequency, and with four periods alone the output's lag left only two at slow_cold. Numerical error must stay 20 dB under the -80 dBc to be seen (the
* tool notes): reltol=1e-6 and a fixed maximum step of 5 ns (2000 points a period) in this deck
* alone, gear integration as in the other transient decks.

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
VSRC src 0 sin(1.65 1 100k)
RS src inp 50
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4
.option method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 5n 45u 0 5n
wrdata thd.txt v(out)
.endc
.end
