* PELAD open loop and small step

.param cload=10p
.param vddl=1.2
.param lev=1.65
* break the loop, closed again for the step
.param lb=1G cb=1
.include spice/pelad_core.spice
.include spice/pelad_amp.spice
.include benches/ac_loop.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the open loop, then the step, at each level
* The 0.25 V grid crosses the pair handover at every supply.
foreach l 0.65 0.9 1.15 1.4 1.65 1.9 2.15 2.4 2.65
  alterparam lev=$l
  alterparam lb=1G
  alterparam cb=1
  reset
  ac dec 100 0.01 10G
  wrdata ac_{$l}.txt v(out) v(inn)
  alterparam lb=1n
  alterparam cb=1e-18
  reset
  tran 0.1n 500n 0 0.2n
  wrdata step_{$l}.txt v(src) v(out)
end
.endc
.end
