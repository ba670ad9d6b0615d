# Via pads under the minimum metal area

The first drawing failed DRC with 134 errors of M2.d and 284 of M3.d (minimum metal area
0.144 um2) on the pads of the via stacks.

The pads were 0.36 um squares (0.130 um2). They are now 0.39 um squares (0.152 um2), which stay
under the 0.39 um width at which the wide-metal spacing rule begins.
