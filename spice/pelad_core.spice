* PELAD core
.subckt pelad_core VDD VSS XGN XGP CCS FTM FTO FBO OUT NB NC PB PC NS PS ABN ABP VMID EN_H ENB_H HOLD_H HOLDB_H
xfvf VDD VSS XGN XGP GN GP NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H pelad_fvf
xout VDD VSS GP GN OUT pelad_out

* active-feedback transconductors, folded into stage 1
xgma VDD VSS FB1 FB2 VMID FTM FTO CCS FBO NS PS HOLD_H HOLDB_H pelad_gma

* current buffer and damping of the summing nodes
XCc GN CCS cap_cmim w=22.4u l=22.4u m=1 ; Cc 0.75 pF: with CXN, keeps the PMP local loop above 45 deg at fast, 2 pF
XCXN XGN VSS cap_cmim w=68.3u l=68.3u m=1 ; CXN 7 pF
XCXP XGP VSS cap_cmim w=63.2u l=63.2u m=1 ; CXP 6 pF

* Rm-Cm across FVF1
XRm XGP RMC VSS rsil w=1u l=70u m=1 b=0 ; Rm 500 Ohm
XCm RMC GP cap_cmim w=18.2u l=18.2u m=1 ; Cm 0.5 pF

* PMB: Ca1 into gma1, RB1 to VMID
XCa1 OUT FB1 cap_cmim w=25.8u l=25.8u m=1 ; Ca1 1 pF: PMB carries part of Ceff, which lifts the output pole at 20 pF without loading FB2
XCB1 FB1 VMID cap_cmim w=25.8u l=25.8u m=1 ; CB1 1 pF
XRB1 FB1 VMID VSS rsil w=1u l=142.9u m=1 b=0 ; RB1 1000 Ohm

* PMP: Ca2 into gma2, RB2 to VMID
XCa2 OUT FB2 cap_cmim w=51u l=51u m=1 ; Ca2 3.9 pF
XRB2 FB2 VMID VSS rsil w=4u l=66.8u m=1 b=0 ; RB2 117 Ohm, gma2 RB2 about 0.75: the PMP loop stays damped at fast, 2 pF

.ends pelad_core
