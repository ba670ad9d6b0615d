"""Latch-up and wide-metal spacing measured on small layouts."""

import os
import re
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "tools"))
import layout_rules  # noqa: E402


def layout_python():
    """An interpreter with the klayout module: LAYOUT_PYTHON, this one, or PYTHON_EXE."""
    candidates = [os.environ.get("LAYOUT_PYTHON"), sys.executable, os.environ.get("PYTHON_EXE")]
    for python in filter(None, candidates):
        if subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return python
    pytest.fail("no Python with the klayout module: set LAYOUT_PYTHON or PYTHON_EXE")


LAYERS = layout_rules.read_layer_map(layout_rules.default_layer_map())


# write a GDS of rectangles by hand, so that the tests need no layout library
def record(kind, datatype, data=b""):
    return struct.pack(">HBB", 4 + len(data), kind, datatype) + data


def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def text(kind, value):
    data = value.encode()
    return record(kind, 6, data + b"\0" * (len(data) % 2))


def write_gds(path, boxes):
    """boxes: (layer name, x1, y1, x2, y2) in um."""
    out = record(0, 2, struct.pack(">h", 600))
    out += record(1, 2, bytes(24)) + text(2, "test")
    out += record(3, 5, real8(0.001) + real8(1e-9))
    out += record(5, 2, bytes(24)) + text(6, "top")
    for name, x1, y1, x2, y2 in boxes:
        layer, datatype = LAYERS[name]
        corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
        xy = b"".join(struct.pack(">ii", round(x * 1000), round(y * 1000)) for x, y in corners)
        out += record(8, 0) + record(13, 2, struct.pack(">h", layer))
        out += record(14, 2, struct.pack(">h", datatype)) + record(16, 3, xy) + record(17, 0)
    out += record(7, 0) + record(4, 0)
    path.write_bytes(out)
    return path


def run(path, *extra):
    result = subprocess.run([layout_python(), str(TOOL), str(path), *extra],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(output, rule):
    if rule == "LU.b":
        found = re.search(r"^LU\.b: farthest N\+ from a substrate tie ([\d.]+) um", output, re.M)
    else:
        found = re.search(rf"^{re.escape(rule)}: least space ([\d.]+) um", output, re.M)
    return float(found.group(1)) if found else None


def verdict(output, rule):
    found = re.search(rf"^{re.escape(rule)}: .*: (pass|FAIL)$", output, re.M)
    assert found, f"no line for {rule}"
    return found.group(1)


# shapes
def nplus(x, y, w=2.0, h=2.0):
    return [("Activ", x, y, x + w, y + h)]


def tie(x, y, contact=True):
    shapes = [("Activ", x, y, x + 1, y + 2), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 2.2)]
    if contact:
        shapes.append(("Cont", x + 0.42, y + 0.92, x + 0.58, y + 1.08))
    return shapes


def pair(layer, wide, space, run, thin=0.2, x=0.0, y=0.0):
    """A line wide across and 'run' long, and a thin neighbour at 'space' along it."""
    return [(layer, x, y, x + wide, y + run + 2), (layer, x + wide + space, y + 1, x + wide + space + thin, y + 1 + run)]


# LU.b
def test_latchup_near_tie_passes(tmp_path):
    result = run(write_gds(tmp_path / "near.gds", nplus(0, 0) + tie(15, 0)))
    assert result.returncode == 0
    assert figure(result.stdout, "LU.b") == pytest.approx(15.0, abs=0.05)
    assert verdict(result.stdout, "LU.b") == "pass"


def test_latchup_far_tie_fails(tmp_path):
    result = run(write_gds(tmp_path / "far.gds", nplus(0, 0) + tie(25, 0)))
    assert result.returncode != 0
    assert figure(result.stdout, "LU.b") == pytest.approx(25.0, abs=0.05)
    assert verdict(result.stdout, "LU.b") == "FAIL"


def test_latchup_counts_every_part_of_a_long_area(tmp_path):
    # the strip touches the tie's reach at one end only: 43 um at the other
    result = run(write_gds(tmp_path / "strip.gds", nplus(0, 0, w=40, h=1) + tie(-4, 0)))
    assert result.returncode != 0
    assert figure(result.stdout, "LU.b") == pytest.approx(43.0, abs=0.05)


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    boxes = nplus(0, 0) + tie(5, 0) + nplus(100, 0) + [("NWell", 98, -2, 104, 4)]
    result = run(write_gds(tmp_path / "well.gds", boxes))
    assert result.returncode == 0
    assert figure(result.stdout, "LU.b") == pytest.approx(5.0, abs=0.05)


def test_latchup_tie_needs_a_contact(tmp_path):
    result = run(write_gds(tmp_path / "open.gds", nplus(0, 0) + tie(5, 0, contact=False)))
    assert result.returncode != 0
    assert verdict(result.stdout, "LU.b") == "FAIL"


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_takes_the_farthest(tmp_path, order):
    groups = [nplus(0, 0) + tie(12, 0), nplus(0, 50) + tie(18, 50)][::order]
    result = run(write_gds(tmp_path / "two.gds", groups[0] + groups[1]))
    assert result.returncode == 0
    assert figure(result.stdout, "LU.b") == pytest.approx(18.0, abs=0.05)


# wide-metal spacing
@pytest.mark.parametrize("space, expected", [(0.20, "FAIL"), (0.23, "pass")])
def test_metal1_beside_wide_line(tmp_path, space, expected):
    result = run(write_gds(tmp_path / "m1.gds", pair("Metal1", 0.5, space, 1.5)))
    assert verdict(result.stdout, "M1 wide") == expected
    assert figure(result.stdout, "M1 wide") == pytest.approx(space, abs=0.001)
    assert (result.returncode == 0) == (expected == "pass")


def test_metal1_narrow_line_or_short_run_is_not_judged(tmp_path):
    boxes = pair("Metal1", 0.3, 0.20, 3) + pair("Metal1", 0.5, 0.20, 0.8, x=20)
    result = run(write_gds(tmp_path / "m1ok.gds", boxes))
    assert result.returncode == 0
    assert figure(result.stdout, "M1 wide") is None


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.22, "FAIL"), (0.25, "pass")])
def test_upper_metal_beside_wide_line(tmp_path, layer, space, expected):
    result = run(write_gds(tmp_path / "mx.gds", pair(layer, 0.45, space, 1.5)))
    assert verdict(result.stdout, "M2-M5 wide") == expected
    assert figure(result.stdout, "M2-M5 wide") == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("space, expected", [(0.5, "FAIL"), (0.65, "pass")])
def test_metal_over_ten_microns(tmp_path, space, expected):
    result = run(write_gds(tmp_path / "m10.gds", pair("Metal2", 12, space, 12, thin=0.5)))
    assert verdict(result.stdout, "M1-M5 over 10 um") == expected
    assert figure(result.stdout, "M1-M5 over 10 um") == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("space, run_um, expected", [(4.0, 60, "FAIL"), (5.5, 60, "pass"), (4.0, 40, "pass")])
def test_topmetal2_beside_wide_line(tmp_path, space, run_um, expected):
    result = run(write_gds(tmp_path / "tm2.gds", pair("TopMetal2", 6, space, run_um, thin=2)))
    assert verdict(result.stdout, "TM2 wide") == expected
    assert (result.returncode == 0) == (expected == "pass")


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_takes_the_least(tmp_path, order):
    groups = [pair("Metal1", 0.5, 0.20, 3), pair("Metal1", 0.5, 0.18, 3, x=20)][::order]
    result = run(write_gds(tmp_path / "least.gds", groups[0] + groups[1]))
    assert figure(result.stdout, "M1 wide") == pytest.approx(0.18, abs=0.001)
    assert result.returncode != 0


# inputs
def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert run(path).returncode != 0


def test_unreadable_layer_map_fails(tmp_path):
    gds = write_gds(tmp_path / "ok.gds", nplus(0, 0) + tie(5, 0))
    bad = tmp_path / "bad.lyp"
    bad.write_text("<layer-properties><properties>")
    assert run(gds, "--layers", str(bad)).returncode != 0
