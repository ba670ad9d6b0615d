* pelad_core: the core to be drawn as one layout: B2 (FVFs, floating pair), B3 (output pair),
* the two active-feedback transconductors (B4) and the compensation network.
* Hand-written SPICE level above the leaf cells (the architecture, Signal path and the four parts
* of the compensation). Element values come from the nodal sizing model (model/smallsignal.py).
* Until the core is drawn it carries estimated wire loads (CW*), the only ideal elements here.
.subckt pelad_core VDD VSS XGN XGP CCS OUT NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H
xfvf VDD VSS XGN XGP GN GP NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H pelad_fvf
xout VDD VSS GP GN OUT pelad_out
* gma1 (PMB): one unit, OUT -> Ca1 -> FB1, current into XGP
xgma1 VDD VSS FB1 XGP NB NC PB PC HOLD_H HOLDB_H pelad_gma
* gma2 (PMP): four units in parallel, OUT -> Ca2 -> FB2, current into XGN
xgma2a VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2b VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2c VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2d VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
* --- compensation network (cap_cmim about 1.5 fF/um2 plus fringe; rsil about 7 Ohm/sq)
XCc GN CCS cap_cmim w=18u l=18u m=1 ; Cc 0.5 pF: current buffer into CCS, sets C_X (part 1)
XRm XGP RMC VSS rsil w=1u l=70u m=1 b=0 ; Rm 500 Ohm (part 2)
XCm RMC GP cap_cmim w=18u l=18u m=1 ; Cm 0.5 pF
XCa1 OUT FB1 cap_cmim w=25u l=25u m=1 ; Ca1 1 pF (part 3)
XCB1 FB1 VSS cap_cmim w=25u l=25u m=1 ; CB1 1 pF, the designed capacitor at FB1
XCa2 OUT FB2 cap_cmim w=25u l=25u m=1 ; Ca2 1 pF (part 4)
* --- estimated wire loads until the core is drawn (ideal capacitors, marked as such)
CWXGN XGN VSS 50f ; estimated wire load
CWXGP XGP VSS 50f ; estimated wire load
CWGN GN VSS 50f ; estimated wire load
CWGP GP VSS 50f ; estimated wire load
CWOUT OUT VSS 100f ; estimated wire load
.ends pelad_core
