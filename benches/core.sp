* core: output pair quiescent current, the core alone

VDD vdd 0 {vdd}

* bias units, 10 uA each, as pelad_bias draws them
IRN vdd nb 10u
XMNB nb nb 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
IRP pb 0 10u
XMPB pb pb vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
IRNC vdd nc 10u
XMNC nc nc 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1
IRPC pc 0 10u
XMPC pc pc vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
* servo units at their typical current
IRNS vdd ns 10u
XMNS ns ns 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
IRPS ps 0 10u
XMPS ps ps vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=1

* Summing nodes from replica stacks, one finger of each device at its own current density, so
* that the output devices should carry 1 mA. Narrower replicas read low: a 0.47 um copy of M21 put
* GN 46 mV under its own gate at typical.
IRY vdd xgn 112.5u
XMR5 xgn xgn y1 0 sg13_hv_nmos w=6u l=0.5u ng=1 m=1 ; M21 finger at 112.5 uA
IRY1 y1 0 62.5u
XMR4 y1 y1 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=1 ; MNO finger at 50 uA
IRZ xgp 0 112.5u
XMR2 xgp xgp z1 z1 sg13_hv_pmos w=20u l=0.5u ng=1 m=1 ; M11 finger at 112.5 uA
IRZ1 vdd z1 95.83u
XMR1 z1 z1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=1 ; MPO finger at 16.7 uA

* floating pair off, so that the replicas alone set the summing nodes
VABN abn 0 0
VABP abp vdd 0

* folding nodes of stage 1, mid-rail references, enabled and not held
VFTM ftm vdd -0.6
VFTO fto vdd -0.6
VCCS ccs 0 0.6
VFBO fbo 0 0.6
VMID vmid 0 {vdd/2}
VENH en_h 0 {vdd}
VENBH enb_h 0 0
VHOLDH hold_h 0 0
VHOLDBH holdb_h 0 {vdd}
VOUT out 0 {vdd/2}

xcore vdd 0 xgn xgp ccs ftm fto fbo out nb nc pb pc ns ps abn abp vmid en_h enb_h hold_h holdb_h pelad_core

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let vnom = v(vdd)
set supply = $&vnom
let out_imbalance_ua = i(vout)*1e6
let xgn_v = v(xgn)
let xgp_v = v(xgp)
print xgn_v xgp_v out_imbalance_ua

* park GP at VDD: only the NMOS drives OUT
alter VENH dc = 0
op
let iq_n_ma = -i(vout)*1e3
print iq_n_ma

* park GN at VSS instead: only the PMOS drives OUT
alter VENH dc = $supply
alter VENBH dc = $supply
op
let iq_p_ma = i(vout)*1e3
print iq_p_ma
.endc
.end
