* PELAD amplifier
.subckt pelad_amp VDD VSS VDDL INP INN OUT IBIAS EN EN_N HOLD HOLD_N
xin VDD VSS INP INN NB NC PB PC PS XGN XGP CCS FTM FTO FBO pelad_input
xbias VDD VSS VDDL IBIAS NB NC PB PC NS PS ABN ABP VMID EN EN_N HOLD HOLD_N EN_H ENB_H HOLD_H HOLDB_H XGN XGP pelad_bias
xcore VDD VSS XGN XGP CCS FTM FTO FBO OUT NB NC PB PC NS PS ABN ABP VMID EN_H ENB_H HOLD_H HOLDB_H pelad_core
.ends pelad_amp
