* PELAD input noise

.param cload=10p
.param vddl=1.2
* size the load capacitor
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
* An ideal bias source, because a mirror would add its own noise to every bias line.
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

* KLU breaks .noise, so the default solver is kept.
noise v(out) VIN dec 20 1k 100Meg 1

* OSDI noise names hold spaces, so the plot is written as an ascii rawfile.
setplot noise1
set filetype=ascii
write noise.raw all
.endc
.end
