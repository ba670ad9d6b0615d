post_thd floor: a linear RC driven by an ideal 100 kHz, 2 Vpp sine around 1.65 V
* Hand-written. A linear network makes no harmonics, so what benches/post_thd.py reads here is
* the floor of ngspice's integration (fixed maximum step, tight reltol) and of the script's
* resampling; tests/test_post.py holds it under -100 dBc. 1k and 10p: a 16 MHz pole.
.option reltol=1e-6
Vin in 0 dc 1.65 sin(1.65 1 100k)
R1 in out 1k
C1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 120u 0 10n
wrdata thd.txt v(out)
.endc
.end
