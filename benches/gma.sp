* gma block bench
* pelad_gma is drawn inside the core and is not a cell of its own here
.include build/cells/pelad_gma.spice
.param vddl=1.2
.param vtop=0.5
.param vbot=0.45
.param ten=100n
* Ca2 of the core, for the FB2 pole
.param ca2=3.9p
* gma RB at typical with the servo (signoff sim signoff/pelad.toml gma --corner typ)
.param gma1rb1_design=0.877
.param gma2rb2_design=0.754
VCA2 pca2 0 {ca2*1e12}
VRB1 prb1 0 {gma1rb1_design}
VRB2 prb2 0 {gma2rb2_design}

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
IB vdd ibias 10u

* enabled for op and ac; the transient enables twice from zero
VEN en 0 dc {vddl} pwl(0 0 {ten} 0 {ten+1n} {vddl} {ten+1u} {vddl} {ten+1u+1n} 0 {ten+1.5u} 0 {ten+1.5u+1n} {vddl})
VENN en_n 0 dc 0 pwl(0 {vddl} {ten} {vddl} {ten+1n} 0 {ten+1u} 0 {ten+1u+1n} {vddl} {ten+1.5u} {vddl} {ten+1.5u+1n} 0)
VH hold 0 0
VHN hold_n 0 {vddl}
xb vdd 0 vddl ibias nb nc pb pc ns ps abn abp vmid en en_n hold hold_n en_h enb_h hold_h holdb_h xgn xgp pelad_bias

* folding nodes held at their levels in the amplifier
VFTM ftm 0 {vdd-vtop}
VFTO fto 0 {vdd-vtop}
VCCS ccs 0 {vbot}
VFBO fbo 0 {vbot}

* FB nodes on VMID through the ac sources, with RB1 and RB2 as the core has them
VFB1 fb1 vmid dc 0 ac 0
VFB2 fb2 vmid dc 0 ac 1
xdut vdd 0 fb1 fb2 vmid ftm fto ccs fbo ns ps hold_h holdb_h pelad_gma
XRB1 fb1 vmid 0 rsil w=1u l=142.9u m=1 b=0
XRB2 fb2 vmid 0 rsil w=4u l=66.8u m=1 b=0

* The constant-gm servo has a state with no current. Without a shunt the operating point came from
* the transient fallback at slow_cold, with the level shifters half set and the servo off. 1 TOhm
* on every node lets gmin stepping find the enabled point, as in the wake deck.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000

.control
set num_threads=1
save i(VFTM) i(VFTO) i(VCCS) i(VFBO) i(VFB1) i(VFB2) v(vmid) v(vdd) v(xdut.t1) v(xdut.t2) v(pca2) v(prb1) v(prb2) v(en) v(xb.sg) v(xb.stg)
op
let ca2_pf = v(pca2)
let rb1_design = v(prb1)
let rb2_design = v(prb2)
let tail2_ua = -(i(VFTM) + i(VFTO))*1e6
let tail1_ua = (i(VCCS) + i(VFBO))*1e6
let vmid_v = v(vmid)
let ios2_ua = -(i(VFTM) - i(VFTO))*1e6
let ios1_ua = (i(VCCS) - i(VFBO))*1e6
let vds_tail2_v = v(xdut.t2)
let vds_tail1_v = v(vdd) - v(xdut.t1)
let servo_sg_v = v(xb.sg)
let startup_gate_v = v(xb.stg)
print tail2_ua tail1_ua vmid_v vds_tail2_v vds_tail1_v ios2_ua ios1_ua servo_sg_v startup_gate_v

* gma2 and RB2 from FB2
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
let gfb2 = abs(real(i(VFB2)))
meas ac gfb2_1m find gfb2 at=1e6
let rb2_ohm = 1/gfb2_1m
let yfb2 = imag(i(VFB2))
meas ac b2_100m find yfb2 at=100e6
let cfb2_ff = abs(b2_100m)/(2*pi*100e6)*1e15
let vos2_mv = op1.ios2_ua/gma2_ms
let fb2_pole_mhz = 1/(2*pi*rb2_ohm*(op1.ca2_pf*1e-12 + cfb2_ff*1e-15))*1e-6
let gma2_rb2 = g2_1m*rb2_ohm
let gma2_rb2_dev_pct = abs(gma2_rb2/op1.rb2_design - 1)*100
print gma2_ms gma2_mag100_ms gma2_ph100_deg gma2_mag300_ms gma2_ph300_deg rb2_ohm gma2_rb2 cfb2_ff vos2_mv fb2_pole_mhz

* gma1 and RB1 from FB1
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
let gfb1 = abs(real(i(VFB1)))
meas ac gfb1_1m find gfb1 at=1e6
let rb1_ohm = 1/gfb1_1m
let yfb1 = imag(i(VFB1))
meas ac b1_100m find yfb1 at=100e6
let cfb1_ff = abs(b1_100m)/(2*pi*100e6)*1e15
let vos1_mv = op1.ios1_ua/gma1_ms
let gma1_rb1 = g1_1m*rb1_ohm
print gma1_ms gma1_mag100_ms gma1_ph100_deg gma1_mag300_ms gma1_ph300_deg rb1_ohm gma1_rb1 cfb1_ff vos1_mv

* tracking: the larger deviation of gma1 RB1 and gma2 RB2 from their design values
let gma1_rb1_dev_pct = abs(gma1_rb1/op1.rb1_design - 1)*100
let gma2_rb2_dev_pct = ac1.gma2_rb2_dev_pct
let gma_rb_dev_pct = gma1_rb1_dev_pct
if gma2_rb2_dev_pct > gma1_rb1_dev_pct
  let gma_rb_dev_pct = gma2_rb2_dev_pct
end
print gma1_rb1_dev_pct gma2_rb2_dev_pct gma_rb_dev_pct

* start-up of the servo from zero, twice: the tails within 1 % of their level
tran 1n 2.6u
let itail2 = -(i(VFTM) + i(VFTO))
meas tran tail2_on avg itail2 from=0.9u to=1.1u
meas tran tail2_again avg itail2 from=2.4u to=2.6u
meas tran tail2_off avg itail2 from=1.4u to=1.6u
let err2 = abs(itail2 - tail2_on)/tail2_on
meas tran ten1 when v(en)=0.5 rise=1
meas tran ten2 when v(en)=0.5 rise=2
meas tran tset1 when err2=0.01 fall=last from=0 to=1.1u
meas tran tset2 when err2=0.01 fall=last from=1.6u to=2.6u
let t_start_ns = (tset1 - ten1)*1e9
let t_restart_ns = (tset2 - ten2)*1e9
let tail2_on_ua = tail2_on*1e6
let tail2_again_ua = tail2_again*1e6
let tail2_off_ua = tail2_off*1e6
print t_start_ns t_restart_ns tail2_on_ua tail2_again_ua tail2_off_ua
.endc
.end
