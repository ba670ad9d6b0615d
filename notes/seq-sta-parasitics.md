# The sequencer's corner timing ignored the wiring

The seq_flow bench times the routed sequencer in one OpenROAD session for each corner. The first
script ran `adjust_rc` and then `extract_parasitics`, and timed the design straight away. Its
slow-corner setup slack was 3.9830 ns whatever the RC factor (1.0 or 3.0), and the SPEF that it
wrote with factors 1.0 and 3.0 was the same.

Two things were wrong. `extract_parasitics` fills OpenROAD's database but does not annotate
OpenSTA, so no wire was timed. `adjust_rc` scales only what is already extracted, so before the
extraction it did nothing.

The script now extracts, then scales, then writes the SPEF and reads it back. At the slow corner
the setup slack became 3.9034 ns with a factor of 1.0, 3.8943 ns with 1.11 (the corner's) and
3.7393 ns with 3.0.
