* PELAD open loop across both pair handovers at 3.0 V

.param cload=20p
.param vddl=1.08
.param lev=1.65
* break the loop; the ac bench steps the closed loop at its nine levels
.param lb=1G cb=1
.include spice/pelad_core.spice
.include spice/pelad_amp.spice
.include benches/ac_loop.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the open loop at each level
* At 3.0 V the nMOS tail hands over to the pMOS pair between 0.7 and 1.3 V and the pMOS tail to
* the nMOS pair between 1.6 and 2.3 V; 0.05 V steps find the floor of each dip.
foreach l 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95 2 2.05 2.1 2.15 2.2 2.25 2.3
  alterparam lev=$l
  reset
  ac dec 100 0.01 10G
  wrdata ac_{$l}.txt v(out) v(inn)
end
.endc
.end
