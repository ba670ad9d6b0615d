# gm1 flatness lost at slow with the gma servo

Seen: with the gma tail servo in place the gmcm bench gave gm1_flatness 16.2 % at slow (row:
15 %), against 14.35 % before, while fast fell to 12.2 %. gm1 at slow was 0.523 mS at 1.65 V and
0.439 mS from 2.3 to 2.65 V, where the nMOS pair runs alone on both steered tails.

Cause: the gmcm bench now carries the real gma pairs and their servoed folding current in place
of fixed 350 uA sources, and the bench had also lost the input stage's PS port (it did not run
at all until the port was added). With today's folding currents the nMOS pair's gm at full steer
is 16 % under the mid value at slow and 12 % over it at fast, so the high steering mirror's
ratio (3:7) had room only on one side.

Fix: XMSH2's fingers were widened from 4 to 4.4 um (3:7.7), which puts 8 % more of the pMOS tail
into the nMOS pair at full steer. On copies of the gmcm run, gm1_flatness is then 11.3 % at typ,
14.7 % at slow, 12.0 % at slow_cold and 14.3 % at fast; 4.34 um gave 14.9 % at slow and
4.46 um 14.6 % at fast. The window between slow and fast is about 0.5 um of finger width wide,
so the row holds with little margin.
