"""Crossings table from signoff sim runs"""

import argparse
import csv
import sys
from pathlib import Path


def column(where):
    """A run's column: its corner and any temperature or supply that the row's own at sets."""
    words = where.split()
    return " ".join(words[:1] + [w for w in words[1:] if w.startswith(("temp=", "vdd="))])


def pivot(values_csv):
    """{row: {column: value}} and the columns in first-seen order, from a run's values.csv."""
    rows, corners = {}, []
    with open(values_csv, newline="") as fh:
        reader = csv.DictReader(fh)
        need = {"row", "where", "value", "unit"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise SystemExit(f"{values_csv}: columns {reader.fieldnames}, expected {sorted(need)}")
        for rec in reader:
            corner = column(rec["where"])
            if corner not in corners:
                corners.append(corner)
            rows.setdefault((rec["row"], rec["unit"]), {})[corner] = rec["value"]
    if not rows:
        raise SystemExit(f"{values_csv}: no rows")
    return rows, corners


def section(bench, folder):
    spec = Path(folder) / "spec"
    values = spec / "values.csv"
    if len(values.read_text().strip().splitlines()) == 1:
        lines = [f"## {bench}", "", "The run recorded no value, because one of its runs failed "
                 "(signoff sim records a row's values only when every run gives one):", ""]
        lines += (spec / "table.md").read_text().strip().splitlines()
        return lines
    rows, corners = pivot(values)
    lines = [f"## {bench}", "", "| row | unit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for (row, unit), vals in rows.items():
        cells = []
        for c in corners:
            v = vals.get(c)
            cells.append("" if v is None else f"{float(v):.4g}")
        lines.append(f"| {row} | {unit} | " + " | ".join(cells) + " |")
    lines += ["", "Worst case of each row, as the run judged it:", ""]
    lines += (spec / "table.md").read_text().strip().splitlines()
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="the crossings runs as one markdown table a bench")
    ap.add_argument("runs", nargs="+", metavar="BENCH=FOLDER",
                    help="a bench and its signoff sim folder, e.g. gmcm=build/signoff/crossings.sim.gmcm")
    args = ap.parse_args(argv)
    out = ["# Crossings", "",
           "Each block's shortest bench at the specification's four corners and at the crossings "
           "of its ranges (tools/crossings.toml), with the input stage and the bias block as "
           "schematics and the core extracted, made by `make crossings`. The ac section holds the "
           "ac bench at 20 pF at the corners and at every crossing of 3.0 and 3.6 V with -40 and "
           "105 C for tt, ss and ff devices, each with its corner's passives, and at ff, 3.3 V, "
           "-40 C (tools/crossings_ac.toml). The achand section holds the handover bench (the ac "
           "bench's open loop in 0.05 V steps across both pair handovers at 3.0 V, 20 pF) at "
           "tt and ss, each at -40 and 105 C, as its row's own at sets them; the signoff run "
           "holds it at ff.", ""]
    for item in args.runs:
        bench, folder = item.split("=", 1)
        print(f"crossings_table: {bench} from {folder}", file=sys.stderr)
        out += section(bench, folder) + [""]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
