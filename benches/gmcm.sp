* gmcm: the input stage's transconductance gm1 over the input common mode, 0.65 to 2.65 V
* (review R1: the steered tails hold gm1 within +-15 % at every corner)
* The pelad_input cell alone (xdut) with its own pelad_bias (xb, enabled), its two outputs XGN and
* XGP held by sources at the voltages they take in the whole buffer at 1.65 V: a reference buffer
* xref, solved first, gives them. gm1 is the short-circuit transconductance into both summing
* nodes together (they move in phase, joined by the floating pair), from two dc sweeps of the
* common mode at a differential input of +0.5 mV and -0.5 mV:
*     gm1(vcm) = [ (i(VXGN) + i(VXGP))(+0.5 mV) - (i(VXGN) + i(VXGP))(-0.5 mV) ] / 1 mV
* CCS is left as it is in the amplifier at DC: the mirror's own input node, joined outside the
* cell only by Cc, an open at DC. A source there would take the pMOS pair's mirror-side current
* out of the mirror and halve that pair's share of gm1.
*   gm1_mid_ms at 1.65 V, gm1_min_ms, gm1_max_ms over the sweep, and
*   gm1_var_pct = max |gm1 - gm1_mid| / gm1_mid over the sweep, in %; gm1_xgn_mid_ms and
*   gm1_xgp_mid_ms are each node's share at 1.65 V (the same sign: in phase).

.param cload=10p
.param vddl=1.2
* the reference buffer's load: cap_cmim, four squares of cload/4 each
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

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
xb vdd 0 vddl ibias2 nb nc pb pc abn abp en en_n hold hold_n en_h enb_h hold_h holdb_h pelad_bias
VCM cm 0 1.65
VDP inp cm 0.25m
VDN cm inn 0.25m
xdut vdd 0 inp inn nb nc pb pc xgn xgp ccs pelad_input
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
