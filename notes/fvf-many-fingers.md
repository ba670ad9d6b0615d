# Operating point failed with a 30-finger current source

Seen: after setting every NB/PB mirror device to 2u (NMOS) fingers, the buffer's operating point
failed (gmin and source stepping failed, 'timestep too small') at typical.
Cause: not found; the change that broke it was XMB1 of pelad_fvf at w=60u with ng=30 (2u
fingers). With ng=3 the operating point converges again.
Fix: XMB1 keeps 3 fingers (20u each); its mirror ratio to the 2u unit then carries a
narrow-width error. Not understood; to be looked at again with the drawn core.
