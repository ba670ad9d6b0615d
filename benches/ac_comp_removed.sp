* PELAD open loop without each compensation element

* written out by benches/run_deck.py, which names each device role by its nets (model/netlist.py)
.param cload=10p
.param vddl=1.2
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
VSRC src 0 1.65
xamp vdd 0 vddl src inn out ibias en en_n hold hold_n pelad_amp
LB out inn 1G
CB inn vt 1
VT vt 0 dc 0 ac 1
XCL out 0 cap_cmim w={wload} l={wload} m=4
* The default pivot tolerance gave a wrong v(out) above 10 MHz on this badly scaled break.
.option pivrel=0.1

.control
set num_threads=1
* One element is removed a case. Cases are numbers, because ngspice compares no strings.
foreach k 0 1 2 3 4 5 6 7
  reset
  set e = none
  if $k = 1
    set e = cc
    alter {{cc}} capacitance = 1e-18
  end
  if $k = 2
    set e = cm
    alter {{cm}} capacitance = 1e-18
  end
  if $k = 3
    set e = ca1
    alter {{ca1}} capacitance = 1e-18
  end
  if $k = 4
    set e = cb1
    alter {{cb1}} capacitance = 1e-18
  end
  if $k = 5
    set e = ca2
    alter {{ca2}} capacitance = 1e-18
  end
  if $k = 6
    set e = cxn
    alter {{cxn}} capacitance = 1e-18
  end
  if $k = 7
    set e = cxp
    alter {{cxp}} capacitance = 1e-18
  end

  ac dec 100 0.01 10G
  let t = -v(out)/v(inn)
  let mag = db(t)
  let ph = cph(t)*180/pi
  let ph = ph - 360*floor((ph[0] + 180)/360)

  * find the worst margin over every crossing
  let pmin = 1000
  let ugb = 0
  let ncr = 0
  let n = length(mag)
  let i = 1
  while i < n
    if ((mag[i-1] >= 0) and (mag[i] < 0)) or ((mag[i-1] < 0) and (mag[i] >= 0))
      let fr = (0 - mag[i-1])/(mag[i] - mag[i-1])
      let p = 180 + ph[i-1] + fr*(ph[i] - ph[i-1])
      let fc = frequency[i-1] + fr*(frequency[i] - frequency[i-1])
      if ncr = 0
        let ugb = fc/1e6
      end
      if p < pmin
        let pmin = p
      end
      let ncr = ncr + 1
    end
    let i = i + 1
  end

  let ugb_mhz_$e = real(ugb)
  let pm_deg_$e = real(pmin)
  let ncross_$e = ncr
  let a0_db_$e = mag[0]
  print ugb_mhz_$e pm_deg_$e ncross_$e a0_db_$e
end
.endc
.end
