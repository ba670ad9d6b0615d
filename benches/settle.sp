* PELAD settling of 1 V steps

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
* step six 1 V edges, and a 0.5 V move that only bounds a segment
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

* FB1 and FB2 against VMID, and VMID itself, over the steps
let dfb1 = abs(v(xamp.xcore.fb1) - v(xamp.vmid))
let dfb2 = abs(v(xamp.xcore.fb2) - v(xamp.vmid))
meas tran dfb1_max max dfb1 from=100n to=1507n
meas tran dfb2_max max dfb2 from=100n to=1507n
meas tran vmid_hi max v(xamp.vmid) from=100n to=1507n
meas tran vmid_lo min v(xamp.vmid) from=100n to=1507n
meas tran vmid_rest avg v(xamp.vmid) from=50n to=100n
let fb1_swing_mv = dfb1_max*1e3
let fb2_swing_mv = dfb2_max*1e3
let vmid_up_mv = (vmid_hi - vmid_rest)*1e3
let vmid_down_mv = (vmid_rest - vmid_lo)*1e3
print fb1_swing_mv fb2_swing_mv vmid_up_mv vmid_down_mv
.endc
.end
