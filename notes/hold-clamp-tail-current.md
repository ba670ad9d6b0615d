# Hold clamps: tail current, and kicks on the bias lines at the release

The hold clamps in pelad_bias are two unity followers. An NMOS pair holds XGN on a copy of Y2, and a
PMOS pair holds XGP on a copy of Z2. Each runs only while HOLD_H is high. Outside the hold every
node of the clamps is at a rail.

## First cut: 0.2 mA tails

Seen: wake at slow went from 1007.8 to 922.4 ns. In the hold, though, XGN sat at 1.09 V against
Y2 at 2.16 V, and OUT still reached 2.998 V (VDD 3.0 V) for some 30 ns after the release.

Cause: with the inputs 2.1 V apart, the nMOS pair and its steered tail draw the top folding node
down, and the mirror sinks more from the bottom one. The floating NMOS keeps its current from XGN
to XGP, so XGN must be given 0.2 to 0.25 mA to stay near its level. A 0.2 mA tail gives at most
0.18 mA, so XGN fell until the floating pair went into triode.

Fix: 0.4 mA tails. In a DC run of the hold at every corner, with the input at 2.65 V and OUT at
0.57 V, and also with the input at 0.65 V and OUT at 2.9 V, both nodes stay within 0.06 to 0.13 V of
their levels.

## Second cut: the clamps on Y2, Z2, NB and PB

Seen: OUT now rose without overshoot, to 4 mV short of its final value within 40 ns of the release
at slow, but took another 60 ns to come within 1 mV (wake 929.6 ns at slow).

Cause: the clamps took their levels from Y2 and Z2 and their tails from NB and PB. When the tails
opened at the release, charge through the gate capacitance of the pairs and tails moved NB by
+56 mV, PB by -26 mV, Z2 by -233 mV and ABN by -265 mV. Those lines recovered with a time
constant of about 30 ns, and every bias current in the amplifier moved with them.

Fix: each clamp has its own copy of Y2 or Z2 (the same devices at the same currents as XMR4 and
XMR5, or XMR1 and XMR2) and its own tail diode, each fed from NB or PB through a switch in its
drain. The copies are within 5 mV of Y2 and 20 mV of Z2 at slow and fast. The only load left on
the shared lines is the gates of a few bias units.

## Third cut: a floating common source stalled the outstage bench

Seen: the outstage bench, which keeps HOLD low, ran for more than 20 minutes without a result. It
stalled in gmin stepping at the first points of its supply sweep. Before the clamps it ran in
under 2 minutes.

Cause: outside the hold the tails were opened by series switches, which left each pair's common
source, the tail's source and the tail bias line floating. Each of those nodes was held only by a
pair device in subthreshold, with its gate on a summing node.

Fix: the series switches were taken out. Each tail is turned off by its own bias diode's line,
which is held at its rail outside the hold, and each copy goes to a rail too. The XGN pair's common
source is held at VDD, and the XGP pair's common source at VSS, so the pair device on the summing
node is off with its gate on that node. For that, the XGP pair's wells moved from its common source
to VDD. Its common source then sits 1.35 V above XGP at slow_cold, which leaves the tail 0.73 V. The
outstage bench runs in 95 s again, and its figures are unchanged to the last digit.
