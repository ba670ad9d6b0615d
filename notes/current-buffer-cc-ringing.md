# Cc of 2 pF rang through the bottom folding node

Seen: with the diamond-driven VMID, the buffer still oscillated near 100 MHz at the 2.65 V level
(10 pF), with FBO, the bottom folding node on the output side, swinging 1.3 V and CCS 0.36 V.

Cause: Cc (GN to CCS) is the current buffer of the inner loop; its current reaches XGP through
the bottom mirror and its cascode. With the folding currents raised for the gma pairs, the
mirror's node capacitance and the cascode's current left that path too slow for 2 pF of Cc.

Fix: Cc 0.5 pF, with 6 pF on each summing node (CXN, CXP) to keep the local active loops damped.
At typical the step is then quiet at 2, 10 and 20 pF and settling is 42 ns.
