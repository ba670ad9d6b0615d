post_noise names trial: two sg13_hv_nmos and one rsil inside nested subcircuits
* Hand-written. Shows what ngspice 45 calls the per-device output noise vectors of IHP OSDI
* devices inside subcircuits (.noise with pts_per_summary), for benches/post_noise.py; run from a
* folder holding the kit's .spiceinit, with PDK=ihp-sg13g2 (tests/test_post.py does).
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.subckt inner d1 d2 g s
XM1 d1 g s 0 sg13_hv_nmos w=10u l=1u ng=2
XM2 d2 g s 0 sg13_hv_nmos w=10u l=1u ng=2
XR1 d1 d2 0 rsil w=1u l=10u
.ends
.subckt amp in out vdd
xin out n2 in 0 inner
Rl1 vdd out 5k
Rl2 vdd n2 5k
.ends
Vdd vdd 0 3.3
Vin in 0 dc 1.0 ac 1
xamp in out vdd amp
.control
set num_threads=1
noise v(out) vin dec 10 1e5 1e7 1
setplot noise1
set filetype=ascii
write noise.raw all
.endc
.end
