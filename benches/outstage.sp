* outstage: class-AB output stage, levels and drive

* written out by benches/run_deck.py, which names each device role by its nets (model/netlist.py)
.param cload=10p
.param vddl=1.2
* the load: cap_cmim, four squares of cload/4 each (C = 1.5 fF/um2 area + 40 aF/um perimeter)
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_amp.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
XMBR gb gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; reference diode
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; bias source into IBIAS
VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}
VSRC src 0 pwl(0 1.65 20n 1.65 21n 1.15 100n 1.15 101n 2.15 200n 2.15 201n 1.15 300n 1.15)
RS src inp 50
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
VLD out ld 0
XCL ld 0 cap_cmim w={wload} l={wload} m=4

* open loop, OUT held 0.3 V from a rail: stage 1 drives the summing nodes to their limit
VDRP dinp 0 1.65
VDRN dinn 0 1.65
VDRO dout 0 0.3
xdrv vdd 0 vddl dinp dinn dout ibias2 en en_n hold hold_n pelad_amp
XMBO2 ibias2 gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; second bias source, same reference
.option method=gear reltol=1e-4

.control
set num_threads=1
let vnom = @VDD[dc]
* --- part one: the supply sweep at 1.65 V (VSRC's DC value)
alter VSRC pwl = [ 0 1.65 1u 1.65 ]
save v(vdd) v(out) v(xamp.xgn) v(xamp.xgp)
save {{each out_n[ids]}}
save @{{float_n}}[vds] @{{float_n}}[vdss] @{{float_p}}[vds] @{{float_p}}[vdss]
save @{{cas_to}}[vds] @{{cas_to}}[vdss] @{{cas_bo}}[vds] @{{cas_bo}}[vdss]
dc VDD 3.0 3.6 0.05
let iq = abs({{out_n[ids]}})*1e3
let iq_out_min_ma = vecmin(iq)
let iq_out_max_ma = vecmax(iq)
let vf = v(xamp.xgn) - v(xamp.xgp)
let vds_float_min_v = vecmin(vf)
let mfn = abs(@{{float_n}}[vds]) - abs(@{{float_n}}[vdss])
let mfp = abs(@{{float_p}}[vds]) - abs(@{{float_p}}[vdss])
let float_sat_min_v = vecmin(mfn)
if vecmin(mfp) < float_sat_min_v
  let float_sat_min_v = vecmin(mfp)
end
let htop = v(vdd) - v(xamp.xgn)
let hdr_top_min_v = vecmin(htop)
let hbot = v(xamp.xgp)
let hdr_bot_min_v = vecmin(hbot)
let ctop = abs(@{{cas_to}}[vds]) - abs(@{{cas_to}}[vdss])
let cbot = abs(@{{cas_bo}}[vds]) - abs(@{{cas_bo}}[vdss])
let casc_top_min_v = vecmin(ctop)
let casc_bot_min_v = vecmin(cbot)
print iq_out_min_ma iq_out_max_ma vds_float_min_v float_sat_min_v hdr_top_min_v hdr_bot_min_v casc_top_min_v casc_bot_min_v
* --- part two: the steps at the corner's own supply
alter VSRC pwl = [ 0 1.65 20n 1.65 21n 1.15 100n 1.15 101n 2.15 200n 2.15 201n 1.15 300n 1.15 ]
save i(VLD) {{each out_n[ids]}} {{each out_p[ids]}}
tran 0.1n 300n 0 0.2n
let ion = abs({{out_n[ids]}})
let iop = abs({{out_p[ids]}})
meas tran iq_out_a avg ion from=10n to=20n
let iq_out_ma = iq_out_a*1e3
let idn = ion*1e6
let idp = iop*1e6
let il = i(VLD)*1e3
meas tran istep_src_ma max il from=100n to=300n
let ilm = -il
meas tran istep_snk_ma max ilm from=100n to=300n
meas tran ioff_n_ua min idn from=100n to=300n
meas tran ioff_p_ua min idp from=100n to=300n
let ioff_min_ua = ioff_n_ua
if ioff_p_ua < ioff_min_ua
  let ioff_min_ua = ioff_p_ua
end
print iq_out_ma ioff_min_ua istep_src_ma istep_snk_ma
* --- part three: full drive each way, OUT 0.3 V from the rail it is driven away from
* Each drive is reached by a dc sweep from balance, because an op at the sink drive found no
* operating point from scratch (the note 'outstage: no operating point at full sink drive').
save i(VDRO) v(xdrv.xcore.gp) v(xdrv.xcore.gn)
let vtop = vnom - 0.3
alter VDRN dc = 1.45
alter VDRO dc = $&vtop
dc VDRP 1.45 1.85 0.05
let last = length(i(VDRO)) - 1
let isrc = i(VDRO)*1e3
let vgp = v(xdrv.xcore.gp)
let ipeak_src_ma = isrc[last]
let vgp_src_v = vgp[last]
print ipeak_src_ma vgp_src_v
alter VDRP dc = 1.45
alter VDRO dc = 0.3
dc VDRN 1.45 1.85 0.05
let last = length(i(VDRO)) - 1
let isnk = -i(VDRO)*1e3
let vgn = v(xdrv.xcore.gn)
let ipeak_snk_ma = isnk[last]
let vgn_snk_v = vgn[last]
print ipeak_snk_ma vgn_snk_v
.endc
.end
