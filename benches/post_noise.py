"""Post script of the noise bench."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.extract import (ExtractError, read_ascii_raw, run_dir, run_post)  # noqa: E402
from model.netlist import NetlistError, canonical, flatten, read_subckts  # noqa: E402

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
    """[(name, prefix, kinds, nets)] from NAME=PREFIX [kinds=K,...] [nets=N,...]."""
    groups = []
    for it in items or ():
        name, sep, spec = it.partition("=")
        words = spec.split()
        name = name.strip()
        if not sep or not re.fullmatch(r"[a-z0-9]+", name) or not words:
            raise ExtractError(f"--group {it!r}: NAME=PREFIX, NAME of letters and digits")
        if name in ("rest", "1mhz") or name in (g[0] for g in groups):
            raise ExtractError(f"--group {it!r}: the name {name} is taken")
        prefix, kinds, nets = words[0].lower().rstrip("."), set(), set()
        for word in words[1:]:
            key, sep, values = word.partition("=")
            if not sep or key not in ("kinds", "nets") or not values:
                raise ExtractError(f"--group {it!r}: {word!r} is not kinds=... or nets=...")
            if key == "kinds":
                kinds |= set(values.lower().split(","))
            else:
                nets |= {canonical(n) for n in values.split(",")}
        groups.append((name, prefix, frozenset(kinds), frozenset(nets)))

    # Plain prefixes may not nest. Groups are tried in order, and the first that takes a device
    # keeps it.
    plain = [(g[0], g[1]) for g in groups if not g[2] and not g[3]]
    for a, pa in plain:
        for b, pb in plain:
            if a != b and (pa == pb or pa.startswith(pb + ".")):
                raise ExtractError(f"groups {a} ({pa}) and {b} ({pb}) nest")
    return groups


def deck_devices(deck):
    """path -> (kind, canonical nets) of every device in the deck as run."""
    try:
        subckts = read_subckts([deck])
        return {path: (kind, {canonical(n) for n in conns})
                for path, kind, conns, _ in flatten(subckts, "", [], "")}
    except NetlistError as err:
        raise ExtractError(str(err)) from None


def device_of(path_d, devices):
    """The deck's device that a noise total belongs to: itself, or the kit device holding it."""
    parent = path_d.rpartition(".")[0]
    for path in (path_d, parent):
        if path in devices:
            return devices[path]
    raise ExtractError(f"the noise of {path_d} belongs to no device of the deck")


def takes(group, path_d, device):
    _, prefix, kinds, nets = group
    if not (path_d == prefix or path_d.startswith(prefix + ".")):
        return False
    if kinds and device[0] not in kinds:
        return False
    return not nets or bool(nets & device[1])


def noise_figures(folder, groups, deck=None):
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

    # share the devices out by group
    filtered = any(g[2] or g[3] for g in groups)
    devices = deck_devices(deck or os.path.join(folder, "run.sp")) if filtered else {}
    share = {g[0]: 0.0 for g in groups}
    count = {g[0]: 0 for g in groups}
    rest = 0.0
    for d, pw in power.items():
        path_d = device_path(d)
        device = device_of(path_d, devices) if filtered else None
        hit = [g[0] for g in groups
               if (takes(g, path_d, device) if filtered else
                   path_d == g[1] or path_d.startswith(g[1] + "."))]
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
    figs += [(f"vn_{g[0]}_nv", np.sqrt(share[g[0]]) / H * 1e9) for g in groups]
    figs.append(("vn_rest_nv", np.sqrt(rest) / H * 1e9))
    figs.append(f"{len(devs)} devices; |H| at 1 MHz = {H:.5g}")
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--group", action="append", metavar="NAME=PREFIX",
                    help="a group of devices by instance-path prefix, e.g. b1=xamp.xin; "
                         "'kinds=K,...' and 'nets=N,...' after the prefix keep the devices of "
                         "those kinds or with a terminal on one of those nets")
    ap.add_argument("--deck", help="the deck as run, for groups by kind or net "
                                   "(default: run.sp in the run folder)")
    args = ap.parse_args(argv)
    run_post("post_noise",
             lambda: noise_figures(run_dir(args.folder), parse_groups(args.group), args.deck))


if __name__ == "__main__":
    main()
