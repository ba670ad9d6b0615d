post_noise rsil check: a lone rsil's output noise against 4kTR
* Hand-written. The tool notes ask that rsil (r3_cmc) be shown to make thermal noise in .noise.
* A 10 uA test current gives R from the operating point; tests/test_post.py compares the printed
* onoise at 1 MHz with sqrt(4 k T R) at 27 C. Run like post_noise_names.sp.
.lib cornerRES.lib res_typ
Iin 0 a dc 10u ac 1
XR1 a 0 0 rsil w=1u l=20u
.control
set num_threads=1
op
let rdc = v(a)/10u
print rdc
noise v(a) Iin lin 3 1e6 3e6 1
setplot noise1
print onoise_spectrum[0]
.endc
.end
