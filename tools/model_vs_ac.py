"""Nodal model against ngspice ac"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import smallsignal as ss  # noqa: E402
from model import sources  # noqa: E402
from model.extract import level_tag, loop_margins, two_vectors  # noqa: E402

LOADS = ("2p", "5p", "10p", "20p")
LEVELS = (0.65, 1.65, 2.65)
PM_TOL_DEG = 5.0
REL_TOL = 0.10                  # UGB and A0, each as a ratio
STEP_LOAD = "2p"
STEP_FMAX_HZ = 1e9
ZETA_MIN, RESIDUE_MIN_PCT = 0.4, 1.0
SHOWN_DEG = 1.0                 # smaller phase terms are summed in one row
DOUBLET = 0.05                  # a pole and a zero this close are one row


def ngspice_loop(folder, vin):
    """f and T = -v(out)/v(inn) from the ac bench's file at one level."""
    path = Path(folder) / f"ac_{vin:g}.txt"
    if not path.is_file():
        path = Path(folder) / f"ac_{level_tag(vin)}.txt"
    f, out, inn = two_vectors(path, "c", "v(out), v(inn)")
    return f, -out / inn


def farad(text):
    return float(text.rstrip("p")) * 1e-12


def is_off(row):
    return (abs(row["pm_ng"] - row["pm_mo"]) > PM_TOL_DEG
            or abs(row["ugb_mo"] / row["ugb_ng"] - 1) > REL_TOL
            or abs(10 ** ((row["a0_mo"] - row["a0_ng"]) / 20) - 1) > REL_TOL)


def compare(p, runs):
    """One row a load and level: ngspice's and the model's A0, UGB and PM, with the model's
    open-loop analysis."""
    rows = []
    for load in LOADS:
        for vin in LEVELS:
            f, T = ngspice_loop(runs[load], vin)
            m = loop_margins(f, T)
            ol = ss.analyse_open_loop(ss.level_at(p, vin), farad(load))
            rows.append(dict(load=load, vin=vin, a0_ng=m["a0_db"], ugb_ng=m["ugb_hz"],
                             pm_ng=m["pm_deg"], a0_mo=20 * math.log10(abs(ol["A0"])),
                             ugb_mo=ol["ugb"], pm_mo=ol["pm_raw"], rhp=ol["rhp_poles"], ol=ol))
    return rows


def comparison_table(rows):
    lines = ["| load pF | level V | A0 dB ngspice | A0 dB model | UGB MHz ngspice | UGB MHz model "
             "| PM deg ngspice | PM deg model | RHP poles, model | off |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for r in rows:
        off = is_off(r)
        misses += off
        lines.append(f"| {r['load'].rstrip('p')} | {r['vin']:.2f} | {r['a0_ng']:.1f} | "
                     f"{r['a0_mo']:.1f} | {r['ugb_ng'] / 1e6:.1f} | {r['ugb_mo'] / 1e6:.1f} | "
                     f"{r['pm_ng']:.1f} | {r['pm_mo']:.1f} | {r['rhp']} | {'yes' if off else ''} |")
    return lines, misses


def residue_table(p):
    lines = ["| level V | f_n MHz | zeta | residue in the step % | marked |",
             "|---|---|---|---|---|"]
    marked = 0
    for vin in LEVELS:
        pairs = ss.step_pairs(ss.level_at(p, vin), farad(STEP_LOAD), STEP_FMAX_HZ)
        if not pairs:
            lines.append(f"| {vin:.2f} | none | | | |")
        for fn, zeta, pct in pairs:
            mark = zeta < ZETA_MIN and pct >= RESIDUE_MIN_PCT
            marked += mark
            lines.append(f"| {vin:.2f} | {fn / 1e6:.1f} | {zeta:.3f} | {pct:.2f} | "
                         f"{'yes' if mark else ''} |")
    return lines, marked


def merged(terms):
    """The phase terms sorted by frequency, with each pole and zero of one kind (real or pair)
    within DOUBLET of each other in frequency joined into one doublet row."""
    rows = []
    for kind, f0, zeta, rhp, deg in sorted(terms, key=lambda term: term[1]):
        name = kind + (" pair" if zeta is not None else "") + (", RHP" if rhp else "")
        last = rows[-1] if rows else None
        if (last and not last["doublet"] and last["kind"] != kind and last["pair"] == (zeta is not None)
                and f0 <= last["f0"] * (1 + DOUBLET)):
            last.update(doublet=True, name=f"doublet ({last['name']}, {name})",
                        deg=last["deg"] + deg, zeta=None)
            continue
        rows.append(dict(kind=kind, pair=zeta is not None, name=name, f0=f0, zeta=zeta, deg=deg,
                         doublet=False))
    return rows


def phase_table(row):
    """The model's poles and zeros with their phase at its first crossing."""
    ol = row["ol"]
    terms = ss.phase_terms(ol, ol["ugb"])
    lines = [f"### {row['load'].rstrip('p')} pF, {row['vin']:.2f} V: UGB {ol['ugb'] / 1e6:.1f} MHz, "
             f"PM {ol['pm_raw']:.1f} deg",
             "",
             "| root | f MHz | zeta | phase deg |",
             "|---|---|---|---|"]
    rest, n_rest = 0.0, 0
    for item in merged(terms):
        if abs(item["deg"]) < SHOWN_DEG:
            rest += item["deg"]
            n_rest += 1
            continue
        zeta = "" if item["zeta"] is None else f"{item['zeta']:.3f}"
        lines.append(f"| {item['name']} | {item['f0'] / 1e6:.4g} | {zeta} | {item['deg']:+.1f} |")
    lines.append(f"| {n_rest} further rows | | | {rest:+.1f} |")
    lines.append(f"| sum: the phase of the loop | | | {sum(term[-1] for term in terms):+.1f} |")
    return lines


def record(fit, runs):
    """The whole record as Markdown, and the number of rows off and pairs marked."""
    sources.check_fit(fit)
    p = ss.load_params(fit)
    with open(fit, "rb") as fh:
        digest = tomllib.load(fh)["meta"]["sources_sha256"]
    rows = compare(p, runs)
    comparison, misses = comparison_table(rows)
    residues, marked = residue_table(p)
    lines = [
        "# Nodal model against ngspice ac",
        "",
        "The nodal model of `model/smallsignal.py`, fitted at typical, is set here beside the "
        "open loop of the transistors from the ac bench at typical (extracted core). The loop is "
        "broken at INN with INP at AC ground, and the local loops stay closed. A row is marked "
        f"when the model's PM differs from ngspice's by more than {PM_TOL_DEG:g} deg, or its UGB "
        f"or its A0 by more than {REL_TOL:.0%}.",
        "",
        f"The fit is `{fit}`, made on sources with SHA-256 `{digest[:16]}`. "
        "You can remake this page with `make model-vs-ac`, or refit every corner and remake it "
        "with `make fits`.",
        "",
        *comparison,
        "",
        f"{misses} of {len(rows)} rows are off.",
        "",
        f"## Closed-loop pairs at {STEP_LOAD.rstrip('p')} pF",
        "",
        f"Each complex pole pair of the model's buffer below {STEP_FMAX_HZ / 1e9:g} GHz is listed "
        "with its residue in the unit step, the amplitude 2 |R/p| of its term in % of the final "
        f"value. A pair is marked when its zeta is below {ZETA_MIN:g} and its residue is "
        f"{RESIDUE_MIN_PCT:g} % or more.",
        "",
        *residues,
        "",
        f"{marked} pairs are marked.",
        "",
        "## Where the phase goes",
        "",
        "For each case, the model's open-loop poles and zeros are listed with the phase that each "
        "gives at the model's crossing, as the change of arg(1 - s/r) from DC. A conjugate pair "
        f"is one row, and so is a pole and zero of one kind within {DOUBLET:.0%} of each other in "
        f"frequency (a doublet, at the first one's frequency). Rows below {SHOWN_DEG:g} deg are "
        "summed in one, and the last row is the phase of the loop itself, so that PM is 180 deg "
        "plus that sum.",
    ]
    for row in rows:
        lines += ["", *phase_table(row)]
    return "\n".join(lines) + "\n", misses, marked


def main(argv=None):
    ap = argparse.ArgumentParser(description="the nodal model against ngspice ac")
    ap.add_argument("fit", help="fit file (model/fit/typ.toml)")
    ap.add_argument("--run", action="append", required=True, metavar="LOAD=FOLDER",
                    help="the ac bench's run folder at each load, e.g. 10p=build/.../typ_cload_10p")
    args = ap.parse_args(argv)
    runs = dict(item.split("=", 1) for item in args.run)
    missing = [load for load in LOADS if load not in runs]
    if missing:
        ap.error("no run folder for " + ", ".join(missing))
    print(f"model_vs_ac: comparing {args.fit} with {len(runs)} ac runs", file=sys.stderr)
    try:
        text, misses, marked = record(args.fit, runs)
    except sources.SourceError as err:
        print(f"model_vs_ac: {err}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"model_vs_ac: {misses} rows off, {marked} pairs marked", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
