* PELAD supply current by block

.param cload=10p
.param cq_ff={cload*1e15/4}
.param wload={(-0.16 + sqrt(0.0256 + 6*cq_ff))/3*1e-6}
.include spice/pelad_core.spice
.include spice/pelad_amp.spice

* pelad_amp with one supply for each block; the whole amplifier beside it checks the split
.subckt pelad_amp_split VDDIN VDDB VDDC VSS VDDL INP INN OUT IBIAS EN EN_N HOLD HOLD_N
xin VDDIN VSS INP INN NB NC PB PC PS XGN XGP CCS FTM FTO FBO pelad_input
xbias VDDB VSS VDDL IBIAS NB NC PB PC NS PS ABN ABP VMID EN EN_N HOLD HOLD_N EN_H ENB_H HOLD_H HOLDB_H XGN XGP pelad_bias
xcore VDDC VSS XGN XGP CCS FTM FTO FBO OUT NB NC PB PC NS PS ABN ABP VMID EN_H ENB_H HOLD_H HOLDB_H pelad_core
.ends pelad_amp_split

VEN en 0 {vddl}
VENN en_n 0 0
VH hold 0 0
VHN hold_n 0 {vddl}
VL vddl 0 {vddl}
VIN inp 0 1.65

* split copy, IBIAS fed from its own supply
VDDIN vddin 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VREF1 vref1 0 {vdd}
XMBR1 gb1 gb1 vref1 vref1 sg13_hv_pmos w=8u l=4u ng=1 m=1
IREF1 gb1 0 10u
XMBO1 ibias1 gb1 vref1 vref1 sg13_hv_pmos w=8u l=4u ng=1 m=1
xsplit vddin vddb vddc 0 vddl inp out1 out1 ibias1 en en_n hold hold_n pelad_amp_split
XCL1 out1 0 cap_cmim w={wload} l={wload} m=4

* whole amplifier, as the iq bench has it
VDD vdd 0 {vdd}
VREF2 vref2 0 {vdd}
XMBR2 gb2 gb2 vref2 vref2 sg13_hv_pmos w=8u l=4u ng=1 m=1
IREF2 gb2 0 10u
XMBO2 ibias2 gb2 vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
xamp vdd 0 vddl inp out2 out2 ibias2 en en_n hold hold_n pelad_amp
XCL2 out2 0 cap_cmim w={wload} l={wload} m=4

.control
set num_threads=1

* read after 400 ns, as the iq bench does
tran 1n 500n
meas tran i_in avg i(VDDIN) from=400n to=500n
meas tran i_bias avg i(VDDB) from=400n to=500n
meas tran i_core avg i(VDDC) from=400n to=500n
meas tran i_whole avg i(VDD) from=400n to=500n
let i_b1_ma = -i_in*1e3
let i_bias_ma = -i_bias*1e3
let i_core_ma = -i_core*1e3
let i_split_ma = i_b1_ma + i_bias_ma + i_core_ma
let i_whole_ma = -i_whole*1e3
let split_error_pct = abs(i_split_ma/i_whole_ma - 1)*100
if split_error_pct > 1
  echo "error: the blocks' currents do not add up to the whole amplifier's"
else
  print i_b1_ma i_bias_ma i_core_ma i_split_ma i_whole_ma split_error_pct
end
.endc
.end
