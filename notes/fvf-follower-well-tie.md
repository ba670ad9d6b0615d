# Latch-up rule in M11's well after the followers were widened

With the schematic's new followers (M11 80 um in 4 fingers, M21 24 um in 4 fingers) the drawn core
failed the kit's DRC once, with one error of LU.a (P+ active in an NWell at most 20 um from an
nSD-NWell tie) at the top of M11.

M11's fingers grew from 12 um to 20 um, so their far end sat about 22 um from the well tie under
the row, like MB1 on the NMOS side before.

M11's well (on GP) now has a second n+ tie above the device, and the well reaches past it. DRC is
clean and LVS matches.
