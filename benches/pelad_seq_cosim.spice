* pelad_seq_cosim: the wake-up sequencer rtl/pelad_seq.sv run in ngspice through d_cosim (Icarus).
* The architecture, Modes and the wake sequence. Build first: make seq (rtl/seq.mk), which writes
* build/rtl/pelad_seq.vvp and its .model card build/rtl/pelad_seq_model.spice.
*
* The bridges are ideal elements referred to ground: VDDL and VSS are ports so that the block has
* the logic macro's pins. The bench sets the logic supply as .param vddl (a deck's default 1.2,
* a corner's value under signoff); this file sets none, so that no second definition can override
* the bench's. Inputs switch at vddl/2; outputs swing 0 to vddl with 0.2 ns edges (the bridges'
* default is 1 ns edges).

.subckt pelad_seq_cosim VDDL VSS PD CLK EN EN_N HOLD HOLD_N READY
* the d_cosim card, pelad_seq_rtl, included by a path relative to this file. It names the vvp by
* its absolute path, since ngspice hands sim_args to Icarus as written (lowered in case) and does
* not expand $ROOT there. Tried: ngspice by hand from the project root and from a scratch folder,
* and signoff sim, which inlines the card and links the vvp into its run folder as ./cosimN.
.include ../build/rtl/pelad_seq_model.spice

* 1.2 V logic in: one threshold at vddl/2, no undefined band
a_in [PD CLK] [pd_d clk_d] pelad_seq_in
.model pelad_seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)

* Time zero: d_cosim hands Icarus the inputs' levels before the module's processes wait on them,
* so a PD high from time zero makes no posedge, and with the clock stopped every flip-flop stays
* x (seen: EN_N and HOLD_N at 0 V until the first CLK edge). The flip-flops' reset is a level;
* to give the RTL its edge, PD reaches the module through an AND with a start-up signal that is
* low at time zero and high from 10 ps on. Nothing else sees it.
v_start start 0 pwl(0 0 10p {vddl})
a_start [start] [start_d] pelad_seq_in
a_pd [pd_d start_d] pd_rtl pelad_seq_and
.model pelad_seq_and d_and(rise_delay=1p fall_delay=1p)

* Icarus runs the module; ports by declaration order: inputs PD CLK, outputs EN EN_N HOLD HOLD_N READY
a_rtl [pd_rtl clk_d] [en_d en_n_d hold_d hold_n_d ready_d] pelad_seq_rtl

* 1.2 V logic out: 0 / vddl, 0.2 ns edges set here
a_out [en_d en_n_d hold_d hold_n_d ready_d] [EN EN_N HOLD HOLD_N READY] pelad_seq_out
.model pelad_seq_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.2n t_fall=0.2n)
.ends pelad_seq_cosim
