post_rlc known-answer deck
* Known-answer deck for benches/post_settle.py and benches/post_ac.py (hand-written).
* It writes the files the settle and ac benches write, with the same control-block pattern,
* from networks whose answers are known in closed form (tests/test_post.py computes them):
*   settle.txt      time v(src) v(out): PWL behind 50 Ohm into a series RLC, 1 ns edges
*   ac_<L>.txt      frequency, complex v(out), complex v(inn): a three-pole amplifier, loop broken
*                   by a large C from the ac source into inn and a large L from out back to inn
*   step_<L>.txt    time v(src) v(out): the same amplifier as a unity-gain buffer, 10 mV step
* L = 0.65, 1.65, 2.65 V; gm of the amplifier scales with L, so the three levels differ.

* --- settle: 50 Ohm, L = 25 nH, C = 10 pF: w0 = 2e9 rad/s, zeta = (R/2) sqrt(C/L) = 0.5
Vset src 0 pwl(0 0.65 200n 0.65 201n 1.65 401n 1.65 402n 0.65 602n 0.65 603n 1.15
+ 803n 1.15 804n 2.15 1004n 2.15 1005n 1.15 1205n 1.15 1206n 1.65 1406n 1.65 1407n 2.65
+ 1607n 2.65 1608n 1.65)
Rs src mid 50
Ls mid out 25n
Cs out 0 10p

* --- amplifier: A(s) = gm R1 / ((1 + s R1 C1)(1 + s R2 C2)(1 + s R3 C3)), out = A (inp - inn)
*     at L = 1.65: gm = 1 mS, A0 = 1e4, gm/C1 = 2 pi 100 MHz; poles 2 and 3 at 200 MHz, 1 GHz
.param lev=1.65
.param gm={1m*(1+0.25*(lev-1.65))}
.subckt amp3 inp inn o gm=1m
G1 0 n1 inp inn {gm}
R1 n1 0 10Meg
C1 n1 0 1.5915494p
E2 n2a 0 n1 0 1
R2 n2a n2 1k
C2 n2 0 0.79577472p
E3 n3a 0 n2 0 1
R3 n3a n3 1k
C3 n3 0 0.15915494p
E4 o 0 n3 0 1
.ends

* broken loop for .ac. With ngspice's default pivrel (1e-3) the sparse solver keeps the pivots it
* chose at the sweep's first frequency, and with Cbig and Lbig this large v(aout) came out wrong by
* orders of magnitude above about 10 MHz (a sweep from 100 Hz to 10 GHz; 1 mF and 1 kH did no
* better); pivrel = 0.1 gave T within 1e-8 of A(s) everywhere.
.option pivrel=0.1
Vinp inp 0 dc {lev}
Vac acs 0 dc 0 ac 1
Cbig acs inn 1
Lbig aout inn 1Meg
Xol inp inn aout amp3 gm={gm}

* closed-loop buffer for the step
Vstep ssrc 0 pwl(0 {lev} 50n {lev} 51n {lev+0.01})
Xcl ssrc sout sout amp3 gm={gm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1808n 0 20p
wrdata settle.txt v(src) v(out)
foreach l 0.65 1.65 2.65
  alterparam lev=$l
  reset
  ac dec 20 100 10G
  wrdata ac_{$l}.txt v(aout) v(inn)
  tran 50p 500n 0 50p
  wrdata step_{$l}.txt v(ssrc) v(sout)
end
.endc
.end
