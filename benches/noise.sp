* noise: input-referred noise density of the buffer, and its parts by block (the specification,
* input_noise; review R7; post script benches/post_noise.py)
* Unity-gain buffer at 1.65 V from an ideal source; .noise from VIN to OUT with pts_per_summary
* set, so that every device's output noise is kept, and the noise1 plot written as an ascii
* rawfile (the post script's header says why not wrdata). The default solver: KLU breaks .noise
* (the tool notes).

.param cload=10p
.param vddl=1.2
* the load: cap_cmim, four squares of cload/4 each (C = 1.5 fF/um2 area + 40 aF/um perimeter)
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
* IBIAS: an ideal, noiseless 10 uA from VDD. The other decks' PMOS mirror would add its own
* devices' noise to every bias line, a bench's noise and not the amplifier's.
IBIAS vdd ibias 10u
VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}
VIN inp 0 dc 1.65 ac 1
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4

.control
set num_threads=1
noise v(out) VIN dec 20 1k 100Meg 1
setplot noise1
set filetype=ascii
write noise.raw all
.endc
.end
