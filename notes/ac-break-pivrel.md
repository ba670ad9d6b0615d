# The broken-loop ac read wrong above 10 MHz

On the extractor tests' RLC deck, a loop broken by a large inductor (1 GH, also 1 kH) and fed
through a large capacitor (1 F, also 1 mF) was swept from 100 Hz to 10 GHz. Above about 10 MHz
v(out) was wrong by orders of magnitude, and ngspice gave no warning.

The matrix of such a break spans many decades. With ngspice's default pivot tolerance (pivrel) the
solver picked pivots that lost the small entries.

The decks with the break (the RLC test deck, ac, ac_comp_removed and localloop) set
`.option pivrel=0.1`. The RLC loop gain then matched its exact transfer function within 1e-8. The
ac post script also fails when |T| jumps by more than 20 dB between neighbouring points, which
catches this kind of result.
