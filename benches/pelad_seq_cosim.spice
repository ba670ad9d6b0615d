* PELAD sequencer in d_cosim

* The bridges refer to ground, and VDDL and VSS are ports only to match the macro's pins. vddl is
* the bench's .param, and none is set here, so that the bench's value is never overridden.
.subckt pelad_seq_cosim VDDL VSS PD CLK EN EN_N HOLD HOLD_N READY
* include the d_cosim card from make seq
* The card names the vvp by its absolute path, because ngspice hands sim_args to Icarus as written
* (lowered in case) and does not expand $ROOT there.
.include ../build/rtl/pelad_seq_model.spice

* bridge the inputs at vddl/2
a_in [PD CLK] [pd_d clk_d] pelad_seq_in
.model pelad_seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)

* give the reset an edge at start-up
* A PD that is high from time zero gives Icarus no posedge, and every flip-flop stays unknown. PD
* therefore passes through an AND with a signal that rises at 10 ps.
v_start start 0 pwl(0 0 10p {vddl})
a_start [start] [start_d] pelad_seq_in
a_pd [pd_d start_d] pd_rtl pelad_seq_and
.model pelad_seq_and d_and(rise_delay=1p fall_delay=1p)

* run the RTL, ports in declaration order
a_rtl [pd_rtl clk_d] [en_d en_n_d hold_d hold_n_d ready_d] pelad_seq_rtl

* bridge the outputs with 0.2 ns edges
a_out [en_d en_n_d hold_d hold_n_d ready_d] [EN EN_N HOLD HOLD_N READY] pelad_seq_out
.model pelad_seq_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.2n t_fall=0.2n)
.ends pelad_seq_cosim
