"""Post script of the settle bench."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.extract import (ExtractError, find_edges, level_tag, read_wrdata,  # noqa: E402
                           run_dir, run_post, settle_edge)

MEASURED = 0.99          # share of the largest edge


def settle_figures(folder):
    path = os.path.join(folder, "settle.txt")
    rec = read_wrdata(path)
    vecs = list(rec.vectors.items())
    if len(vecs) != 2 or any(v.dtype.kind == "c" for _, v in vecs):
        raise ExtractError(f"{path}: two real vectors (v(src), v(out)) expected, found "
                           f"{', '.join(n for n, _ in vecs)}")
    t, src, out = rec.scale, vecs[0][1], vecs[1][1]
    edges = find_edges(t, src)
    largest = max(abs(e.v_to - e.v_from) for e in edges)

    # Smaller moves only bound segments.
    figures, worst_t, worst_os = [], 0.0, 0.0
    names = set()
    for k, e in enumerate(edges):
        step = e.v_to - e.v_from
        if abs(step) < MEASURED * largest:
            continue
        t_end = edges[k + 1].t_start if k + 1 < len(edges) else t[-1]
        ts, overshoot, _ = settle_edge(t, out, e.t_start, t_end, step)
        name = f"t_settle_{'r' if step > 0 else 'f'}_{level_tag(e.v_from)}_ns"
        if name in names:
            raise ExtractError(f"{path}: two edges would both be {name}")
        names.add(name)
        figures.append((name, ts * 1e9))
        worst_t, worst_os = max(worst_t, ts), max(worst_os, overshoot)
    return [("t_settle_ns", worst_t * 1e9)] + figures + [("overshoot_pct", worst_os * 100)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    run_post("post_settle", lambda: settle_figures(run_dir(args.folder)))


if __name__ == "__main__":
    main()
