# Unity-gain bandwidth: four attempts

The ugb row asks 40 MHz at 10 pF at every corner; the phase_margin row asks 55 deg from 2 to
20 pF. Both stay listed.

1. First circuit (gma units into the summing nodes): 34.2 MHz at typical, 24.5 MHz at slow; the
   local loop through gma2 rang at fast, 2 and 5 pF.
2. Reworked core (one gma cell into B1's folding nodes, VMID driven, Cc 0.5 pF, CXN and CXP
   6 pF, Ca2 3 pF, RB2 167 Ohm): stable at 2, 10 and 20 pF at typical, settling 42 ns, but the
   fitted model gives 24.9 MHz at typical and 16.4 MHz at slow (make fit). Ca2 of 2 pF raised
   typical to 33 to 39 MHz and cut the margin at 20 pF to 37 to 47 deg.
3. Stage 1's tails raised from 120 to 200 uA (gm1 1.05 mS at typical): 41 MHz at typical in the
   model but an unstable pair at 2 pF (margin -4 deg), and 26.7 MHz at slow, where gm1 falls to
   0.83 mS at the ends of the range. The sizing search on the fitted models of all four corners
   (model/size.py, 184 evaluations, seed 1) found no network meeting both rows: its best point
   gives 28 MHz and 37.7 deg.

The limit is the architecture's own trade (the architecture, Sizing arithmetic): gma2/gm1 of
about 6 leaves no room for the extra poles of the folding nodes and the FVFs, and gm1 falls by a
third at slow while RB rises with temperature. The input stage went back to 120 uA tails.

4. Non-overlapping steering, FVF followers at 450 uA and RB2 117 Ohm with Ca2 3.9 pF (the note
   'The PMP loop rang at fast, 2 pF'): the step at fast, 2 pF no longer rings, and the margin
   from 2 to 20 pF is 42.7 deg at worst (fast, 20 pF), 51.7 at slow_cold and 54.9 at typical,
   both at 20 pF. The UGB at slow fell to 15.4 MHz, because without the windows' overlap gm1 at
   slow is 0.46 to 0.56 mS (the note 'Non-overlapping steering made settling at slow 69 ns').
