"""Post script of the thd bench."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.extract import (ExtractError, read_wrdata, run_dir, run_post,  # noqa: E402
                           thd_dbc)

F0_DEFAULT = 100e3       # thd row


def record_frequency(t, v):
    """Mean frequency between the first and last rising mid-level crossings."""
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

    # The record's own frequency must match f0, to catch a dead output or a mismatched deck.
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
