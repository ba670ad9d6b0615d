* gmcm: input-stage gm over the common mode

.param cload=10p
.param vddl=1.2
* the reference buffer's load: cap_cmim, four squares of cload/4 each
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice
* pelad_gma is drawn inside the core and is not a cell of its own here
.include build/cells/pelad_gma.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
* IBIAS: ideal 10 uA sources from VDD, one for each bias block. Nothing here opens the path, so the
* compliance-limited mirror of the other decks is not needed; with it, sharing one reference, the
* first dc point (0.65 V) found no operating point at slow_cold (trouble at its gate node).
IB1 vdd ibias1 10u
IB2 vdd ibias2 10u
VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}

* reference buffer at 1.65 V: the operating voltages of XGN and XGP
VREFIN rin 0 1.65
xref vdd 0 vddl rin rout rout ibias1 en en_n hold hold_n pelad_amp
XCL rout 0 cap_cmim w={wload} l={wload} m=4

* the input stage under test, its own bias block
xb vdd 0 vddl ibias2 nb nc pb pc ns ps abn abp vmid en en_n hold hold_n en_h enb_h hold_h holdb_h xgn xgp pelad_bias
VCM cm 0 1.65
VDP inp cm 0.25m
VDN cm inn 0.25m
xdut vdd 0 inp inn nb nc pb pc ps xgn xgp ccs ftm fto fbo pelad_input
* the gma pairs at balance, their tails from the servo, into the folding nodes
xgma vdd 0 vmid vmid vmid ftm fto ccs fbo ns ps hold_h holdb_h pelad_gma
VXGN xgn 0 1.6
VXGP xgp 0 1.6

.control
set num_threads=1
op
let vxgn = v(xref.xgn)
let vxgp = v(xref.xgp)
alter VXGN dc = $&vxgn
alter VXGP dc = $&vxgp
dc VCM 0.65 2.65 0.02
let ip = i(VXGN) + i(VXGP)
let ipn = i(VXGN)
let ipp = i(VXGP)
alter VDP dc = -0.25m
alter VDN dc = -0.25m
dc VCM 0.65 2.65 0.02
let gm = abs(dc1.ip - (i(VXGN) + i(VXGP)))/1e-3*1e3
let gmn = (dc1.ipn - i(VXGN))/1e-3*1e3
let gmp = (dc1.ipp - i(VXGP))/1e-3*1e3
let gm1_mid_ms = gm[50]
let gm1_min_ms = vecmin(gm)
let gm1_max_ms = vecmax(gm)
let dev = abs(gm - gm1_mid_ms)/gm1_mid_ms*100
let gm1_var_pct = vecmax(dev)
let gm1_xgn_mid_ms = gmn[50]
let gm1_xgp_mid_ms = gmp[50]
let vxgn_v = op1.vxgn
let vxgp_v = op1.vxgp
print gm1_mid_ms gm1_min_ms gm1_max_ms gm1_var_pct gm1_xgn_mid_ms gm1_xgp_mid_ms vxgn_v vxgp_v
.endc
.end
