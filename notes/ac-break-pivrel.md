# The broken-loop ac read wrong above 10 MHz

Seen: on the extractor tests' RLC deck, a loop broken by a large inductor (1 GH, also 1 kH) and
fed through a large capacitor (1 F, also 1 mF), swept from 100 Hz to 10 GHz: v(out) was wrong by
orders of magnitude above about 10 MHz, and ngspice warned of nothing.
Cause: the matrix of such a break spans many decades; with ngspice's default pivot tolerance
(pivrel) the solver picked pivots that lost the small entries.
Fix: `.option pivrel=0.1` in the decks with the break (tests/cases/post_rlc.sp, benches/ac.sp,
benches/ac_comp_removed.sp); the RLC loop gain then matched its exact transfer function within
1e-8 (tests/test_post.py). benches/post_ac.py also fails when |T| jumps by more than 20 dB between
neighbouring points, which catches this kind of result.
