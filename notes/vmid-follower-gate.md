# VMID follower lost its gm through its own gate

Seen: vmid bench, typical: 639 Ohm at 100 MHz with the flipped-voltage follower, worse than the
design estimate of about 60 Ohm.
Cause: the gate of XVF1 (VRP) was the replica diode alone, run at 2 uA, so about 50 kOhm. XVF1's
gate-source capacitance (about 0.1 pF) made VRP follow VMID above a few MHz, which cut the
follower's gm in the loop.
Fix: the replica runs at 10 uA and VRP carries 1 pF of cap_cmim (XCVRP). At typical the bench
reads 31 Ohm at 100 MHz. With 1.5 pF the enable settling at slow reached 456 ns, because XCVRP
charges through the VH divider; the divider now runs at about 40 uA and VRP starts from VSS in
off, so that the replica charges it hard at enable (215 ns at slow).
