* wake: PD release to a settled output

.param cload=10p
.param vddl=1.2
.param t_rel=205n
* the load: cap_cmim, four squares of cload/4 each (C = 1.5 fF/um2 area + 40 aF/um perimeter)
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice
.include benches/pelad_seq_cosim.spice

VDD vdd 0 {vdd}
VL vddl 0 {vddl}
VREF vref 0 {vdd}
XMBR gb gb vref vref sg13_hv_pmos w=8u l=4u ng=1 m=1 ; reference diode, long for a flat mirror
IREF gb 0 10u
XMBO ibias gb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 ; output: cuts off as IBIAS opens
VPD pd 0 pwl(0 {vddl} {t_rel} {vddl} {t_rel+0.2n} 0)
VCLK clk 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
xseq vddl 0 pd clk en en_n hold hold_n ready pelad_seq_cosim
VSRC src 0 2.65
RS src inp 50
xamp vdd 0 vddl inp out out ibias en en_n hold hold_n pelad_amp
XCL out 0 cap_cmim w={wload} l={wload} m=4
SOUT out 0 pd 0 pdsw
.model pdsw sw(vt={vddl/2} vh=0.05 ron=10 roff=1e12)

* start in power-down
* The bridges give all four enables low at the operating point, before Icarus has run, so neither
* pull-down of a level shifter is on and its latch has no state. LEN and LHD are held at VSS for
* the operating point, as EN_N and HOLD_N hold them from 0.3 ns on.
.ic v(xamp.xbias.len)=0 v(xamp.xbias.lhd)=0
* In power-down the input stage, the replica stacks and the folding nodes see only off devices,
* whose leakage at -40 C is below gmin. A 1 TOhm shunt on every node gives each a defined level
* (3.6 pA at most), and itl1=1000 lets the last gmin step at typical converge.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000

.control
set num_threads=1
save v(out) v(en) v(hold) v(ready) v(pd) v(vddl) v(vdd) v(xamp.enb_h) v(xamp.holdb_h) v(xamp.xcore.fb1) v(xamp.xcore.fb2) v(xamp.vmid)
tran 0.2n 1800n 0 0.5n
* the waveforms for the datasheet's plot (make plots); the run folder is never committed
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(en) v(hold) v(ready) v(out)
let trel = 205e-9
let tend = 1800e-9
let vth = v(vddl)[0]/2
meas tran t_en_abs when v(en)=$&vth rise=1
meas tran t_ready_abs when v(ready)=$&vth rise=1
meas tran v_final avg v(out) from=1700n to=1800n
let err = abs(v(out) - v_final)
meas tran err_end max err from=1700n to=1800n
meas tran t_last when err=1e-3 cross=last
let t_en_ns = (t_en_abs - trel)*1e9
let t_ready_ns = (t_ready_abs - trel)*1e9
if err_end > 1e-3
  let t_wake_ns = (tend - trel)*1e9
  echo "note: the output is not within 1 mV of its final value over the last 100 ns"
else
  let t_wake_ns = (t_last - trel)*1e9
end
let ready_margin_ns = t_ready_ns - t_wake_ns

* check the power-down start
let off_level = 0.9*v(vdd)[0]
if (v(xamp.enb_h)[0] < off_level) or (v(xamp.holdb_h)[0] < off_level)
  echo "error: ENB_H or HOLDB_H is not at VDD at time zero, so the bias did not start in power-down"
else
  print t_wake_ns t_en_ns t_ready_ns ready_margin_ns
end

* FB1 and FB2 against VMID over the last 100 ns of the hold
meas tran t_hold_abs when v(hold)=$&vth fall=1
let t_hold_ns = (t_hold_abs - trel)*1e9
let hold_from = t_hold_abs - 100e-9
let dfb1 = abs(v(xamp.xcore.fb1) - v(xamp.vmid))
let dfb2 = abs(v(xamp.xcore.fb2) - v(xamp.vmid))
meas tran dfb1_max max dfb1 from=$&hold_from to=$&t_hold_abs
meas tran dfb2_max max dfb2 from=$&hold_from to=$&t_hold_abs
let fb1_hold_mv = dfb1_max*1e3
let fb2_hold_mv = dfb2_max*1e3
print t_hold_ns fb1_hold_mv fb2_hold_mv
.endc
.end
