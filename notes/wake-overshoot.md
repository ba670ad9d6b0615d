# Wake-up: the output runs to VDD after HOLD falls

In the wake bench at typical (input 2.65 V, OUT from VSS), OUT goes to about 3.3 V for some 50 ns
when HOLD falls and the output stage comes out of park, then settles to 2.65 V. The row is met
(913.5 ns from PD's release to within 1 mV, 933.9 ns at fast).

During the hold the output stage is parked and the loop is open, so stage 1 and the summing nodes
sit at a limit with the input 2.65 V above OUT. Released, the output stage starts from that drive.

No fix is made yet. One way is to clamp XGN and XGP at their quiescent levels during the hold, so
that the output starts from a balanced drive.

The clamps are now built, and OUT no longer runs to VDD after the release (see
`wake-slow-summing-nodes.md`).
