"""Fit sources and the committed fits"""

from pathlib import Path

import pytest

from model import sources

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow", "slow_cold", "fast")
FITS = sorted(set(CORNERS) | {path.stem for path in (ROOT / "model" / "fit").glob("*.toml")})


def _tree(root):
    """A small project with one file for each of the fit's source patterns."""
    for name in ("cells/pelad_a.spice", "cells/pelad_b.spice", "spice/pelad_core.spice",
                 "layout/pelad_core.tcl", "model/fit.py", "model/netlist.py", "model/ngspice.py"):
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}\n.end\n")
    return root


def test_hash_is_kept_by_equal_sources_and_moved_by_one_byte(tmp_path):
    root = _tree(tmp_path)
    first = sources.content_hash(root=root)
    print(f"hash of the small tree: {first[:12]}")
    assert sources.content_hash(root=root) == first
    cell = root / "cells" / "pelad_b.spice"
    data = bytearray(cell.read_bytes())
    data[3] ^= 0x01
    cell.write_bytes(bytes(data))
    assert sources.content_hash(root=root) != first
    data[3] ^= 0x01
    cell.write_bytes(bytes(data))
    assert sources.content_hash(root=root) == first


def test_hash_moves_with_a_renamed_or_added_cell(tmp_path):
    root = _tree(tmp_path)
    first = sources.content_hash(root=root)
    (root / "cells" / "pelad_b.spice").rename(root / "cells" / "pelad_c.spice")
    renamed = sources.content_hash(root=root)
    assert renamed != first
    (root / "cells" / "pelad_d.spice").write_text("* pelad_d\n.end\n")
    assert sources.content_hash(root=root) not in (first, renamed)


@pytest.mark.parametrize("missing", ["layout/pelad_core.tcl", "model/fit.py"])
def test_a_missing_source_fails(tmp_path, missing):
    root = _tree(tmp_path)
    (root / missing).unlink()
    with pytest.raises(sources.SourceError, match=missing):
        sources.content_hash(root=root)


def test_a_pattern_without_a_file_fails(tmp_path):
    root = _tree(tmp_path)
    for path in (root / "spice").glob("*.spice"):
        path.unlink()
    with pytest.raises(sources.SourceError, match=r"spice/\*\.spice"):
        sources.content_hash(root=root)


def test_check_fit_names_the_refresh_command(tmp_path):
    root = _tree(tmp_path)
    fit = tmp_path / "slow.toml"
    fit.write_text(f'[meta]\nsources_sha256 = "{sources.content_hash(root=root)}"\n')
    sources.check_fit(fit, root)
    (root / "layout" / "pelad_core.tcl").write_text("box 0 0 1 1\n")
    with pytest.raises(sources.SourceError, match="make fit CORNER=slow"):
        sources.check_fit(fit, root)
    fit.write_text("[meta]\n")
    with pytest.raises(sources.SourceError, match="records no hash"):
        sources.check_fit(fit, root)


@pytest.mark.parametrize("corner", FITS)
def test_committed_fit_is_of_todays_sources(corner):
    path = ROOT / "model" / "fit" / f"{corner}.toml"
    print(f"checking {path.relative_to(ROOT)} against today's sources")
    assert path.is_file(), f"no committed fit {path.relative_to(ROOT)}: make fit CORNER={corner}"
    try:
        sources.check_fit(path)
    except sources.SourceError as err:
        pytest.fail(str(err))
