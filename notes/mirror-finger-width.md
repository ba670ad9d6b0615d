# Mirror devices drawn at other finger widths than the schematic's

The first drawing chose its own finger counts for tall or long devices: M2T as 14 fingers of
10 um (the schematic has 70 of 2 um), M1T as 8 of 10 um (10 of 8 um), MB1 as 6 of 10 um (3 of
20 um) and M12 as 3 of 10 um (2 of 15 um). LVS merges parallel fingers, so it matched.

The tails and current sources are mirrors of the 2 um NB and 8 um PB units, and a finger of
another width has another threshold, so the extracted core would have simulated other currents
than the schematic. Every device is now drawn with the schematic's fingers. MB1's 20 um fingers
then reach 22 um from the substrate tie under the NMOS row, over the 20 um of LU.b, so a second
tie runs above the row.
