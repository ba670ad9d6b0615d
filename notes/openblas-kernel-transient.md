# The model's small-step test stalled with some OpenBLAS kernels

Seen: on a machine with AVX-512, `tests/test_transient.py::test_small_step_matches_the_linear_network`
ran for 44 minutes under CI and then failed with "the integration stopped near 265 ns: Required
step size is less than spacing between numbers". The same test had passed at the commit before,
with the same sources and the same pinned numpy and scipy.

Cause: OpenBLAS (scipy-openblas 0.3.34) chooses its kernels by the CPU, so the LU solves inside
scipy's Radau integrator round differently from machine to machine, and the integration of this
case is that sensitive. The 2 us run of the test's circuit, 1 mV step from 1.65 V, one thread:

| OPENBLAS_CORETYPE | result |
|---|---|
| Haswell | ends in 0.37 s |
| SkylakeX (the one chosen on this machine) | no end within 20 s |
| Prescott | stops near 1133 ns, step size below the spacing of numbers |

The same run with a step to 1.651 V in place of 1.65 + 1e-3 V (one unit in the last place apart)
ends in 0.3 s with the SkylakeX kernel. Threads do not cure it: one thread stalls as well.

Fix: the Makefile exports `OPENBLAS_CORETYPE=Haswell` and `OPENBLAS_NUM_THREADS=1` to every
recipe, so pytest and the sign-off's model benches use one kernel and one thread on every
machine. The integrator itself is left as it was; that it depends on the last bit of its input
is a find for the model, still open.
