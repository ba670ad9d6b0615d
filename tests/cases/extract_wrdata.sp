extract_wrdata layouts: an RC written by wrdata with and without wr_singlescale
* Hand-written. tests/test_extract.py reads the files it writes with model/extract.py and checks
* them against each other and against the RC's analytic answer (R = 1k, C = 1p, tau = 1 ns).
V1 src 0 dc 0 pwl(0 0 1n 0 1.001n 1) ac 1
R1 src out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_vecnames
tran 10p 20n 0 10p
wrdata tran_paired.txt v(src) v(out)
ac dec 10 1e6 1e10
wrdata ac_paired.txt v(out) v(src)
set wr_singlescale
wrdata ac_single.txt v(out) v(src)
tran 10p 20n 0 10p
wrdata tran_single.txt v(src) v(out)
set appendwrite
tran 10p 5n 0 10p
wrdata tran_single.txt v(src) v(out)
.endc
.end
