# Benches behind the servo's and the clamps' ports

Seen: after the gma tail servo (ports NS and PS) and the hold clamps (XGN and XGP on pelad_bias)
went in, three decks that instance a cell of their own stopped: the gmcm bench ("Too few
parameters for pelad_input", so gm1_flatness got no value), the model's large-signal deck (the
same error, so the model and model_thdn benches failed), and the vmid bench at fast (its
operating point failed, because XGN and XGP now hang on the clamps' off devices and their
capacitors alone).

Cause: the port lists of pelad_input and pelad_bias grew, and each of those decks builds its own
instance line; the vmid bench had no DC path on the two new nodes.

Fix: the gmcm bench and `model/largesignal.py` pass PS to the input stage; the vmid bench sets
`.option rshunt=1e12 itl1=1000`, as the wake deck does, and its Ca1 is the core's 1 pF. The vmid
bench then gives 36.6 Ohm at 100 MHz and 191 ns at fast.
