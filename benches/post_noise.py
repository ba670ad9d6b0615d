"""Post script of the noise bench."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.extract import (ExtractError, read_ascii_raw, run_dir, run_post)  # noqa: E402

F_AT = 1e6               # input_noise row
SUM_TOL = 0.01           # power sum against the total


def _at(f, v, f_at):
    """v at f_at, its power interpolated linearly in log f."""
    if not f[0] <= f_at <= f[-1]:
        raise ExtractError(f"{f_at:g} Hz is outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    return float(np.sqrt(np.interp(np.log(f_at), np.log(f), v ** 2)))


def device_totals(names):
    """Names of device totals, leaving out each device's sources."""
    devs = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    dset = set(devs)
    out = []
    for n in devs:
        parts = n.split("_")
        if any("_".join(parts[:k]) in dset for k in range(2, len(parts))):
            continue
        if n not in out:
            out.append(n)
    return out


def device_path(name):
    """Instance path of a device total (onoise_n.xamp.xin.xm1.nsg13_hv_nmos)."""
    d = name[len("onoise_"):]
    m = re.fullmatch(r"[a-z]\.(.+)", d)
    return m.group(1) if m else d


def parse_groups(items):
    groups = []
    for it in items or ():
        name, sep, prefix = it.partition("=")
        name, prefix = name.strip(), prefix.strip().lower().rstrip(".")
        if not sep or not re.fullmatch(r"[a-z0-9]+", name) or not prefix:
            raise ExtractError(f"--group {it!r}: NAME=PREFIX, NAME of letters and digits")
        if name in ("rest", "1mhz") or name in (g for g, _ in groups):
            raise ExtractError(f"--group {it!r}: the name {name} is taken")
        groups.append((name, prefix))
    for a, pa in groups:
        for b, pb in groups:
            if a != b and (pa == pb or pa.startswith(pb + ".")):
                raise ExtractError(f"groups {a} ({pa}) and {b} ({pb}) nest")
    return groups


def noise_figures(folder, groups):
    path = os.path.join(folder, "noise.raw")
    plots = [p for p in read_ascii_raw(path)
             if {"inoise_spectrum", "onoise_spectrum"} <= {n for n, _ in p.vectors}]
    if len(plots) != 1:
        raise ExtractError(f"{path}: {len(plots)} noise spectrum plots, one expected "
                           "(write the noise1 plot)")
    p = plots[0]
    f = p.scale
    vec = {}
    for n, v in p.vectors:
        if np.iscomplexobj(v):
            raise ExtractError(f"{path}: {n} is complex in a noise plot")
        vec.setdefault(n, v)

    # read the gain from input to OUT
    H = _at(f, vec["onoise_spectrum"], F_AT) / _at(f, vec["inoise_spectrum"], F_AT)
    total = _at(f, vec["onoise_spectrum"], F_AT)
    devs = device_totals([n for n, _ in p.vectors])
    if not devs:
        raise ExtractError(f"{path}: no onoise_<device> vectors: .noise needs pts_per_summary")

    # A missed device or a source taken for a device breaks the sum.
    power = {d: _at(f, vec[d], F_AT) ** 2 for d in devs}
    s = sum(power.values())
    if abs(s / total ** 2 - 1) > SUM_TOL:
        raise ExtractError(f"{path}: the {len(devs)} devices add up to "
                           f"{np.sqrt(s) * 1e9:.4g} nV/rtHz at OUT, the total is "
                           f"{total * 1e9:.4g}: off by more than {SUM_TOL:.0%} in power")

    # share the devices out by prefix
    share = {g: 0.0 for g, _ in groups}
    count = {g: 0 for g, _ in groups}
    rest = 0.0
    for d, pw in power.items():
        path_d = device_path(d)
        hit = [g for g, pre in groups if path_d == pre or path_d.startswith(pre + ".")]
        if hit:
            share[hit[0]] += pw
            count[hit[0]] += 1
        else:
            rest += pw
    empty = [g for g in count if count[g] == 0]
    if empty:
        raise ExtractError(f"{path}: group(s) {', '.join(empty)} hold no device")

    # refer to the input
    figs = [("vn_1mhz_nv", total / H * 1e9)]
    figs += [(f"vn_{g}_nv", np.sqrt(share[g]) / H * 1e9) for g, _ in groups]
    figs.append(("vn_rest_nv", np.sqrt(rest) / H * 1e9))
    figs.append(f"{len(devs)} devices; |H| at 1 MHz = {H:.5g}")
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--group", action="append", metavar="NAME=PREFIX",
                    help="a group of devices by instance-path prefix, e.g. b1=xamp.xin")
    args = ap.parse_args(argv)
    run_post("post_noise",
             lambda: noise_figures(run_dir(args.folder), parse_groups(args.group)))


if __name__ == "__main__":
    main()
