# Summing nodes held on the replica levels during the hold

Tried: during the hold, stage 1's tails were switched off and XGN and XGP were tied by
transmission gates to the replica-stack nodes of pelad_bias that sit at their quiescent levels
(the ABP and ABN stacks' middle nodes), so that the release would start from balance.

Seen: wake at typical went from 918 to 1069 ns. During the hold XGN sat at 2.9 V and XGP at
0.35 V, and XNQ, the replica node, was pulled to 2.9 V with them.

Cause: with the output pair parked and the tails off, nothing sets the summing nodes' common
level but the balance of the top sources against the bottom mirror, and their mismatch and the
gma pairs' currents leave tens of uA. The replica stacks run at 10 uA and cannot hold that, so
the nodes still went to the rails and the release took 150 ns longer to recover.

Fix: the clamps and the tail switches were withdrawn; wake is 912 ns at typical again. Holding
the summing nodes needs a reference that can sink and source about 0.1 mA, which is not built.

Such a reference is now built: a unity-follower pair for each node, at 0.4 mA in the hold only
(see `wake-slow-summing-nodes.md`).
