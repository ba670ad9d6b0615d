"""Compensation sizing on the fitted model"""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import minimize
from scipy.stats import qmc

from model import smallsignal as ss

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
    """One level with the searched values in place; RB from gma RB at that level."""
    net = dict(lev["network"])
    for key in ("Cc_F", "CXN_F", "CXP_F", "Ca1_F", "CB1_F", "Ca2_F"):
        net[key] = x[key]
    net["RB2_ohm"] = x["gaRB2"] / ss.gma(lev, 2)
    net["RB1_ohm"] = x["gaRB1"] / ss.gma(lev, 1)
    q = dict(lev)
    q["network"] = net
    return q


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


def decode(u):
    keys = list(BOUNDS)
    u = np.clip(u, 0.0, 1.0)
    return {k: BOUNDS[k][0] * (BOUNDS[k][1] / BOUNDS[k][0]) ** t for k, t in zip(keys, u)}


def search(levels, n_global, n_local, seed, log=print, ugb_min=None):
    count = [0]
    best = [math.inf, None]

    def cost(u):
        count[0] += 1
        x = decode(u)
        try:
            c = shortfall(levels, x, ugb_min=ugb_min)[0]
        except (np.linalg.LinAlgError, ValueError):
            c = 1e3
        if c < best[0]:
            best[:] = [c, x]
            log(f"  {count[0]:4d}: shortfall {c:.4f}  " + fmt(x))
        return c

    pts = qmc.Sobol(d=len(BOUNDS), scramble=True, seed=seed).random(n_global)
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
    args = ap.parse_args(argv)
    levels = [lev for path in args.fits for lev in ss.load_params(path)["level"]]
    print(f"size: {len(levels)} levels from {len(args.fits)} fit files, {len(LOADS)} loads each")
    x, count = search(levels, args.n_global, args.n_local, args.seed, ugb_min=args.ugb)
    total, pm_w, zeta_w, ugb_w = shortfall(levels, x, ugb_min=args.ugb)
    print(f"\n{count} evaluations; best: {fmt(x)}")
    print(f"  worst PM {pm_w:.1f} deg, worst zeta {zeta_w:.3f}, least UGB at 10 pF "
          f"{ugb_w/1e6:.1f} MHz, shortfall {total:.4f}")
    for path in args.fits:
        lev = ss.load_params(path)["level"][1]
        print(f"  {path}: RB1 {x['gaRB1']/ss.gma(lev, 1):.0f} Ohm, RB2 {x['gaRB2']/ss.gma(lev, 2):.0f} Ohm"
              " at 1.65 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
