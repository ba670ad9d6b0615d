"""Latch-up and wide-metal spacing on a GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

LU_B_UM = 20.0
SEARCH_UM = 200.0

# rule, layers, width above, run above, least space (um)
WIDE_RULES = [
    ("M1 wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("M2-M5 wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1-M5 over 10 um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2 wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]
BASE_LAYERS = ["Activ", "pSD", "NWell", "Cont"]


def default_layer_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def read_layer_map(path):
    """Drawing layers of the kit's layer properties, as {name: (layer, datatype)}."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SystemExit(f"layer map {path}: {error}")
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        if not name.endswith(".drawing") or "/" not in source:
            continue
        layer, datatype = source.split("/")
        layers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    wanted = BASE_LAYERS + sorted({name for _, names, _, _, _ in WIDE_RULES for name in names})
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise SystemExit(f"layer map {path}: no drawing layer for {', '.join(missing)}")
    return layers


def load(path, cell_name):
    import klayout.db as db

    if not Path(path).is_file():
        raise SystemExit(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"{path}: unreadable: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise SystemExit(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    import klayout.db as db

    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disk(radius, dbu):
    import klayout.db as db

    # Vertices on the circle: the reach is never overstated, so a point just out of reach is
    # never taken as covered.
    points = 64
    scale = radius / dbu
    return db.Polygon([db.Point(round(scale * math.cos(2 * math.pi * k / points)),
                                round(scale * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layout, cell, layers):
    """Farthest distance (um) from any N+ point outside NWell to a substrate tie."""
    activ = region(layout, cell, layers["Activ"])
    psd = region(layout, cell, layers["pSD"])
    nwell = region(layout, cell, layers["NWell"])
    contact = region(layout, cell, layers["Cont"])
    nplus = (activ - psd) - nwell
    if nplus.is_empty():
        return None, None
    ties = ((activ & psd) - nwell).interacting(contact)
    if ties.is_empty():
        return math.inf, nplus.bbox().center()

    # bisect on the reach of the ties
    dbu = layout.dbu
    low, high = 0.0, SEARCH_UM
    if not (nplus - ties.minkowski_sum(disk(high, dbu))).is_empty():
        return math.inf, (nplus - ties.minkowski_sum(disk(high, dbu))).bbox().center()
    while high - low > 0.01:
        middle = (low + high) / 2
        if (nplus - ties.minkowski_sum(disk(middle, dbu))).is_empty():
            high = middle
        else:
            low = middle
    left = nplus - ties.minkowski_sum(disk(low, dbu))
    return high, left.bbox().center() if not left.is_empty() else None


def wide_spacing(layout, cell, layers, names, width, run, space):
    """Least space (um) beside a line wider than width over a run above run, with its place."""
    import klayout.db as db

    dbu = layout.dbu
    half = round(width / 2 / dbu)
    reach = round((space + 2.0) / dbu)
    worst, where = None, None
    for name in names:
        metal = region(layout, cell, layers[name])
        if metal.is_empty():
            continue
        wide = metal.sized(-half, 2).sized(half, 2)
        edges = wide.edges() & metal.edges()
        pairs = edges.separation_check(metal.edges(), reach, False, db.Metrics.Projection,
                                       None, round(run / dbu) + 1)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if worst is None or distance < worst:
                worst, where = distance, (name, pair.bbox().center())
    return worst, where


def place(point, layout):
    if point is None:
        return ""
    return f" at ({point.x * layout.dbu:.2f}, {point.y * layout.dbu:.2f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", default=default_layer_map(), help="the kit's .lyp layer map")
    args = parser.parse_args(argv)

    layers = read_layer_map(args.layers)
    layout, cell = load(args.gds, args.cell)
    print(f"{args.gds}: cell {cell.name}")
    failed = 0

    # LU.b
    worst, point = latchup(layout, cell, layers)
    if worst is None:
        print(f"LU.b: no N+ outside NWell: pass")
    else:
        verdict = "pass" if worst <= LU_B_UM else "FAIL"
        failed += verdict == "FAIL"
        shown = f"{worst:.2f} um" if math.isfinite(worst) else f"over {SEARCH_UM:.0f} um"
        print(f"LU.b: farthest N+ from a substrate tie {shown}{place(point, layout)}"
              f" (max {LU_B_UM:g} um): {verdict}")

    # wide-metal spacing
    for rule, names, width, run, space in WIDE_RULES:
        worst, where = wide_spacing(layout, cell, layers, names, width, run, space)
        if worst is None:
            print(f"{rule}: no space under {space + 2:g} um beside a line wider than {width:g} um"
                  f" over a run above {run:g} um: pass")
            continue
        verdict = "pass" if worst >= space - 1e-6 else "FAIL"
        failed += verdict == "FAIL"
        print(f"{rule}: least space {worst:.3f} um on {where[0]}{place(where[1], layout)}"
              f" (min {space:g} um beside width > {width:g} um, run > {run:g} um): {verdict}")

    print("layout rules: " + ("pass" if not failed else f"{failed} rule(s) violated"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
