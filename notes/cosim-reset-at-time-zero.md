# The sequencer came up unknown with PD high from time zero

In the co-simulation test, with PD high from t = 0 and the clock stopped, every flip-flop of the
sequencer stayed unknown, and EN_N and HOLD_N sat at 0 V until the first clock edge.

The flip-flops reset on `posedge PD`. d_cosim hands Icarus the inputs' levels before the module's
processes wait on them, so a PD that is already high at time zero is no edge. In the chip the
reset is a level and holds from power-up.

In the co-simulation wrapper, PD reaches the module through an AND with a start-up signal that is
low at time zero and high from 10 ps, the edge that a power-up gives. The RTL is unchanged. The
sequencer's own Icarus bench and reset test (later work) must show the reset without this help.
