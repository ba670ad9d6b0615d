"""Post script of the ac bench."""

import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.extract import (ExtractError, find_edges, level_tag, loop_margins,  # noqa: E402
                           ringing, run_dir, run_post, tag_level, two_vectors)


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


def level_figures(ac_path, step_path):
    """Margins from an ac_ file and the ringing flag from its step_ file (None: no step)."""
    f, out, inn = two_vectors(ac_path, "c", "v(out), v(inn)")
    if (inn == 0).any():
        raise ExtractError(f"{ac_path}: v(inn) is zero at some frequency")
    m = loop_margins(f, -out / inn)
    if step_path is None:
        return m, None
    t, src, vout = two_vectors(step_path, "r", "v(src), v(out)")
    edges = find_edges(t, src)
    if len(edges) != 1:
        raise ExtractError(f"{step_path}: {len(edges)} edges in v(src), one expected")
    e = edges[0]
    rings, _ = ringing(t, vout, e.t_start, e.v_to - e.v_from)
    return m, rings


def ac_figures(folder, expect=None, with_steps=True):
    acs, steps = _levels(folder, "ac"), _levels(folder, "step")
    if not acs:
        raise ExtractError(f"{folder}: no ac_<level>.txt")
    if not with_steps:
        if steps:
            raise ExtractError(f"{folder}: step_ files in a run read without steps")
        steps = dict.fromkeys(acs)
    if set(acs) != set(steps):
        odd = sorted(set(acs) ^ set(steps))
        raise ExtractError(f"{folder}: ac_ and step_ files differ at level(s) {', '.join(odd)}")
    if expect:
        missing = [level_tag(x) for x in expect if level_tag(x) not in acs]
        if missing:
            raise ExtractError(f"{folder}: no files for level(s) {', '.join(missing)}")

    # read each level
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
        if with_steps:
            figures.append((f"ringing_{tag}", 1 if rings else 0))
        if len(m["crossings_hz"]) > 1:
            figures.append(f"{tag}: 0 dB at " + ", ".join(
                f"{fc / 1e6:.4g} MHz (PM {pm:.1f} deg)"
                for fc, pm in zip(m["crossings_hz"], m["pms_deg"])))
        if rings:
            figures.append(f"{tag}: the closed-loop step rings on: pm_deg counts 0 at this level")

        # A level whose step rings counts no margin, because its .ac looks smooth.
        rows["a0_db"].append(m["a0_db"])
        rows["ugb_mhz"].append(m["ugb_hz"] / 1e6)
        rows["pm_deg"].append(0.0 if rings else m["pm_deg"])

    # take the least over the levels
    for key in ("a0_db", "ugb_mhz", "pm_deg", "gm_db"):
        if rows[key]:
            figures.append((key, min(rows[key])))
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--levels", help="comma-separated levels that must all be there")
    ap.add_argument("--no-step", action="store_true",
                    help="the deck ran the open loop only: margins without the ringing flag")
    args = ap.parse_args(argv)

    def body():
        expect = [tag_level(x) for x in args.levels.split(",")] if args.levels else None
        return ac_figures(run_dir(args.folder), expect, with_steps=not args.no_step)
    run_post("post_ac", body)


if __name__ == "__main__":
    main()
