# gma2 tail short by 13 %

Seen: gma bench, typical: the gma2 tail carried 611 uA instead of 700 uA, and gma2 read 5.8 mS.
Cause: the tail was drawn as 140u/1u in 14 fingers of 10 um, while the NB unit it mirrors is one
finger of 2 um. The narrow unit has a different threshold and current density, so the 70:1
ratio did not hold.
Fix: the tail is 70 fingers of 2 um (cells/pelad_gma.spice), the unit's own finger. The tail now
carries 696 uA at typical and gma2 reads 6.37 mS.
