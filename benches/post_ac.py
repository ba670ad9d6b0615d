"""Post script of the ac bench: loop gain margins and the closed-loop step, at each input level.

    post = "python3 benches/post_ac.py"            (the run's folder from $SIGNOFF_DIR)
    python3 benches/post_ac.py RUN_DIR [--levels 0.65,1.65,2.65]

For each input level L the deck runs an .ac of the broken loop (the inverting input driven
through a large capacitor by the ac source, DC feedback through a large inductor from OUT) and
a closed-loop transient with a small input step (10 mV) from an ideal PWL source, and writes

    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    foreach l 0.65 1.65 2.65
      alterparam lev=$l
      reset
      ac dec 20 ...
      wrdata ac_{$l}.txt v(out) v(inn)
      tran ...
      wrdata step_{$l}.txt v(src) v(out)
    end

ac_<L>.txt: frequency, then v(out) and v(inn), each complex (real and imaginary columns under
one name twice, as wrdata writes them), taken by position. step_<L>.txt: time, v(src), v(out),
by position; the step's time and height are read from v(src)'s one edge, as post_settle does.
<L> is the level as ngspice prints it (0.65) or as a tag (0p65). Every ac_ file needs its step_
file and the reverse; --levels lists the levels that must all be there.

    T      = -v(out) / v(inn)                    loop gain (model/extract.py, loop_margins)
    a0_db  = |T| at the sweep's lowest frequency, which must lie where |T| is flat
    ugb    = lowest 0 dB crossing;  pm = worst 180 + phase over every 0 dB crossing, the phase
             unwrapped from DC;  gm = worst -|T| at the phase's -180 (-540, ...) crossings
    ringing_<L> = 1 when the closed-loop step still rings over the record's last third
             (model/extract.py, ringing: the envelope ends above 0.1 % of the step, or grows)

Prints a0_db_<L>, ugb_mhz_<L>, pm_deg_<L>, gm_db_<L> (only where the phase reaches -180 within
the sweep; a note otherwise), ringing_<L>; then a0_db, ugb_mhz, pm_deg, gm_db, the minimum over
the levels, where a level that rings counts pm_deg = 0: an .ac around an unstable operating point
gives smooth curves, and only the closed-loop step shows it.
"""

import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.extract import (ExtractError, find_edges, level_tag, loop_margins,  # noqa: E402
                           read_wrdata, ringing, run_dir, run_post, tag_level)


def _levels(folder, prefix):
    out = {}
    for path in glob.glob(os.path.join(folder, f"{prefix}_*.txt")):
        m = re.fullmatch(rf"{prefix}_(.+)\.txt", os.path.basename(path))
        lev = tag_level(m.group(1))
        tag = level_tag(lev)
        if tag in out:
            raise ExtractError(f"{path} and {out[tag]} are one level")
        out[tag] = path
    return out


def _vectors(path, kind, what):
    rec = read_wrdata(path)
    vecs = list(rec.vectors.values())
    if len(vecs) != 2 or any((v.dtype.kind == "c") != (kind == "c") for v in vecs):
        raise ExtractError(f"{path}: two {'complex' if kind == 'c' else 'real'} vectors "
                           f"({what}) expected, found {', '.join(rec.vectors)}")
    return rec.scale, vecs[0], vecs[1]


def level_figures(ac_path, step_path):
    """Margins from one ac_ file, the ringing flag from its step_ file."""
    f, out, inn = _vectors(ac_path, "c", "v(out), v(inn)")
    if (inn == 0).any():
        raise ExtractError(f"{ac_path}: v(inn) is zero at some frequency")
    m = loop_margins(f, -out / inn)
    t, src, vout = _vectors(step_path, "r", "v(src), v(out)")
    edges = find_edges(t, src)
    if len(edges) != 1:
        raise ExtractError(f"{step_path}: {len(edges)} edges in v(src), one expected")
    e = edges[0]
    rings, _ = ringing(t, vout, e.t_start, e.v_to - e.v_from)
    return m, rings


def ac_figures(folder, expect=None):
    acs, steps = _levels(folder, "ac"), _levels(folder, "step")
    if not acs:
        raise ExtractError(f"{folder}: no ac_<level>.txt")
    if set(acs) != set(steps):
        odd = sorted(set(acs) ^ set(steps))
        raise ExtractError(f"{folder}: ac_ and step_ files differ at level(s) {', '.join(odd)}")
    if expect:
        missing = [level_tag(x) for x in expect if level_tag(x) not in acs]
        if missing:
            raise ExtractError(f"{folder}: no files for level(s) {', '.join(missing)}")
    figures, rows = [], {"a0_db": [], "ugb_mhz": [], "pm_deg": [], "gm_db": []}
    for tag in sorted(acs, key=tag_level):
        m, rings = level_figures(acs[tag], steps[tag])
        figures += [(f"a0_db_{tag}", m["a0_db"]), (f"ugb_mhz_{tag}", m["ugb_hz"] / 1e6),
                    (f"pm_deg_{tag}", m["pm_deg"])]
        if m["gm_db"] is None:
            figures.append(f"gm_db_{tag}: the phase does not reach -180 deg within the sweep")
        else:
            figures.append((f"gm_db_{tag}", m["gm_db"]))
            rows["gm_db"].append(m["gm_db"])
        figures.append((f"ringing_{tag}", 1 if rings else 0))
        if len(m["crossings_hz"]) > 1:
            figures.append(f"{tag}: 0 dB at " + ", ".join(
                f"{fc / 1e6:.4g} MHz (PM {pm:.1f} deg)"
                for fc, pm in zip(m["crossings_hz"], m["pms_deg"])))
        if rings:
            figures.append(f"{tag}: the closed-loop step rings on: pm_deg counts 0 at this level")
        rows["a0_db"].append(m["a0_db"])
        rows["ugb_mhz"].append(m["ugb_hz"] / 1e6)
        rows["pm_deg"].append(0.0 if rings else m["pm_deg"])
    for key in ("a0_db", "ugb_mhz", "pm_deg", "gm_db"):
        if rows[key]:
            figures.append((key, min(rows[key])))
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--levels", help="comma-separated levels that must all be there")
    args = ap.parse_args(argv)

    def body():
        expect = [tag_level(x) for x in args.levels.split(",")] if args.levels else None
        return ac_figures(run_dir(args.folder), expect)
    run_post("post_ac", body)


if __name__ == "__main__":
    main()
