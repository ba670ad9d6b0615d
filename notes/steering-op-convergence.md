# Two steering sizings left the gm bench without an operating point

While the B1 steering was sized, the gm-versus-common-mode bench lost its operating point twice:
at fast with 24-finger switches and a 3.5 um nMOS self-cascode device, and at slow_cold with that
device at 7 um and the pMOS one at 8 um. ngspice stopped with gmin and source stepping failed and
"trouble with node ibias1", which is the bias input of the closed buffer that the bench uses for
the summing-node levels.

The cause was not isolated.

The sizing that was kept (5.5 um and 10 um) found its operating point in every gm, settle, ac,
thd, offset, wake and power-down deck that was run with it.
