"""Compensation sizing on the fitted model"""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import minimize
from scipy.stats import qmc

from model import smallsignal as ss
from model import sources

# network values searched, with their bounds (log scale)
BOUNDS = {
    "Cc_F": (0.5e-12, 6e-12),
    "CXN_F": (0.5e-12, 12e-12),
    "CXP_F": (0.5e-12, 12e-12),
    "Ca1_F": (0.1e-12, 2e-12),
    "CB1_F": (0.05e-12, 3e-12),
    "Ca2_F": (0.5e-12, 4e-12),
    "gaRB2": (0.5, 1.2),          # gma2 RB2
    "gaRB1": (0.5, 1.5),          # gma1 RB1
}
LOADS = (2e-12, 5e-12, 10e-12, 20e-12)
PM_MIN, ZETA_MIN, UGB_MIN = 60.0, 0.4, 48e6


def apply(lev, x):
    """One level with the searched values in place. A searched gma RB sets RB at that level; a
    held one (lev["held_gaRB"]) keeps the fitted rsil RB and scales the pair to it."""
    net = dict(lev["network"])
    for key in ("Cc_F", "CXN_F", "CXP_F", "Ca1_F", "CB1_F", "Ca2_F"):
        net[key] = x[key]
    q = dict(lev)
    q["network"] = net
    if "held_gaRB" in lev:
        for which in (1, 2):
            k = servo_factor(lev, which)
            for half in "ab":
                q[f"gma{which}{half}"] = {key: value * k
                                         for key, value in lev[f"gma{which}{half}"].items()}
        return q
    net["RB2_ohm"] = x["gaRB2"] / ss.gma(lev, 2)
    net["RB1_ohm"] = x["gaRB1"] / ss.gma(lev, 1)
    return q


def servo_factor(lev, which):
    """The factor k on gma's pair that brings gma RB to its held value with the fitted RB. The
    pair's gm, gmb and gds scale together, as for k times the fingers at the same current
    density, which takes k times the tail current; a pair of fixed width in strong inversion
    needs about k^2."""
    held = lev["held_gaRB"][which - 1]
    return held / (ss.gma(lev, which) * lev["network"][f"RB{which}_ohm"])


def hold_gma_rb(levels, typical):
    """Each level with gma1 RB1 and gma2 RB2 held at the typical fit's values at its own input
    level, as a constant-gm servo of the tails holds them at every corner."""
    held = {}
    for lev in typical["level"]:
        net = lev["network"]
        held[lev["vin_V"]] = (ss.gma(lev, 1) * net["RB1_ohm"], ss.gma(lev, 2) * net["RB2_ohm"])
    out = []
    for lev in levels:
        q = dict(lev)
        q["held_gaRB"] = held[ss.level_at(typical, lev["vin_V"])["vin_V"]]
        out.append(q)
    return out


def shortfall(levels, x, ugb_min=None):
    """Sum of the relative shortfalls against the targets over every level and load (0: met),
    and the worst PM, zeta and UGB at 10 pF."""
    total, pm_w, zeta_w, ugb_w = 0.0, 180.0, 1.0, math.inf
    for lev in levels:
        q = apply(lev, x)
        for CL in LOADS:
            ol = ss.analyse_open_loop(q, CL)
            cl = ss.analyse_closed_loop(q, CL)
            pm = ol["pm"] if np.isfinite(ol["pm"]) else 0.0
            total += ol["rhp_poles"] + cl["rhp_poles"]
            total += max(0.0, PM_MIN - pm) / PM_MIN + max(0.0, ZETA_MIN - cl["zeta_min"]) / ZETA_MIN
            pm_w, zeta_w = min(pm_w, pm), min(zeta_w, cl["zeta_min"])
            if CL == 10e-12:
                ugb = ol["ugb"] if np.isfinite(ol["ugb"]) else 0.0
                total += max(0.0, 1.0 - ugb / (ugb_min or UGB_MIN))
                ugb_w = min(ugb_w, ugb)
    return total, pm_w, zeta_w, ugb_w


def decode(u, keys=tuple(BOUNDS)):
    u = np.clip(u, 0.0, 1.0)
    return {k: BOUNDS[k][0] * (BOUNDS[k][1] / BOUNDS[k][0]) ** t for k, t in zip(keys, u)}


def search(levels, n_global, n_local, seed, log=print, ugb_min=None, keys=tuple(BOUNDS)):
    count = [0]
    best = [math.inf, None]

    def cost(u):
        count[0] += 1
        x = decode(u, keys)
        try:
            c = shortfall(levels, x, ugb_min=ugb_min)[0]
        except (np.linalg.LinAlgError, ValueError):
            c = 1e3
        if c < best[0]:
            best[:] = [c, x]
            log(f"  {count[0]:4d}: shortfall {c:.4f}  " + fmt(x))
        return c

    pts = qmc.Sobol(d=len(keys), scramble=True, seed=seed).random(n_global)
    costs = [cost(u) for u in pts]
    start = pts[int(np.argmin(costs))]
    minimize(cost, start, method="Nelder-Mead", options=dict(maxfev=n_local, xatol=1e-4, fatol=1e-5))
    return best[1], count[0]


def fmt(x):
    return " ".join(f"{k.split('_')[0]} {v*1e12:.3g}p" if k.endswith("_F") else f"{k} {v:.3g}"
                    for k, v in x.items())


def main(argv=None):
    ap = argparse.ArgumentParser(description="size the compensation network on fitted models")
    ap.add_argument("fits", nargs="+", help="fit files (model/fit/CORNER.toml), every level of each")
    ap.add_argument("--global", dest="n_global", type=int, default=256, help="Sobol points (a power of 2)")
    ap.add_argument("--local", dest="n_local", type=int, default=300, help="Nelder-Mead evaluations")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--ugb", type=float, default=UGB_MIN, help="least UGB at 10 pF aimed at, Hz")
    ap.add_argument("--hold-gma-rb", metavar="TYPICAL_FIT",
                    help="hold gma1 RB1 and gma2 RB2 at this fit's values at every corner, with "
                         "each corner's rsil RB and its gma pairs scaled to it, in place of "
                         "searching them")
    args = ap.parse_args(argv)
    try:
        for path in args.fits + ([args.hold_gma_rb] if args.hold_gma_rb else []):
            sources.check_fit(path)
    except sources.SourceError as err:
        print(f"size: {err}", file=sys.stderr)
        return 1
    fits = {path: ss.load_params(path)["level"] for path in args.fits}
    keys = tuple(BOUNDS)
    if args.hold_gma_rb:
        typical = ss.load_params(args.hold_gma_rb)
        fits = {path: hold_gma_rb(levels, typical) for path, levels in fits.items()}
        keys = tuple(k for k in BOUNDS if not k.startswith("gaRB"))
    levels = [lev for path in fits for lev in fits[path]]
    print(f"size: {len(levels)} levels from {len(args.fits)} fit files, {len(LOADS)} loads each"
          + (f", gma RB held at {args.hold_gma_rb}'s values" if args.hold_gma_rb else ""))
    x, count = search(levels, args.n_global, args.n_local, args.seed, ugb_min=args.ugb, keys=keys)
    total, pm_w, zeta_w, ugb_w = shortfall(levels, x, ugb_min=args.ugb)
    print(f"\n{count} evaluations; best: {fmt(x)}")
    print(f"  worst PM {pm_w:.1f} deg, worst zeta {zeta_w:.3f}, least UGB at 10 pF "
          f"{ugb_w/1e6:.1f} MHz, shortfall {total:.4f}")
    for path, levs in fits.items():
        lev = ss.level_at({"level": levs}, 1.65)
        if args.hold_gma_rb:
            held = lev["held_gaRB"]
            print(f"  {path} at 1.65 V: gma1 RB1 {held[0]:.3f} with gma1 x{servo_factor(lev, 1):.3f}, "
                  f"gma2 RB2 {held[1]:.3f} with gma2 x{servo_factor(lev, 2):.3f} (RB1 "
                  f"{lev['network']['RB1_ohm']:.0f} Ohm, RB2 {lev['network']['RB2_ohm']:.0f} Ohm)")
        else:
            print(f"  {path}: RB1 {x['gaRB1']/ss.gma(lev, 1):.0f} Ohm, RB2 "
                  f"{x['gaRB2']/ss.gma(lev, 2):.0f} Ohm at 1.65 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
