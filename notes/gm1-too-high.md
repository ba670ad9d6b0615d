# gm1 of 1.6 mS put the main loop's crossover on the local pair

At typical, 10 pF, with the damping capacitors in place, the buffer still rang at about 100 MHz.

The first input pairs (100u/1u and 260u/1u at 60 uA a side) gave gm1 of about 1.6 mS and a
main-loop crossover near 120 MHz, at the frequency of the local loops' pole pair.

The pairs run in strong inversion (16u/2u, 60u/2u) with 1:3 tail steering. gm1 is 0.57 to
0.73 mS over 0.65 to 2.65 V (gm-versus-common-mode run at typical), and the main-loop UGB is
42 MHz at 10 pF.
