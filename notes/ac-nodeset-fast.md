# A nodeset on the ac bench lost the operating point at fast

Seen: with the steering, FVF and VMID reworks together, the ac deck at slow_cold, 20 pF found no
operating point at 1.65 V on the schematic core (gmin and source stepping failed, "trouble with
node gb"). A `.nodeset` of OUT and INN at the level mended that deck, but in the whole run every
ac deck at fast then stopped the same way, so ugb and phase_margin had no value there.

Cause: not isolated. Without the nodeset the extracted core (the netlist that the rows judge)
found its operating point at every corner, slow_cold included.

Fix: the nodeset was reverted. The ac bench starts from scratch again, and every ac deck of the
whole run converges.
