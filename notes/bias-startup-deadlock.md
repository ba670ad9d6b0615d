# Bias: a cascode on the PB branch would have made a start-up loop

Seen: in review of the first bias netlist, before it was simulated.
Cause: the NB unit that feeds the PB diode was cascoded at NC, but NC is made from a PB unit.
With NC at 0 V the PB branch carries nothing, PB sits at VDD and the NC branch stays off: a
second stable state at zero current.
Fix: the NB unit feeding PB is not cascoded (cells/pelad_bias.spice); nothing in the bias is
then self-biased, and every line starts from IBIAS alone.
