#!/usr/bin/env python3
"""xschem views from a SPICE leaf cell."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOOL = "tools/spice2sch.py"
KIT_LIB = "sg13g2_pr"          # under libs.tech/xschem
# model -> symbol pin (or attribute) of each net on the device line
DEVICES = {
    "sg13_hv_nmos": ("D", "G", "S", "B"),
    "sg13_hv_pmos": ("D", "G", "S", "B"),
    "rsil": ("P", "M", "@body"),
    "cap_cmim": ("c0", "c1"),
}
GRID_X, GRID_Y, COLUMNS = 700, 240, 2    # device pitch
PORT_X, PORT_PITCH = -400, 40            # port column


class SpiceError(Exception):
    pass


@dataclass
class Device:
    line: int
    name: str                  # as written, e.g. XM1
    model: str
    nets: list
    params: dict               # lower-case name -> value text
    comment: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list
    notes: list                # comments of no device


@dataclass
class Symbol:
    path: Path
    pins: dict                 # name -> (x, y)
    order: list                # netlist order
    formats: str
    template: dict


def logical_lines(text):
    """(line number, text, end-of-line comment) with '+' continuations joined."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.lstrip().startswith("+"):
            if not out or out[-1][1].lstrip().startswith("*") or not out[-1][1].strip():
                raise SpiceError(f"line {number}: '+' continues no statement")
            body, _, tail = line.lstrip()[1:].partition(" ; ")
            first, text_so_far, eol = out[-1]
            out[-1] = (first, text_so_far + " " + body.strip(), (eol + " " + tail.strip()).strip())
            continue
        body, _, tail = line.partition(" ; ")
        out.append((number, body, tail.strip()))
    return out


def parse(path):
    text = Path(path).read_text()
    name, ports, directions, devices, notes, pending = None, [], {}, [], [], []
    ended = False
    for number, line, eol in logical_lines(text):
        stripped = line.strip()
        if not stripped:
            notes.extend(pending)
            pending = []
            continue
        if stripped.startswith("*"):
            comment = stripped[1:].strip()
            port = re.fullmatch(r"(?i)port\s+(\S+)\s+(in|out|inout)", comment)
            if port:
                directions[port[1]] = port[2].lower()
            elif comment:
                pending.append(comment)
            continue
        words = stripped.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise SpiceError(f"line {number}: a second .subckt; a leaf file holds one")
            if len(words) < 3 or any("=" in word or word.lower() == "params:" for word in words):
                raise SpiceError(f"line {number}: expected '.subckt NAME port ...' without parameters")
            name, ports = words[1], words[2:]
            if len({port.lower() for port in ports}) != len(ports):
                raise SpiceError(f"line {number}: a port is listed twice")
            notes.extend(pending + ([eol] if eol else []))
            pending = []
            continue
        if head == ".ends":
            if name is None or ended:
                raise SpiceError(f"line {number}: .ends without .subckt")
            if len(words) > 2 or len(words) == 2 and words[1].lower() != name.lower():
                raise SpiceError(f"line {number}: .ends names another subcircuit than {name}")
            ended = True
            notes.extend(pending)
            pending = []
            continue
        if name is None or ended:
            raise SpiceError(f"line {number}: '{stripped}' outside the .subckt")
        devices.append(device(number, words, pending + ([eol] if eol else [])))
        pending = []
    notes.extend(pending)
    if name is None:
        raise SpiceError("no .subckt in the file")
    if not ended:
        raise SpiceError(f"no .ends for {name}")
    seen = set()
    for dev in devices:
        if dev.name.lower() in seen:
            raise SpiceError(f"line {dev.line}: {dev.name} is defined twice")
        seen.add(dev.name.lower())
    unknown = [port for port in directions if port.lower() not in {p.lower() for p in ports}]
    if unknown:
        raise SpiceError(f"'* port' names {', '.join(unknown)}, not a port of {name}")
    low = {port.lower(): port for port in ports}
    return Cell(name, ports, {low[k.lower()]: v for k, v in directions.items()}, devices, notes)


def device(number, words, comment):
    if not re.fullmatch(r"(?i)x\w+", words[0]):
        raise SpiceError(f"line {number}: '{words[0]}': only X instances of "
                         f"{', '.join(DEVICES)} are handled")
    positional = [word for word in words[1:] if "=" not in word]
    assigns = [word for word in words[1:] if "=" in word]
    if words[1:len(positional) + 1] != positional:
        raise SpiceError(f"line {number}: a net or model after the parameters")
    if not positional:
        raise SpiceError(f"line {number}: no model on {words[0]}")
    model = positional[-1].lower()
    if model not in DEVICES:
        raise SpiceError(f"line {number}: unknown device model '{positional[-1]}' "
                         f"(handled: {', '.join(DEVICES)})")
    nets = positional[:-1]
    if len(nets) != len(DEVICES[model]):
        raise SpiceError(f"line {number}: {model} takes {len(DEVICES[model])} nets, "
                         f"{words[0]} has {len(nets)}")
    params = {}
    for word in assigns:
        key, _, value = word.partition("=")
        if not key or not value:
            raise SpiceError(f"line {number}: '{word}' is not name=value")
        if key.lower() in params:
            raise SpiceError(f"line {number}: {key} given twice")
        params[key.lower()] = value
    return Device(number, words[0], model, nets, params, comment)


def read_symbol(path):
    """Pin centres, netlist pin order, format and template of a kit symbol."""
    text = Path(path).read_text()
    pins, order = {}, []
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        attrs = dict(re.findall(r"(\w+)=(\S+)", match[5]))
        pins[attrs["name"]] = ((x1 + x2) / 2, (y1 + y2) / 2)
        order.append((int(attrs.get("sim_pinnumber", len(order) + 1)), attrs["name"]))
    block = re.search(r"(?ms)^K \{(.*?)^\}", text)
    if not block:
        raise SpiceError(f"{path}: no K block")
    fmt = re.search(r'(?m)^format="([^"]*)"', block[1])
    tpl = re.search(r'(?ms)^template="(.*?)"\s*$', block[1])
    template = dict(re.findall(r"(?m)^\s*(\w+)=(\S*)\s*$", tpl[1])) if tpl else {}
    if not fmt:
        raise SpiceError(f"{path}: no format attribute")
    return Symbol(Path(path), pins, [name for _, name in sorted(order)], fmt[1], template)


def kit_symbols():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the kit's symbols can't be read")
    folder = Path(root, "ihp-sg13g2/libs.tech/xschem", KIT_LIB)
    found = {}
    for model, nets in DEVICES.items():
        path = folder / f"{model}.sym"
        if not path.is_file():
            raise SpiceError(f"no kit symbol {path}")
        sym = read_symbol(path)
        pins = [net for net in nets if not net.startswith("@")]
        if sym.order != pins:
            raise SpiceError(f"{path}: pins {sym.order}, expected {pins}")
        found[model] = sym
    return found


def escape(text):
    """Text for an xschem {...} field."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attribute(value):
    return f'"{value}"' if re.search(r"[\s{}\"]", value) else value


def fmt(number):
    return f"{number:g}"


def label(x, y, net, left, index):
    # lab_pin's pin is its origin, and flipped its text reads to the left
    return f"C {{devices/lab_pin.sym}} {fmt(x)} {fmt(y)} 0 {1 if left else 0} " \
           f"{{name=l{index} sig_type=std_logic lab={attribute(net)}}}"


def schematic(cell, source, symbols):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    header = [f"Generated by {TOOL} from {source}: edit {source}, not this file.",
              f"{cell.name}: {len(cell.devices)} devices, ports {' '.join(cell.ports)}."]
    lines.append(f"T {{{escape(chr(10).join(header))}}} {fmt(PORT_X)} -200 0 0 0.4 0.4 {{}}")
    if cell.notes:
        lines.append(f"T {{{escape(chr(10).join(cell.notes))}}} {fmt(PORT_X)} -120 0 0 0.25 0.25 {{}}")
    below = 60 + 25 * len(cell.notes)
    for index, port in enumerate(cell.ports):
        kind = {"in": "ipin", "out": "opin"}.get(cell.directions.get(port, "inout"), "iopin")
        lines.append(f"C {{devices/{kind}.sym}} {fmt(PORT_X)} {fmt(below + index * PORT_PITCH)} 0 0 "
                     f"{{name=p{index + 1} lab={attribute(port)}}}")

    # place the devices in a grid with their comments
    labels = 0
    for index, dev in enumerate(cell.devices):
        sym = symbols[dev.model]
        x = GRID_X * (index % COLUMNS)
        y = below + GRID_Y * (index // COLUMNS)
        attrs = {"name": dev.name[1:]}
        for key, default in sym.template.items():
            if key in ("name", "value"):
                continue
            attrs[key] = default
        allowed = set(re.findall(r"@(\w+)", sym.formats)) - {"spiceprefix", "name", "pinlist", "model", "body"}
        for key, value in dev.params.items():
            if key not in allowed:
                raise SpiceError(f"line {dev.line}: {dev.name}: parameter {key} is not in the "
                                 f"{dev.model} symbol's format ({', '.join(sorted(allowed))})")
            attrs[key] = value
        for key in ("w", "l"):
            if key not in dev.params:
                raise SpiceError(f"line {dev.line}: {dev.name} gives no {key}")
        attrs["model"] = dev.model
        attrs["spiceprefix"] = dev.name[0]
        for net, pin in zip(dev.nets, DEVICES[dev.model]):
            if pin == "@body":
                attrs["body"] = net
                continue
            px, py = sym.pins[pin]
            labels += 1
            lines.append(label(x + px, y + py, net, px < 0, labels))
        body = " ".join(f"{key}={attribute(value)}" for key, value in attrs.items())
        lines.append(f"C {{{KIT_LIB}/{dev.model}.sym}} {fmt(x)} {fmt(y)} 0 0 {{{body}}}")
        words = [f"{dev.name}: " + (dev.comment[0] if dev.comment else "")] + dev.comment[1:]
        lines.append(f"T {{{escape(chr(10).join(words).strip())}}} {fmt(x + 110)} {fmt(y - 40)} 0 0 "
                     f"0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(cell, source):
    left = [port for port in cell.ports if cell.directions.get(port, "inout") != "out"]
    right = [port for port in cell.ports if cell.directions.get(port, "inout") == "out"]
    rows = max(len(left), len(right), 1)
    top, height, half = -10.0 * (rows - 1), 20 * rows, 80
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}"]
    lines.append(f"B 4 {-half} {fmt(top - 20)} {half} {fmt(top + height)} {{}}")
    for side, ports in ((-1, left), (1, right)):
        for row, port in enumerate(ports):
            y = top + 20 * row
            number = cell.ports.index(port) + 1
            direction = cell.directions.get(port, "inout")
            pin_x = side * (half + 20)
            lines.append(f"L 4 {side * half} {fmt(y)} {pin_x} {fmt(y)} {{}}")
            lines.append(f"B 5 {pin_x - 2.5} {fmt(y - 2.5)} {pin_x + 2.5} {fmt(y + 2.5)} "
                         f"{{name={port} dir={direction} sim_pinnumber={number}}}")
            lines.append(f"T {{{escape(port)}}} {side * (half - 5)} {fmt(y - 5)} 0 {1 if side > 0 else 0} "
                         f"0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} {-half} {fmt(top - 40)} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} {half} {fmt(top - 40)} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{{escape(f'generated by {TOOL} from {source}')}}} {-half} "
                 f"{fmt(top + height + 5)} 0 0 0.1 0.1 {{}}")
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path).resolve()
    root = Path(__file__).resolve().parents[1]
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("spice", help="cells/NAME.spice")
    parser.add_argument("-o", "--out", default=None, help="folder for NAME.sch and NAME.sym (default: beside the input)")
    args = parser.parse_args(argv)
    source = Path(args.spice)
    try:
        cell = parse(source)
        if cell.name != source.stem:
            raise SpiceError(f".subckt {cell.name} in {source.name}: the file must be {cell.name}.spice")
        sch = schematic(cell, shown(source), kit_symbols())
        sym = symbol(cell, shown(source))
    except (SpiceError, OSError) as error:
        print(f"{args.spice}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else source.parent
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell.name}.sch").write_text(sch)
    (out / f"{cell.name}.sym").write_text(sym)
    print(f"{out / cell.name}.sch, .sym: {len(cell.devices)} devices, {len(cell.ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
