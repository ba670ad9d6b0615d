* pelad_amp: the whole PELAD amplifier: input stage (B1), bias (B5) and the core.
* Hand-written SPICE level above the leaf cells; ports are the macro's pins (the architecture,
* Pins of the macro). The sequencer drives EN, EN_N, HOLD, HOLD_N and reads back nothing.
.subckt pelad_amp VDD VSS VDDL INP INN OUT IBIAS EN EN_N HOLD HOLD_N
xin VDD VSS INP INN NB NC PB PC XGN XGP CCS pelad_input
xbias VDD VSS VDDL IBIAS NB NC PB PC ABN ABP VMID EN EN_N HOLD HOLD_N EN_H ENB_H HOLD_H HOLDB_H pelad_bias
xcore VDD VSS XGN XGP CCS OUT NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H pelad_core
.ends pelad_amp
