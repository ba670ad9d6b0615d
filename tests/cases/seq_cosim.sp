* seq_cosim: the sequencer through d_cosim, a release and a reset with the clock stopped
* Drives benches/pelad_seq_cosim.spice (build it first: make seq) and writes seq_cosim.txt in the
* folder ngspice runs in; tests/test_seq_cosim.py judges the waveforms.
*
*   0 ns      PD high, CLK running (50 MHz, rising edges at 10 ns + k 20 ns)
*   105 ns    PD falls between two edges: EN and HOLD rise at the second edge after it (130 ns),
*             HOLD falls 40 cycles later (930 ns), READY nine cycles after that (1110 ns)
*   1205 ns   PD rises with the clock running: reset
*   1305 ns   PD falls again: a second hold from 1330 ns
*   1690 ns   the last clock edge: CLK stops low (85 pulses)
*   1745 ns   PD rises in the middle of the second hold, the clock stopped: reset at once

.param vddl=1.2
.param tck=20n

.include ../../benches/pelad_seq_cosim.spice

vddl vddl 0 {vddl}
vss vss 0 0
vpd pd 0 pwl(0 {vddl} 105n {vddl} 106n 0 1205n 0 1206n {vddl} 1305n {vddl} 1306n 0 1745n 0 1746n {vddl})
vclk clk 0 pulse(0 {vddl} 10n 0.1n 0.1n {tck/2-0.1n} {tck} 85)

xseq vddl vss pd clk en en_n hold hold_n ready pelad_seq_cosim

.control
set num_threads=1
tran 0.05n 1800n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata seq_cosim.txt v(pd) v(clk) v(en) v(en_n) v(hold) v(hold_n) v(ready)
.endc
.end
