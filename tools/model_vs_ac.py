"""Nodal model against ngspice ac"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import smallsignal as ss  # noqa: E402
from model.extract import level_tag, loop_margins, two_vectors  # noqa: E402

LOADS = ("2p", "10p", "20p")
LEVELS = (0.65, 1.65, 2.65)
PM_TOL_DEG = 5.0
UGB_TOL = 0.10
PROBES_HZ = (1e6, 10e6, 100e6, 300e6)


def ngspice_loop(folder, vin):
    """f and T = -v(out)/v(inn) from the ac bench's file at one level."""
    path = Path(folder) / f"ac_{vin:g}.txt"
    if not path.is_file():
        path = Path(folder) / f"ac_{level_tag(vin)}.txt"
    f, out, inn = two_vectors(path, "c", "v(out), v(inn)")
    return f, -out / inn


def farad(text):
    return float(text.rstrip("p")) * 1e-12


def compare(fit, runs):
    """Rows of (load, level, ngspice figures, model figures, worst probe differences)."""
    p = ss.load_params(fit)
    rows = []
    for load in LOADS:
        for vin in LEVELS:
            f, T = ngspice_loop(runs[load], vin)
            m = loop_margins(f, T)
            lev = ss.level_at(p, vin)
            ol = ss.analyse_open_loop(lev, farad(load))
            net = ol["net"]
            probe_db, probe_deg = [], []
            for fp in PROBES_HZ:
                t_ng = np.interp(math.log10(fp), np.log10(f), np.log(np.abs(T)))
                ph_ng = np.interp(math.log10(fp), np.log10(f), np.unwrap(np.angle(T)))
                t_mo = net.freq(fp)[0]
                probe_db.append(20 * (math.log10(abs(t_mo)) - t_ng / math.log(10)))
                d = math.degrees(np.angle(t_mo) - ph_ng)
                probe_deg.append((d + 180) % 360 - 180)
            rows.append(dict(load=load, vin=vin, ugb_ng=m["ugb_hz"], pm_ng=m["pm_deg"],
                             a0_ng=m["a0_db"], ugb_mo=ol["ugb"], pm_mo=ol["pm_raw"],
                             a0_mo=20 * math.log10(abs(ol["A0"])), rhp=ol["rhp_poles"],
                             probe_db=probe_db, probe_deg=probe_deg))
    return rows


def table(rows, fit):
    lines = [f"Nodal model ({fit}) against ngspice ac at the same corner: the loop broken at INN, "
             "every local loop closed.",
             f"A row is marked when the PM differs by more than {PM_TOL_DEG:g} deg or the UGB by "
             f"more than {UGB_TOL:.0%}. The probe columns give the model's |T| and phase less "
             "ngspice's at " + ", ".join(f"{x/1e6:g}" for x in PROBES_HZ) + " MHz.",
             "",
             "| load | level V | A0 dB ngspice / model | UGB MHz ngspice / model | PM deg ngspice / "
             "model | RHP poles (model) | probe dB | probe deg | off |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for r in rows:
        off = (abs(r["pm_ng"] - r["pm_mo"]) > PM_TOL_DEG
               or abs(r["ugb_mo"] / r["ugb_ng"] - 1) > UGB_TOL)
        misses += off
        lines.append(
            f"| {r['load']} | {r['vin']:.2f} | {r['a0_ng']:.1f} / {r['a0_mo']:.1f} | "
            f"{r['ugb_ng']/1e6:.1f} / {r['ugb_mo']/1e6:.1f} | {r['pm_ng']:.1f} / {r['pm_mo']:.1f} | "
            f"{r['rhp']} | {' '.join(f'{x:+.1f}' for x in r['probe_db'])} | "
            f"{' '.join(f'{x:+.0f}' for x in r['probe_deg'])} | {'yes' if off else ''} |")
    lines += ["", f"{misses} of {len(rows)} rows differ by more than the tolerances."]
    return "\n".join(lines), misses


def main(argv=None):
    ap = argparse.ArgumentParser(description="the nodal model against ngspice ac")
    ap.add_argument("fit", help="fit file (model/fit/CORNER.toml)")
    ap.add_argument("--run", action="append", required=True, metavar="LOAD=FOLDER",
                    help="the ac bench's run folder at each load, e.g. 10p=build/.../typ_cload_10p")
    args = ap.parse_args(argv)
    runs = dict(item.split("=", 1) for item in args.run)
    missing = [load for load in LOADS if load not in runs]
    if missing:
        ap.error("no run folder for " + ", ".join(missing))
    print(f"model_vs_ac: comparing {args.fit} with {len(runs)} ac runs", file=sys.stderr)
    text, _ = table(compare(args.fit, runs), args.fit)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
