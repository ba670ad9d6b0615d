* gma block bench
* pelad_gma is drawn inside the core and is not a cell of its own here
.include build/cells/pelad_gma.spice
.param vddl=1.2
.param vtop=0.5
.param vbot=0.45
* Ca2 and gma2 RB2 of the core, for the FB2 pole
.param ca2=3p
.param rbgma=0.5
VCA2 pca2 0 {ca2*1e12}
VRBG prbg 0 {rbgma}

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
IB vdd ibias 10u
VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}
xb vdd 0 vddl ibias nb nc pb pc abn abp vmid en en_n hold hold_n en_h enb_h hold_h holdb_h pelad_bias

* folding nodes held at their levels in the amplifier
VFTM ftm 0 {vdd-vtop}
VFTO fto 0 {vdd-vtop}
VCCS ccs 0 {vbot}
VFBO fbo 0 {vbot}

* FB nodes on VMID through the ac sources
VFB1 fb1 vmid dc 0 ac 0
VFB2 fb2 vmid dc 0 ac 1
xdut vdd 0 fb1 fb2 vmid ftm fto ccs fbo nb pb hold_h holdb_h pelad_gma

.control
set num_threads=1
save i(VFTM) i(VFTO) i(VCCS) i(VFBO) i(VFB1) i(VFB2) v(vmid) v(vdd) v(xdut.t1) v(xdut.t2) v(pca2) v(prbg)
op
let ca2_pf = v(pca2)
let rbgma = v(prbg)
let tail2_ua = -(i(VFTM) + i(VFTO))*1e6
let tail1_ua = (i(VCCS) + i(VFBO))*1e6
let vmid_v = v(vmid)
let ios2_ua = -(i(VFTM) - i(VFTO))*1e6
let ios1_ua = (i(VCCS) - i(VFBO))*1e6
let vds_tail2_v = v(xdut.t2)
let vds_tail1_v = v(vdd) - v(xdut.t1)
print tail2_ua tail1_ua vmid_v vds_tail2_v vds_tail1_v ios2_ua ios1_ua

* gma2 from FB2
ac dec 20 1e6 1e9
let h2 = -(i(VFTM) - i(VFTO))
let m2 = mag(h2)
let ph2 = cph(h2)
meas ac g2_1m find m2 at=1e6
let gma2_ms = g2_1m*1e3
meas ac p2_1m find ph2 at=1e6
meas ac p2_100m find ph2 at=100e6
meas ac p2_300m find ph2 at=300e6
meas ac g2_100m find m2 at=100e6
meas ac g2_300m find m2 at=300e6
let gma2_ph100_deg = (p2_100m - p2_1m)*180/pi
let gma2_ph300_deg = (p2_300m - p2_1m)*180/pi
let gma2_mag100_ms = g2_100m*1e3
let gma2_mag300_ms = g2_300m*1e3
let yfb2 = imag(i(VFB2))
meas ac b2_100m find yfb2 at=100e6
let cfb2_ff = abs(b2_100m)/(2*pi*100e6)*1e15
let vos2_mv = op1.ios2_ua/gma2_ms
let fb2_pole_mhz = gma2_ms*1e-3/(2*pi*op1.rbgma*(op1.ca2_pf*1e-12 + cfb2_ff*1e-15))*1e-6
print gma2_ms gma2_mag100_ms gma2_ph100_deg gma2_mag300_ms gma2_ph300_deg cfb2_ff vos2_mv fb2_pole_mhz

* gma1 from FB1
alter VFB2 ac = 0
alter VFB1 ac = 1
ac dec 20 1e6 1e9
let h1 = i(VCCS) - i(VFBO)
let m1 = mag(h1)
let ph1 = cph(h1)
meas ac g1_1m find m1 at=1e6
let gma1_ms = g1_1m*1e3
meas ac p1_1m find ph1 at=1e6
meas ac p1_100m find ph1 at=100e6
meas ac p1_300m find ph1 at=300e6
meas ac g1_100m find m1 at=100e6
meas ac g1_300m find m1 at=300e6
let gma1_ph100_deg = (p1_100m - p1_1m)*180/pi
let gma1_ph300_deg = (p1_300m - p1_1m)*180/pi
let gma1_mag100_ms = g1_100m*1e3
let gma1_mag300_ms = g1_300m*1e3
let yfb1 = imag(i(VFB1))
meas ac b1_100m find yfb1 at=100e6
let cfb1_ff = abs(b1_100m)/(2*pi*100e6)*1e15

let vos1_mv = op1.ios1_ua/gma1_ms
print gma1_ms gma1_mag100_ms gma1_ph100_deg gma1_mag300_ms gma1_ph300_deg cfb1_ff vos1_mv
.endc
.end
