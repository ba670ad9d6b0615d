# Steering that never overlaps, with larger pairs: not taken into the buffer

Tried: B1 with each steering reference made from a replica of one switch finger over a triode
device that tracks the tail's saturation voltage, wide switches in weak inversion steering 1:2,
and input pairs of 1008 um2 (nMOS 168u/6u) and 600 um2 (pMOS 240u/2.5u) for sigma(Vos,n - Vos,p)
of 0.41 mV. On its own bench the windows never overlapped at any corner and gm1 stayed within
8.8 to 11.1 % over 0.65 to 2.65 V at all four corners (gm1 0.86 to 1.20 mS at 1.65 V), the
cascodes kept at least 122 uA, and the stage drew about 0.93 mA besides gma2's folding current.

Seen: in the buffer it rang (84 MHz, 0.7 V peak to peak at 1.65 V, typical). Its gm1 near 1 mS
leaves gma2 at about 6 gm1, with no margin for the folding-node poles, and the INN-side gates put
2.8 pF (nMOS) and 1.8 pF (pMOS) of gate on OUT. R1 fell to 1.1 to 4.5 MOhm, since the top
sources carry gma2's 0.35 mA a side. Its references alone, moved into the first circuit's B1 with
its small pairs and 1:3 mirrors, made gm1 vary by 35 % at typical and lose its operating point at
slow_cold, since the windows are set for the larger pairs' Vgs.

Fix: none yet. The buffer keeps the first circuit's B1 (gm1 about 0.68 mS, flatness 15.9 % at
typical and 39.6 % at slow_cold), with its folding sources raised to 670 uA for the gma pairs.
The gm1_flatness row stays listed. A steering that holds gm1 flat needs the pairs and the
compensation sized together, on the fitted model.
