# Bias: a cascode on the PB branch would have made a start-up loop

This was found by reading the first bias netlist, before it was simulated.

The NB unit that feeds the PB diode was cascoded at NC, but NC is made from a PB unit. With NC at
0 V the PB branch carries nothing, PB sits at VDD and the NC branch stays off, which is a second
stable state at zero current.

The NB unit feeding PB is not cascoded (pelad_bias). Nothing in the bias is then self-biased, and
every line starts from IBIAS alone.
