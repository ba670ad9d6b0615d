# Wake-up: the output runs to VDD after HOLD falls

Seen: wake bench at typical (input 2.65 V, OUT from VSS): when HOLD falls and the output stage
comes out of park, OUT goes to about 3.3 V for some 50 ns, then settles to 2.65 V; the row is met
(913.5 ns from PD's release to within 1 mV; 933.9 ns at fast).
Cause: during the hold the output stage is parked and the loop is open, so stage 1 and the summing
nodes sit at a limit with the input 2.65 V above OUT; released, the output stage starts from that
drive.
Fix: not made yet. One way: keep the summing nodes at their quiescent levels while parked (clamp
XGN and XGP during the hold), so that the output starts from a balanced drive.
