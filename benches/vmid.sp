* VMID block bench
.param vddl=1.2
.param vtop=0.5
.param vbot=0.45
.param ipulse=0.3m
.param ten=100n
* pelad_gma is drawn inside the core and is not a cell of its own here
.include build/cells/pelad_gma.spice

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VL vddl 0 {vddl}

* IBIAS from VDD through a compliance-limited mirror, as in the pd bench
VREF vref 0 {vdd}
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1

* enable from zero at ten, hold for 800 ns as in the wake sequence, then run
VEN en 0 dc {vddl} pwl(0 0 {ten} 0 {ten+1n} {vddl})
VENN en_n 0 dc 0 pwl(0 {vddl} {ten} {vddl} {ten+1n} 0)
VH hold 0 dc 0 pwl(0 0 {ten} 0 {ten+1n} {vddl} {ten+800n} {vddl} {ten+801n} 0)
VHN hold_n 0 dc {vddl} pwl(0 {vddl} {ten} {vddl} {ten+1n} 0 {ten+800n} 0 {ten+801n} {vddl})
xb vddb 0 vddl ibias nb nc pb pc ns ps abn abp vmid en en_n hold hold_n en_h enb_h hold_h holdb_h xgn xgp pelad_bias

* load: both gma pairs and the compensation branches to OUT, which is held at mid-rail
VFTM ftm 0 {vdd-vtop}
VFTO fto 0 {vdd-vtop}
VCCS ccs 0 {vbot}
VFBO fbo 0 {vbot}
xgma vdd 0 fb1 fb2 vmid ftm fto ccs fbo ns ps hold_h holdb_h pelad_gma
VOUT out 0 {vdd/2}
XRB2 vmid fb2 0 rsil w=4u l=66.8u m=1 b=0
XCA2 out fb2 cap_cmim w=51u l=51u m=1
XRB1 vmid fb1 0 rsil w=1u l=142.9u m=1 b=0
XCA1 out fb1 cap_cmim w=25.8u l=25.8u m=1
XCB1 fb1 vmid cap_cmim w=25.8u l=25.8u m=1

* CXN and CXP: the hold clamps drive the summing nodes' capacitors
XCXN xgn 0 cap_cmim w=68.3u l=68.3u m=1
XCXP xgp 0 cap_cmim w=63.2u l=63.2u m=1

* test current into VMID: ac for the impedance, pulses for the Ca currents
IT 0 vmid dc 0 ac 1 pwl(0 0 1u 0 1.001u {ipulse} 1.01u {ipulse} 1.011u 0 1.3u 0 1.301u {-ipulse} 1.31u {-ipulse} 1.311u 0)

* Outside the hold XGN and XGP carry only their capacitors and off clamp devices. Without a
* shunt the operating point failed at fast, so 1 TOhm goes on every node, as in the wake deck.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000

.control
set num_threads=1
save v(vmid) v(vdd) v(en) i(VDDB)

* level and current, enabled
op
let vmid_v = v(vmid)
let vmid_err_mv = (v(vmid) - v(vdd)/2)*1e3
let i_bias_ua = -i(VDDB)*1e6
print vmid_v vmid_err_mv i_bias_ua

* impedance
ac dec 20 100e3 1e9
let zm = mag(v(vmid))
meas ac z1 find zm at=1e6
meas ac z10 find zm at=10e6
meas ac z100 find zm at=100e6
meas ac zpk max zm from=1e6 to=1e9
let z_1mhz_ohm = z1
let z_10mhz_ohm = z10
let z_100mhz_ohm = z100
let z_peak_ohm = zpk
print z_1mhz_ohm z_10mhz_ohm z_100mhz_ohm z_peak_ohm

* settling from enable, then the pulses
tran 0.2n 1.6u
meas tran vfinal avg v(vmid) from=0.8u to=0.85u
let dev = abs(v(vmid) - vfinal)*(time lt 0.85e-6)
meas tran tlast when dev=1m cross=last
meas tran tenable when v(en)=0.5 rise=1
let t_settle_ns = (tlast - tenable)*1e9
meas tran vrun avg v(vmid) from=0.95u to=1u
let dv = abs(v(vmid) - vrun)
meas tran dvsnk max dv from=1u to=1.2u
meas tran dvsrc max dv from=1.3u to=1.5u
let dv_sink_mv = dvsnk*1e3
let dv_source_mv = dvsrc*1e3
meas tran vpd avg v(vmid) from=50n to=100n
let vmid_pd_v = vpd
print t_settle_ns dv_sink_mv dv_source_mv vmid_pd_v
.endc
.end
