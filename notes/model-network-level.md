# One network for both edges of the model's settle record

Seen: with VMID and the two-gate tails in the model, the step to 2.15 V still took 38.9 ns
against 33.4 ns for the transistors at typical (17 %, above the model_settling row's 15 %); the
step to 1.15 V took 42.4 ns against 40.6 ns.

Cause: every edge ran on the network fitted at 1.65 V. The last millivolts of an edge settle
with the small-signal network of the level where the edge ends, and between 1.65 V and 2.15 V the
steering moves 240 uA into the nMOS pair, which changes both pairs' gm, the folding cascodes'
currents and the tail nodes. The large-signal elements carry only part of that.

Fix: the fit deck also takes the operating point at the levels where the settle deck's edges
end (1.15 and 2.15 V), and each edge runs on the network of its own final level, starting at rest
before the edge. The rising step then took 34.5 ns and the falling one 43.0 ns (3.5 % and 5.9 %).
