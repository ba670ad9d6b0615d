* PELAD local active loops

* written out by benches/run_deck.py, which names each device role by its nets (model/netlist.py)
.param cload=10p
.param vddl=1.2
.param lev=1.65
* size the load capacitor
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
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
VSRC src 0 {lev}
xamp vdd 0 vddl src inn out ibias en en_n hold hold_n pelad_amp
* open the main loop
LB out inn 1G
CB inn vt 1
VT vt 0 0
XCL out 0 cap_cmim w={wload} l={wload} m=4
* break the PMB and PMP loops
* Each copy CXk starts at 1 aF and leaves out the cap_cmim's 55 mOhm series resistance.
VI1 out b1 dc 0 ac 0
II1 0 b1 dc 0 ac 0
CX1 b1 xamp.xcore.fb1 1e-18
VI2 out b2 dc 0 ac 0
II2 0 b2 dc 0 ac 0
CX2 b2 xamp.xcore.fb2 1e-18
* The default pivot tolerance gave a wrong v(out) above 10 MHz on this badly scaled break.
.option pivrel=0.1

.control
set num_threads=1

* start the worst figures
setplot const
let ll1_pm_deg = 180
let ll2_pm_deg = 180
let ll1_peak_db = -1000
let ll2_peak_db = -1000
foreach l 0.65 1.65 2.65
  alterparam lev=$l
  reset

  * read Ca at this level
  op
  let cav1 = @{{ca1}}[capacitance]
  let cav2 = @{{ca2}}[capacitance]
  set cav1s = $&cav1
  set cav2s = $&cav2
  echo "level $l: Ca1 $cav1s F, Ca2 $cav2s F"

  * move Ca k to its bench copy
  foreach k 1 2
    if $k = 1
      alter {{ca1}} capacitance = 1e-18
      alter CX1 capacitance = $cav1s
    else
      alter {{ca1}} capacitance = $cav1s
      alter CX1 capacitance = 1e-18
      alter {{ca2}} capacitance = 1e-18
      alter CX2 capacitance = $cav2s
    end

    * inject a voltage, then a current
    alter VI$k ac = 1
    alter II$k ac = 0
    ac dec 50 1k 10G
    let tv = -v(out)/v(b$k)
    set pv = $curplot
    alter VI$k ac = 0
    alter II$k ac = 1
    ac dec 50 1k 10G
    let iab = i(VI$k)
    let ti = -iab/(iab + 1)
    let tvv = {$pv}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    alter II$k ac = 0

    * find the margin at every crossing
    let mag = db(t)
    let ph = cph(t)*180/pi
    let pk = vecmax(mag)
    let pmin = 180
    let ncr = 0
    let n = length(mag)
    let i = 1
    while i < n
      if ((mag[i-1] >= 0) and (mag[i] < 0)) or ((mag[i-1] < 0) and (mag[i] >= 0))
        let fr = (0 - mag[i-1])/(mag[i] - mag[i-1])
        let p = ph[i-1] + fr*(ph[i] - ph[i-1])
        let pw = p - 360*floor((p + 180)/360)
        let pmc = 180 - abs(pw)
        let fc = frequency[i-1] + fr*(frequency[i] - frequency[i-1])
        echo "level $l, loop $k: 0 dB at $&fc Hz, margin $&pmc deg"
        if pmc < pmin
          let pmin = pmc
        end
        let ncr = ncr + 1
      end
      let i = i + 1
    end
    if ncr = 0
      echo "level $l, loop $k: |T| stays below 0 dB (peak $&pk dB)"
    end

    * keep the worst
    if $k = 1
      if pmin < ll1_pm_deg
        let const.ll1_pm_deg = pmin
      end
      if pk > ll1_peak_db
        let const.ll1_peak_db = pk
      end
    else
      if pmin < ll2_pm_deg
        let const.ll2_pm_deg = pmin
      end
      if pk > ll2_peak_db
        let const.ll2_peak_db = pk
      end
    end
  end
end

* take the worse loop
setplot const
let ll_pm_deg = ll1_pm_deg
if ll2_pm_deg < ll_pm_deg
  let ll_pm_deg = ll2_pm_deg
end
print ll1_pm_deg ll2_pm_deg ll_pm_deg ll1_peak_db ll2_peak_db
.endc
.end
