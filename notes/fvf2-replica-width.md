# The narrow replica of FVF2's follower

Seen: with the followers at 450 uA and the replica stacks at 20 uA, the floating PMOS carried 254
of the pair's 343 uA at fast and 3.6 V (252 of 335 uA at slow_cold), against a design share of
about one half. Its Vdsat then held the pair's saturation margin between -0.02 and +0.01 V at
fast, however the other replicas were set.

Cause: XMR5, the replica of M21 in the ABP stack, was 1.07 um wide at M21's current density,
against M21's 6 um fingers. At the same current density a narrow NMOS of this kit has a lower
Vgs, by 62 mV at fast and 38 mV at typical for 1.07 um, and by 28 to 66 mV up to 3.2 um. Below
1 um the shift changes sign from one corner to another. ABP then sat that much low, and the
floating PMOS was overdriven by the same amount.

Fix: XMR5 is one 6 um finger of M21 at M21's current density. XMY2's 13 PB units give 130 uA,
of which 20 uA go to XMR6 and 110 uA down the stack, and XMR4 follows it at 22 um. The floating
pair's two currents now split evenly (165 and 139 uA at typical, 164 and 179 uA at fast and
3.6 V). This is the rule of the core bench's replicas ("Core bench: narrow replicas read half the
quiescent current"), now applied in pelad_bias too. XMR2, the replica of M11, stays narrow
(3.56 um against 20 um fingers) because its Vgs stays within 20 mV of M11's at every corner.
