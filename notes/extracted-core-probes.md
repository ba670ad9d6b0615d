# Benches that probed the core's devices by instance path

With the drawn core in signoff/pelad.toml (`parasitics = "c"`), the core reaches the benches as
Magic's flat netlist. Its devices are renumbered (X0 to X406), every finger is a device of its
own (the output PMOS is 60 devices of 10 um), and about half of the fingers are written with
drain and source the other way round. Shorted dummies are present as devices, and each carries the
diffusion area of its whole net. Net names survive, and an inner net of a cell is joined by an
underscore (xfvf_d2). Every probe of the form `@n.xamp.xcore.xout.xmno...` and every `alter` of
`c.xamp.xcore.xca1.c1` therefore named nothing, and ngspice stopped on it.

The benches outstage, localloop and ac_comp_removed now name devices by role, and
benches/run_deck.py finds each role by its kind and terminal nets (model/netlist.py, ROLES).
Currents are summed over the fingers. The kit's PSP reports every operating-point figure for the
device as it conducts, whichever way round it is written (checked with a finger and its swapped
twin, which print the same ids, vds, vdsat, gm and capacitances), so the sums need no sign. The
noise groups and the model fit find devices the same way, and the fit turns a finger that is
written the other way round by its terminals' voltages before it assigns cgs and cgd.
