"""Datasheet tables from sign-off runs"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = re.compile(r"^<!-- generated: (\w+) -->$")
END = "<!-- end generated -->"
STRETCH = re.compile(r"stretch row (\w+), (met|missed|measured)\b")
SOURCES = {"model": "model", "seq_sim": "RTL", "seq_flow": "routed"}


class DatasheetError(RuntimeError):
    """A run, a configuration or the document lacks what the tables need."""


def load_config(path):
    """A signoff configuration with its includes: corners in order and [[spec]] rows by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DatasheetError(f"{path}: {err}") from err
    corners, rows, locked = [], {}, set()
    include = data.get("include")
    if include:
        inner = load_config(ROOT / include if not Path(include).is_absolute() else include)
        corners, rows = inner["corners"], dict(inner["rows"])
        locked = set(inner["rows"])
    corners += [c["name"] for c in data.get("corner", [])]
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{path}: a [[spec]] without name or figure")
        rows[spec["name"]] = spec
    layouts = [c["name"] for c in data.get("cell", []) if "layout" in c]
    still = {b["name"] for b in data.get("bench", []) if "no_corners" in b}
    if include:
        still |= inner["no_corners"]
    if data.get("library", {}).get("layout"):
        layouts += data["library"].get("cells", [])
    return {"kind": data.get("kind"), "corners": corners, "rows": rows, "locked": locked,
            "layouts": layouts, "no_corners": still}


def read_values(path):
    """[(row, where, value, unit)] from a run's values.csv; an empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; run the sign-off first")
    out = []
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        need = {"row", "where", "value", "unit"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {sorted(need)}")
        for n, rec in enumerate(reader, start=2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError) as err:
                raise DatasheetError(f"{path}:{n}: value {rec['value']!r} is not a number") from err
            if not rec["row"] or not rec["where"] or math.isnan(value):
                raise DatasheetError(f"{path}:{n}: incomplete line")
            out.append((rec["row"], rec["where"], value, rec["unit"]))
    if not out:
        raise DatasheetError(f"{path}: no values")
    return out


def read_report(path):
    """{row: item} of the report's spec check, with the run's verdict and signoff version."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict, version = report["verdict"], report["version"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise DatasheetError(f"{path}: no spec check in the report ({err})") from err
    items = {item["name"]: item for item in items}

    # Stretch rows gate nothing, so the report gives them as notes, not items.
    for note in report["checks"]["spec"].get("notes", []):
        m = STRETCH.match(note)
        if m:
            items[m.group(1)] = {"name": m.group(1), "status": m.group(2), "text": note}
    return items, verdict, version


def read_table(path, config, pending_keys, name):
    """{row: item} from a signoff sim's table.md, whose rows are named by their about text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the run made no table")
    by_about = {spec.get("about"): row for row, spec in config["rows"].items()}
    items = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] not in by_about:
            raise DatasheetError(f"{path}: a line that names no row: {line!r}")
        row, verdict = by_about[cells[0]], cells[7]
        word = next((w for w in ("not measured", "measured", "met", "missed")
                     if verdict.startswith(w)), None)
        if word is None:
            raise DatasheetError(f"{path}: row {row} has the status {verdict!r}")
        items[row] = {"name": row, "status": "missed" if word == "not measured" else word,
                      "pending": f"{name}:spec:{row}" in pending_keys}
    if not items:
        raise DatasheetError(f"{path}: no rows")
    return items


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def worst(values, spec):
    """The value nearest its limit, or None for a row without one."""
    lo, hi = spec.get("min"), spec.get("max")
    if lo is None and hi is None:
        return None

    def margin(v):
        return min(v - lo if lo is not None else math.inf, hi - v if hi is not None else math.inf)
    return min(values, key=margin)


def number(v):
    if v == 0:
        return "0"
    if abs(v) >= 1000:
        return f"{v:.0f}"
    text = f"{v:.4g}"
    if "e" in text:
        text = f"{v:.2e}"
    return text


def cell(records, spec):
    """One corner's figure: the worst of its conditions, the range of its samples, or the
    statistic's two bounds."""
    if not records:
        return ""
    values = [v for _, v in records]
    lo, hi = min(values), max(values)
    span = number(lo) if lo == hi else f"{number(lo)} to {number(hi)}"
    statistic = {where.split(",", 1)[1].strip() for where, _ in records if "," in where}
    if statistic:
        return f"{span} ({', '.join(sorted(statistic))})"
    samples = sum("sample" in where for where, _ in records)
    w = worst(values, spec)
    if samples or w is None:
        return span + (f" ({samples} samples)" if samples else "")
    where = next(where for where, v in records if v == w)
    condition = " ".join(where.split()[1:])
    return number(w) + (f" ({condition})" if condition and len(records) > 1 else "")


def limit_text(spec):
    lo, hi, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    parts = []
    if lo is not None:
        parts.append(f">= {number(lo)}")
    if hi is not None:
        parts.append(f"<= {number(hi)}")
    if not parts:
        return "none"
    return " and ".join(parts) + (f" {unit}" if unit else "")


def source(spec, config):
    bench = spec["figure"].split(".", 1)[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if config["kind"] == "analog":
        return "extracted"
    return "extracted core" if config["layouts"] else "schematic"


def status(spec, item):
    if item is None:
        raise DatasheetError(f"row {spec['name']}: not in the run's report")
    if spec.get("min") is None and spec.get("max") is None:
        return "reported"
    if spec.get("stretch") and item["status"] not in ("met", "missed"):
        raise DatasheetError(f"stretch row {spec['name']}: no verdict in the report")
    if item["status"] not in ("pass", "fail", "met", "missed"):
        raise DatasheetError(f"row {spec['name']}: status {item['status']!r}")
    met = item["status"] in ("pass", "met")
    text = "met" if met else "unmet"
    if spec.get("stretch"):
        text += ", stretch"
    elif not met and item.get("pending"):
        text += ", pending"
    return text


def row_table(config, values, report, names):
    corners = config["corners"]
    head = ["row", "figure", "limit"] + corners + ["worst", "source", "status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    by_row = {}
    for row, where, value, _ in values:
        by_row.setdefault(row, []).append((where, value))
    for name in names:
        spec = config["rows"][name]
        found = by_row.get(name, [])
        cells = [cell([(w, v) for w, v in found if corner_of(w) == c], spec) for c in corners]
        w = worst([v for _, v in found], spec) if found else None
        still = spec["figure"].split(".", 1)[0] in config["no_corners"]
        if not found:
            worst_text = "not measured"
        elif w is None:
            worst_text = ""
        elif still:
            cells = [""] * len(corners)
            worst_text = f"{number(w)} (no analog corner)"
        else:
            where = next(where for where, v in found if v == w)
            worst_text = f"{number(w)} ({where})"
        unit = spec.get("unit", "")
        label = f"{name} ({unit})" if unit else name
        lines.append("| " + " | ".join([label, f"`{spec['figure']}`", limit_text(spec)] + cells +
                                       [worst_text, source(spec, config),
                                        status(spec, report.get(name))]) + " |")
    return lines


def pending_list(path):
    """[(key, reason)] of the pending list, one row a line."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{n}: a key without its reason")
        out.append((parts[0], parts[1].strip()))
    return out


def commit_of(folder):
    """The short hash of the checkout that a run folder lies in."""
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError(f"{folder}: not in a git checkout, so the run's sources are unknown")
    return done.stdout.strip()


def sections(runs, pending):
    """{section name: lines} for the datasheet's generated blocks."""
    out, stamp = {}, []
    for name, (config, values, report, verdict, version, commit) in runs.items():
        rows = config["rows"]
        if config["locked"]:
            out[f"{name}_locked"] = row_table(config, values, report,
                                              [r for r in rows if r in config["locked"]])
            out[f"{name}_own"] = row_table(config, values, report,
                                           [r for r in rows if r not in config["locked"]])
        else:
            out[name] = row_table(config, values, report, list(rows))
        stamp.append(f"`signoff run signoff/{name}.toml` ({verdict}, signoff {version}, "
                     f"sources of commit {commit})")
    out["pending"] = [f"| `{key}` | {reason} |" for key, reason in pending]
    out["pending"][:0] = ["| item | reason and best figure |", "|---|---|"]
    out["runs"] = ["Generated by `make datasheet` (tools/datasheet.py) from the values and report "
                   "of " + " and ".join(stamp) + ", the runs that `make check` makes."]
    return out


def sim_record(item, title, command, pending):
    """A markdown record of one signoff sim run: each row at each corner, failures too."""
    config_path, folder = item.split("=", 1)
    print(f"datasheet: {config_path} from {folder}", file=sys.stderr)
    config = load_config(config_path)
    name = Path(config_path).stem
    keys = {key for key, _ in pending}
    items = read_table(Path(folder) / "spec" / "table.md", config, keys, name)
    values = read_values(Path(folder) / "spec" / "values.csv")
    ran = {corner_of(where) for _, where, _, _ in values}
    config = dict(config, corners=[c for c in config["corners"] if c in ran] +
                  sorted(ran - set(config["corners"])))
    lines = [f"# {title}", "", f"Generated by tools/datasheet.py from the values and table of "
             f"`{command or 'signoff sim'}`, with the run folder `{folder}`.", ""]
    lines += row_table(config, values, items, [r for r in config["rows"] if r in items])
    missing = [r for r in items if items[r]["status"] == "missed" and
               not any(v[0] == r for v in values)]
    if missing:
        lines += ["", "Not measured in this run: " + ", ".join(missing) + "."]
    return "\n".join(lines)


def fill(text, blocks, every=True):
    """The document with each generated block replaced, and the names of those it holds; an
    unknown or unclosed block fails, and so does a missing one where every block is wanted."""
    out, lines, k, seen = [], text.splitlines(), 0, set()
    while k < len(lines):
        out.append(lines[k])
        m = BEGIN.match(lines[k])
        k += 1
        if not m:
            continue
        name = m.group(1)
        if name not in blocks:
            raise DatasheetError(f"no generated block named {name}")
        while k < len(lines) and lines[k] != END:
            k += 1
        if k == len(lines):
            raise DatasheetError(f"block {name} has no end line")
        out += blocks[name] + [END]
        seen.add(name)
        k += 1
    missing = sorted(set(blocks) - seen)
    if every and missing:
        raise DatasheetError(f"the document has no place for {', '.join(missing)}")
    return "\n".join(out) + "\n", seen


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="append", default=[], metavar="CONFIG=FOLDER",
                    help="a configuration and its signoff run folder, e.g. "
                         "signoff/pelad.toml=build/signoff/pelad")
    ap.add_argument("--sim", metavar="CONFIG=FOLDER",
                    help="print one table of a signoff sim folder instead")
    ap.add_argument("--title", default="Run", help="the heading of a --sim table")
    ap.add_argument("--command", default="", help="the command that made a --sim run")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--doc", help="rewrite the generated blocks of this document, which must "
                    "hold every block")
    ap.add_argument("--also", action="append", default=[],
                    help="rewrite the generated blocks of another document, which may hold some")
    args = ap.parse_args(argv)
    try:
        if args.sim:
            print(sim_record(args.sim, args.title, args.command, pending_list(args.pending)))
            return 0
        if not args.run:
            raise DatasheetError("give --run or --sim")
        runs = {}
        for item in args.run:
            config_path, folder = item.split("=", 1)
            print(f"datasheet: {config_path} from {folder}", file=sys.stderr)
            report, verdict, version = read_report(Path(folder) / "report.json")
            runs[Path(config_path).stem] = (load_config(config_path),
                                            read_values(Path(folder) / "spec" / "values.csv"),
                                            report, verdict, version, commit_of(folder))
        blocks = sections(runs, pending_list(args.pending))
        if args.doc:
            for path, every in [(args.doc, True)] + [(x, False) for x in args.also]:
                doc = Path(path)
                text, seen = fill(doc.read_text(), blocks, every)
                if not seen:
                    raise DatasheetError(f"{doc}: no generated block")
                doc.write_text(text)
                print(f"datasheet: {doc} rewritten ({', '.join(sorted(seen))})", file=sys.stderr)
        else:
            for name, lines in blocks.items():
                print(f"## {name}\n\n" + "\n".join(lines) + "\n")
    except (DatasheetError, ValueError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
