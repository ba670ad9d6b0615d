# gma2 tail short of the servo at slow_cold

Seen: gma bench, slow_cold: each gma2 tail finger carried 9.04 uA against 9.37 uA in the NS
diode that it mirrors (3.5 % short), and gma2 RB2 read 4 % under its typical value.
Cause: the NS diode sat at its own Vgs (0.96 V) while the tail's drain T2 is VMID less the
pair's Vgs (0.61 V at 3.0 V and -40 C), so channel-length modulation cut the tail.
Fix: the NS unit's drain is held at the pair's source level by two gma2 pair fingers on VMID
(XSNP), and a follower (XSNF) closes the diode from above, so the NS line has headroom over that
level. The tail then mirrors within 0.1 % at every corner, and gma2 RB2 stays within -2.3 to
+0.9 % of its typical value.
