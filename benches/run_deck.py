"""Deck runner with devices found by their nets"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import ngspice  # noqa: E402
from model.netlist import NetlistError, amp_devices, ngspice_name, role  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
AMP = ROOT / "spice" / "pelad_amp.spice"
PLACE = re.compile(r"\{\{\s*(each\s+)?(\w+)(?:\[(\w+)\])?\s*\}\}")
# a printed figure, or a measure's with its window after it
FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?[A-Za-z_]\w*\s*=\s*\S+(?:\s+\w+\s*=.*)?\s*$")


class DeckError(RuntimeError):
    """The deck can't be written or its run failed."""


def expand(text, devices):
    """The deck with each {{role}}, {{role[param]}} and {{each role[param]}} replaced.

    {{role}} becomes one device's inner element, a finger written the right way round where there
    is one. {{role[param]}} becomes the sum of param over the role's fingers, and
    {{each role[param]}} the fingers' vectors one after another, for a save line.
    """
    def one(match):
        each, name, param = match.groups()
        found = role(devices, name)
        names = [ngspice_name(path, kind) for path, kind, _ in found]
        if not param:
            if each:
                raise DeckError(f"{match.group(0)}: 'each' needs a [param]")
            return names[0]
        vectors = [f"@{n}[{param}]" for n in names]
        return " ".join(vectors) if each else "(" + " + ".join(vectors) + ")"

    try:
        return PLACE.sub(one, text)
    except NetlistError as err:
        raise DeckError(str(err)) from None


def header_params(header):
    """name -> line of every .param in signoff's header."""
    params = {}
    for line in header.splitlines():
        for name in re.findall(r"(\w+)\s*=", line) if line.lower().startswith(".param") else ():
            params[name.lower()] = line
    return params


def write_deck(template, header_path, netlist_path, devices):
    """The deck as run: signoff's models first, the template's own defaults dropped where the
    header sets them, and the header's parameters again at the end, since the last .param wins."""
    header = Path(header_path).read_text()
    given = header_params(header)
    lines = template.splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        low = line.strip().lower()
        if low == ".end":
            continue
        words = re.findall(r"(\w+)\s*=", line) if low.startswith(".param") else []
        if words and all(w.lower() in given for w in words):
            continue
        include = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line.strip())
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {ROOT / include.group(1)}"
        body.append(line)
    tail = sorted(set(given.values()), key=list(given.values()).index)
    deck = [title, f".include {header_path}", f".include {netlist_path}", *body, *tail, ".end"]
    return expand("\n".join(deck) + "\n", devices)


def run(deck_path, folder, minutes):
    """Run ngspice on the deck and return its figures, or fail with the log's first error."""
    try:
        done = ngspice.run(deck_path, folder, minutes)
    except ngspice.NgspiceError as err:
        raise DeckError(str(err)) from None
    found = figures(done.stdout)
    if not found:
        raise DeckError(f"ngspice printed no figure; see {Path(deck_path).stem}.log in {folder}")
    return found


def figures(text):
    """The lines of ngspice's output that signoff reads as figures."""
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def main(argv=None):
    ap = argparse.ArgumentParser(description="run a deck whose devices are named by role")
    ap.add_argument("deck", help="deck template, such as benches/outstage.sp")
    ap.add_argument("--minutes", type=float, default=30, help="longest run")
    args = ap.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run through signoff sim")

    # find the devices
    devices = amp_devices([netlist, AMP])
    print(f"# {args.deck}: {len(devices)} devices in the buffer", flush=True)

    # write and run the deck
    template = (ROOT / args.deck).read_text()
    deck_path = Path(folder) / Path(args.deck).name
    deck_path.write_text(write_deck(template, header, netlist, devices))
    for line in run(deck_path, folder, args.minutes):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, NetlistError) as err:
        print(f"run_deck: {err}", file=sys.stderr)
        sys.exit(1)
