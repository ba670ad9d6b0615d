# The ac bench at nine levels: lost operating points and a real notch

Seen: with the ac deck run at nine levels on trial circuits of the input stage, two kinds of
level gave no margin.

- Some levels found no operating point. The log showed "singular matrix: check node
  xamp.xcore.rmc", dynamic and true gmin stepping and source stepping failed, the transient
  fallback stopped on a small time step, and the .ac was aborted. wrdata then wrote the previous
  level's plot again, so two level files were identical (1.4 and 1.65 V at tt, 3.0 V, -40 C). The
  same deck with its levels in another order converged at those levels.
- The post script stopped with "|T| jumps 20.4 dB between 164 and 172 MHz" at slow, 1.9 V. This is
  a real notch: |T| falls from -48 to -69 dB and the phase turns by 180 deg between two points,
  from a zero pair close to the jw axis, and it moves with the circuit (-85 dB at 237 MHz at
  ff 3.0 V 105 C, 2.65 V, on another trial). A 20-dB step so far below 0 dB bears on no crossing.

Cause: the first is the operating point of a buffer whose nodes are held only by off devices at
some corners (the note on the fit's operating point); each level starts from scratch, and nine
levels give it nine chances. The second is the extractor's guard against the pivot fault of the
broken loop (the note on the broken-loop ac), which took every jump for a solver fault.

Fix: the ac deck sets `rshunt=1e12 itl1=1000`, as the fit, wake, gma and vmid decks do, and the
trial that had failed at four levels then converged at all nine. `loop_margins` lets through a
jump whose two points both lie below -40 dB, and still fails on one above it; the extractor tests
check both, and a notch 70 dB deep at 170 MHz that leaves the margin as a fine grid gives it. An
ngspice error voids the run in signoff, so a level that loses its operating point fails the bench
rather than repeating the level before it.
