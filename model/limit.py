"""UGB limit at slow"""

import argparse
import csv
import math
import re
import sys

import numpy as np

from model import smallsignal as ss
from model import sources

LOAD_UGB, LOAD_P2, LOAD_ZETA = 10e-12, 20e-12, 2e-12


class LogError(Exception):
    pass


def figures(path, prefix):
    """The name=value figures of the line of a signoff run log that starts with prefix."""
    with open(path) as fh:
        for line in fh:
            if line.startswith(prefix):
                return {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    raise LogError(f"{path}: no line starting '{prefix}'")


def row_value(path, row):
    """The one value of a row in a signoff run's spec/values.csv."""
    with open(path, newline="") as fh:
        found = [float(rec["value"]) for rec in csv.DictReader(fh) if rec.get("row") == row]
    if len(found) != 1:
        raise LogError(f"{path}: {len(found)} values of row {row}, one expected")
    return found[0]


def need(values, key, path):
    if key not in values:
        raise LogError(f"{path}: no figure {key}")
    return values[key]


def trade(lev):
    """Both sides of the PMP trade (p2(20 pF)/UGB) 4 zeta(2 pF)^2 = (gma2/gm1)(Ca2/Ca2')(2/20).

    The right side comes from the fitted values; the left side from the model's own roots: the
    open-loop pole at 20 pF nearest gm3 Ceff/(C_X CL), the closed-loop pair at 2 pF nearest the
    PMP loop's w0, and the UGB at 10 pF."""
    net, out = lev["network"], lev["output"]
    gm1, gma2 = ss.gm1(lev), ss.gma(lev, 2)
    ca2 = net["Ca2_F"]
    ca2_total = ca2 + net["CB2_F"] + lev["gma"]["C_fb2_F"]
    gm3 = out["gmn_S"] + out["gmp_S"]
    c_x = (net["CXN_F"] + net["CXP_F"] + lev["stage1"]["C_XGN_F"] + lev["stage1"]["C_XGP_F"])
    c_eff = ss.compensation_figures(lev)["c_eff"]

    ugb = ss.analyse_open_loop(lev, LOAD_UGB)["ugb"]
    ol20 = ss.analyse_open_loop(lev, LOAD_P2)
    p2_formula = gm3 * c_eff / (c_x * LOAD_P2)
    p2 = abs(ss._nearest(ol20["poles"], -p2_formula))
    w0 = math.sqrt(gma2 * gm3 * ca2 / (ca2_total * c_x * LOAD_ZETA))
    cl2 = ss.analyse_closed_loop(lev, LOAD_ZETA)
    pairs = cl2["pairs"]
    if not pairs:
        zeta = float("nan")
    else:
        f_n, zeta = min(pairs, key=lambda fz: abs(math.log(ss.TWO_PI * fz[0] / w0)))
    left = p2 / (ss.TWO_PI * ugb) * 4.0 * zeta ** 2
    right = gma2 / gm1 * ca2 / ca2_total * LOAD_ZETA / LOAD_P2
    return dict(vin=lev["vin_V"], gm1=gm1, gma2=gma2, ca2=ca2, ca2_total=ca2_total, gm3=gm3,
                c_x=c_x, ugb=ugb, pm20=ol20["pm"], p2=p2 / ss.TWO_PI, zeta=zeta,
                left=left, right=right)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the PMP trade on fitted models and the current "
                                             "that a UGB target at slow would take")
    ap.add_argument("fits", nargs="+", help="fit files, model/fit/CORNER.toml")
    ap.add_argument("--target", type=float, default=40.0, help="UGB at 10 pF aimed at, MHz")
    ap.add_argument("--ac", required=True, help="spec/values.csv of the ac run at slow (signoff sim)")
    ap.add_argument("--budget", required=True, help="log of the budget run at typ")
    ap.add_argument("--gma", required=True, help="log of the gma run at typ")
    ap.add_argument("--outstage", required=True, help="log of the outstage run at typ")
    ap.add_argument("--iq", required=True, help="log of the iq run at typ under mismatch")
    ap.add_argument("--limit", type=float, default=6.0, help="supply_current limit, mA")
    args = ap.parse_args(argv)

    try:
        for path in args.fits:
            sources.check_fit(path)
        budget = figures(args.budget, "budget typ:")
        gma = figures(args.gma, "gma typ:")
        outstage = figures(args.outstage, "outstage typ:")
        with open(args.iq) as fh:
            found = re.search(r"row supply_current, [\w ]+: ([0-9.]+) mA .*?; (\d+) values from",
                              fh.read())
        if not found:
            raise LogError(f"{args.iq}: no supply_current row over mismatch samples")
        worst, samples = float(found.group(1)), int(found.group(2))
        ugb_now = row_value(args.ac, "ugb")
        i_b1 = need(budget, "i_b1_ma", args.budget)
        i_bias = need(budget, "i_bias_ma", args.budget)
        i_core = need(budget, "i_core_ma", args.budget)
        tail2 = need(gma, "tail2_ua", args.gma) * 1e-3
        tail1 = need(gma, "tail1_ua", args.gma) * 1e-3
        i_out = need(outstage, "iq_out_ma", args.outstage)
    except (sources.SourceError, LogError, OSError) as err:
        print(f"limit: {err}", file=sys.stderr)
        return 1

    # the trade, each corner and level
    print("PMP trade, (p2(20 pF)/UGB) 4 zeta(2 pF)^2 against (gma2/gm1)(Ca2/Ca2')(2 pF/20 pF)\n")
    print("| fit | level (V) | gm1 (mS) | gma2/gm1 | Ca2/Ca2' | UGB 10 pF (MHz) | PM 20 pF (deg) "
          "| p2 20 pF (MHz) | zeta 2 pF | left | right |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for path in args.fits:
        for lev in ss.load_params(path)["level"]:
            t = trade(lev)
            print(f"| {path} | {t['vin']:.2f} | {t['gm1']*1e3:.3f} | {t['gma2']/t['gm1']:.2f} "
                  f"| {t['ca2']/t['ca2_total']:.3f} | {t['ugb']/1e6:.1f} | {t['pm20']:.1f} "
                  f"| {t['p2']/1e6:.1f} | {t['zeta']:.3f} | {t['left']:.3f} | {t['right']:.3f} |")

    # the current budget, and what the target takes
    k = args.target / ugb_now
    fvf = i_core - i_out - tail1
    own_b1 = i_b1 - tail2
    blocks = [
        ("B1 input pairs, steering and folding", own_b1, True),
        ("B4 gma2 tail, drawn through B1's folding sources", tail2, True),
        ("B4 gma1 tail", tail1, True),
        ("B2 FVFs", fvf, True),
        ("B3 output pair, quiescent", i_out, True),
        ("B5 bias, VMID, servo, level shifters", i_bias, False),
    ]
    total = sum(i for _, i, _ in blocks)
    scaled = sum(i for _, i, s in blocks if s)
    headroom = args.limit - worst
    print(f"\nCurrent by block at typ, 3.3 V (budget, gma and outstage runs), and at a loop "
          f"{k:.2f} times faster ({ugb_now:.1f} MHz at slow today, {args.target:.0f} MHz aimed "
          f"at), every block of the signal path scaled at its own current density\n")
    print("| block | today (mA) | at the target (mA) |")
    print("|---|---|---|")
    for name, i, s in blocks:
        print(f"| {name} | {i:.3f} | {i * (k if s else 1.0):.3f} |")
    print(f"| total | {total:.3f} | {total + (k - 1.0) * scaled:.3f} |")
    print(f"\nwhole amplifier in the budget run: {budget.get('i_whole_ma', float('nan')):.3f} mA; "
          f"worst of {samples} mismatch samples (iq run): {worst:.3f} mA, headroom "
          f"{headroom:.3f} mA under {args.limit:g} mA")
    print(f"the target needs {(k - 1.0) * scaled:.2f} mA more; the headroom buys a loop "
          f"{1.0 + headroom / scaled:.3f} times faster, about "
          f"{ugb_now * (1.0 + headroom / scaled):.1f} MHz at slow")
    return 0


if __name__ == "__main__":
    sys.exit(main())
