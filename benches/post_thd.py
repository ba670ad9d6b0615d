"""Post script of the thd bench: THD, HD2 and HD3 of the buffer's output, coherent FFT.

    post = "python3 benches/post_thd.py"           (the run's folder from $SIGNOFF_DIR)
    python3 benches/post_thd.py RUN_DIR [--f0 100e3] [--skip 1]

The deck drives a 100 kHz, 2 Vpp sine around 1.65 V for some whole periods with a fixed maximum
step and tight reltol (the tool notes: numerical error 20 dB under the -80 dBc to be seen), and
ends its control block with

    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    tran ... <tstop> 0 <tmax>
    wrdata thd.txt v(out)

thd.txt: a header line, then time and v(out). The script skips the first --skip periods (start-
up), takes all the whole periods after them up to the record's end, resamples them onto a
uniform grid by 4-point Lagrange interpolation, and takes one DFT over those whole periods, so
harmonic k falls on one bin with no window (model/extract.py, thd_dbc):

    THD  = 10 log10( sum_{k=2..9} |V_k|^2 / |V_1|^2 ),   HD_k = 20 log10 |V_k| / |V_1|

f0 is the bench's 100 kHz unless --f0 says otherwise; the record's own frequency, from its
mid-level crossings after the start-up, must agree with f0 within 1e-4, or the script fails (a deck and a script
that disagree, or a dead output). Prints thd_dbc, hd2_dbc, hd3_dbc.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.extract import (ExtractError, read_wrdata, run_dir, run_post,  # noqa: E402
                           thd_dbc)

F0_DEFAULT = 100e3       # the specification's thd row: 100 kHz


def record_frequency(t, v):
    """Mean frequency from the first to the last rising crossing of the record's mid level."""
    mid = (np.max(v) + np.min(v)) / 2
    s = v - mid
    i = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    if i.size < 3:
        raise ExtractError(f"thd.txt: {i.size} rising crossings of the mid level: no sine")
    tc = t[i] - s[i] / (s[i + 1] - s[i]) * (t[i + 1] - t[i])
    return (tc.size - 1) / (tc[-1] - tc[0])


def thd_figures(folder, f0, skip):
    path = os.path.join(folder, "thd.txt")
    rec = read_wrdata(path)
    vecs = list(rec.vectors.items())
    if len(vecs) != 1 or vecs[0][1].dtype.kind == "c":
        raise ExtractError(f"{path}: one real vector (v(out)) expected, found "
                           f"{', '.join(n for n, _ in vecs)}")
    t, v = rec.scale, vecs[0][1]
    after = t >= t[0] + skip / f0
    f_rec = record_frequency(t[after], v[after])
    if abs(f_rec / f0 - 1) > 1e-4:
        raise ExtractError(f"{path}: the record runs at {f_rec:.6g} Hz, not f0 = {f0:g} Hz")
    thd, hd = thd_dbc(t, v, f0, n_harm=9, skip=skip)
    return [("thd_dbc", thd), ("hd2_dbc", hd[2]), ("hd3_dbc", hd[3])]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--f0", type=float, default=F0_DEFAULT, help="fundamental, Hz")
    ap.add_argument("--skip", type=float, default=1.0, help="start-up periods to drop")
    args = ap.parse_args(argv)
    run_post("post_thd", lambda: thd_figures(run_dir(args.folder), args.f0, args.skip))


if __name__ == "__main__":
    main()
