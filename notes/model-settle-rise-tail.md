# The model's rising edge lost its match with the transistors' tail

Seen: model bench at typical, after the steering rework: the transistors' rising step to 2.15 V
settled in 21.9 ns and the model's in 38.3 ns (75 %, against the model_settling row's 15 %). The
falling step agreed within 12 % (38.1 against 43.3 ns).

Cause: after 25 ns the transistors' rising edge leaves a slow tail of +0.66 to +0.96 mV that
peaks at 40 ns, just inside the 1 mV band, so its settling time is read before the tail. The
model's edge crosses the band last at 38 ns on a ringing of -3.3 to -2.1 mV. The two records
differ by about 1.5 mV at 30 ns, but the band's edge turns that into a factor of two. The model
also slews about a third slower in the first 10 ns (-425 against -287 mV of error): its input
pairs take their tails from the dc two-gate sweep, while the transistors' tail nodes, with the
wider steering switches on them, charge through the pairs on the 1 ns edge. gma2's tail is not
the limit (1.5 times the tail gave 38.4 ns).

Fix: none yet. The row stays listed in the pending list with its figure. A model of the tail
nodes' charge and of the slow tail's pole and zero is the next step.
