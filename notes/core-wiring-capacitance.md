# Core wiring: 2.25 pF with every trunk at the left edge

The first drawing that passed DRC and LVS ran each net's vertical trunk at the left edge of the
core, so every channel track ran from there to its devices. Magic extracted 2.25 pF of wiring,
with 203 fF on XGN, 266 fF on FB2 and 287 fF on OUT, against the 50 fF and 100 fF estimates of
spice/pelad_core.spice.

The gma devices now sit on the left and the FVF and output devices on the right in both rows, the
capacitors above in the same order. A net on one track needs no trunk, and a net on several tracks
gets a metal5 trunk at the middle of its own taps, clear of the metal4 taps. Track spacing went
from 0.5 to 0.8 um. The wiring came to 1.68 pF. With the mirror devices drawn at the schematic's
finger widths (M2T's 70 fingers of 2 um make the NMOS row longer) it is 1.82 pF, with XGN 98 fF,
XGP 105 fF, GN 87 fF, GP 138 fF, FB2 188 fF and OUT 200 fF.
