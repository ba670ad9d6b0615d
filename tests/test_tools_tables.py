"""Crossings and model-against-ac tables"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings_table  # noqa: E402
import model_vs_ac  # noqa: E402


def test_pivot_puts_each_corner_in_its_column(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n"
                   "gm1_flatness,typ,12.5,%,schematic\n"
                   "gm1_flatness,ss_cold_bcs,17.25,%,schematic\n"
                   "float_sat,ss_cold_bcs,0.1,V,schematic\n"
                   "float_sat,typ,0.2,V,schematic\n")
    rows, corners = crossings_table.pivot(csv)
    assert corners == ["typ", "ss_cold_bcs"]
    assert rows[("gm1_flatness", "%")] == {"typ": "12.5", "ss_cold_bcs": "17.25"}
    assert rows[("float_sat", "V")] == {"ss_cold_bcs": "0.1", "typ": "0.2"}


def test_pivot_keeps_a_rows_own_temperature_and_supply_apart(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n"
                   "pm,typ cload=20p temp=-40 vdd=3.0 vddl=1.08,55.5,deg,schematic\n"
                   "pm,typ cload=20p temp=105 vdd=3.0 vddl=1.08,56.5,deg,schematic\n"
                   "pm,tt_hot_3v6 cload=20p,58.0,deg,schematic\n")
    rows, corners = crossings_table.pivot(csv)
    assert corners == ["typ temp=-40 vdd=3.0", "typ temp=105 vdd=3.0", "tt_hot_3v6"]
    assert rows[("pm", "deg")]["typ temp=105 vdd=3.0"] == "56.5"


def test_pivot_refuses_a_garbled_file(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,corner\nx,typ\n")
    with pytest.raises(SystemExit):
        crossings_table.pivot(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit\n")
    with pytest.raises(SystemExit):
        crossings_table.pivot(empty)


def _row(pm_ng, pm_mo, ugb_ng, ugb_mo, a0_ng=80.0, a0_mo=80.0):
    return dict(load="10p", vin=1.65, ugb_ng=ugb_ng, pm_ng=pm_ng, a0_ng=a0_ng, ugb_mo=ugb_mo,
                pm_mo=pm_mo, a0_mo=a0_mo, rhp=0)


@pytest.mark.parametrize("pm_ng, pm_mo, ugb_ng, ugb_mo, a0_mo, off", [
    (60.0, 64.9, 50e6, 54.9e6, 80.0, False),
    (64.9, 60.0, 54.9e6, 50e6, 80.0, False),
    (60.0, 65.1, 50e6, 50e6, 80.0, True),
    (65.1, 60.0, 50e6, 50e6, 80.0, True),
    (60.0, 60.0, 50e6, 55.1e6, 80.0, True),
    (60.0, 60.0, 55.1e6, 50e6, 80.0, False),
    (60.0, 60.0, 50e6, 44.9e6, 80.0, True),
    (60.0, 60.0, 50e6, 50e6, 80.8, False),
    (60.0, 60.0, 50e6, 50e6, 80.9, True),
    (60.0, 60.0, 50e6, 50e6, 79.0, True),
])
def test_table_marks_rows_beyond_the_tolerances(pm_ng, pm_mo, ugb_ng, ugb_mo, a0_mo, off):
    print(f"row: PM {pm_ng}/{pm_mo}, UGB {ugb_ng:g}/{ugb_mo:g}, A0 80/{a0_mo}")
    lines, misses = model_vs_ac.comparison_table([_row(pm_ng, pm_mo, ugb_ng, ugb_mo, a0_mo=a0_mo)])
    assert misses == (1 if off else 0)
    assert lines[-1].endswith("| yes |" if off else "|  |")


def test_record_refuses_a_fit_without_the_hash_of_todays_sources():
    case = ROOT / "tests" / "cases" / "nodal_two_pole.toml"
    with pytest.raises(model_vs_ac.sources.SourceError, match="records no hash"):
        model_vs_ac.record(case, {})
