# EXTBlock too close to the rsil guard rings

The first drawing of the core failed the kit's DRC with 12 errors of EXTB.c (EXTBlock space to
pSD at least 0.31 um), at the ends of Rm, RB1 and RB2.

Magic's rsil generator draws a p+ guard ring (guard 1, its default) whose pSD comes within 0.31 um
of the resistor's EXTBlock at the contact heads. The guard ring is not needed for the resistor, and
the core's substrate ties are the strip along the NMOS row.

The resistors are drawn with guard 0. Their body is then the substrate, which is VSS through that
strip, as the schematic's third terminal says.
