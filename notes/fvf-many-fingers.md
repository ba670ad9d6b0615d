# Operating point failed with a 30-finger current source

After every NB/PB mirror device was set to 2u (NMOS) fingers, the buffer's operating point failed
at typical (gmin and source stepping failed, 'timestep too small').

The cause was not found. The change that broke it was XMB1 of pelad_fvf at w=60u with ng=30 (2u
fingers), and with ng=3 the operating point converges again.

XMB1 keeps 3 fingers (20u each), so its mirror ratio to the 2u unit carries a narrow-width error.
This is not understood and will be looked at again with the drawn core.
