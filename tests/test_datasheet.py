"""Datasheet tables"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CONFIG = """
kind = "models"
[[corner]]
name = "typ"
[[corner]]
name = "slow"
[[spec]]
name = "settling"
figure = "settle.t_settle_ns"
max = 60
unit = "ns"
[[spec]]
name = "ugb"
figure = "ac.ugb_mhz"
min = 40
unit = "MHz"
[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 15
unit = "%"
[[spec]]
name = "dc_gain"
figure = "ac.a0_db"
min = 110
stretch = true
[[spec]]
name = "sequencer_bench"
figure = "seq_sim.failures"
max = 0
[[bench]]
name = "seq_sim"
command = "true"
no_corners = "logic"
[[cell]]
name = "pelad_core"
layout = "core.gds"
"""
VALUES = """row,where,value,unit,netlist
settling,typ cload=10p,42.5,ns,schematic
settling,slow cload=10p,59.9,ns,schematic
ugb,typ cload=2p,30.0,MHz,schematic
ugb,typ cload=10p,26.1,MHz,schematic
ugb,slow cload=10p,16.9,MHz,schematic
ugb,slow cload=2p,20.0,MHz,schematic
model_settling,typ,7.5,%,schematic
dc_gain,typ,80.8,dB,schematic
sequencer_bench,typ,0,,schematic
"""


def report(items, notes=()):
    return {"version": "1.6c", "verdict": "SIGNOFF OPEN",
            "checks": {"spec": {"items": items, "notes": list(notes)}}}


def make_run(tmp_path, values=VALUES, items=None, notes=("stretch row dc_gain, missed on x",)):
    config = tmp_path / "pelad.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    git = ["git", "-C", str(tmp_path), "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git + ["commit", "-q", "--allow-empty", "-m", "run"], check=True)
    if items is None:
        items = [{"name": "settling", "status": "pass"}, {"name": "sequencer_bench", "status": "pass"},
                 {"name": "ugb", "status": "fail", "pending": "16.9 MHz at slow"},
                 {"name": "model_settling", "status": "pass"}]
    (folder / "report.json").write_text(json.dumps(report(items, notes)))
    return config, folder


@pytest.mark.parametrize("values, spec, expected", [
    ([1.0, 3.0], {"max": 5}, 3.0),
    ([3.0, 1.0], {"max": 5}, 3.0),
    ([1.0, 3.0], {"min": 0}, 1.0),
    ([3.0, 1.0], {"min": 0}, 1.0),
    ([0.7, 1.9], {"min": 0.5, "max": 2}, 1.9),
    ([1.9, 0.55], {"min": 0.5, "max": 2}, 0.55),
    ([1.0, 2.0], {}, None),
])
def test_worst_is_the_value_nearest_its_limit(values, spec, expected):
    assert datasheet.worst(values, spec) == expected


def test_table_puts_each_corner_in_its_column_with_its_worst_condition(tmp_path):
    config, folder = make_run(tmp_path)
    print("datasheet test: a two-corner run")
    cfg = datasheet.load_config(config)
    items, verdict, version = datasheet.read_report(folder / "report.json")
    lines = datasheet.row_table(cfg, datasheet.read_values(folder / "spec" / "values.csv"),
                                items, ["settling", "ugb", "model_settling", "dc_gain",
                                        "sequencer_bench"])
    assert lines[0] == "| row | figure | limit | typ | slow | worst | source | status |"
    assert lines[2] == ("| settling (ns) | `settle.t_settle_ns` | <= 60 ns | 42.5 | 59.9 "
                        "| 59.9 (slow cload=10p) | extracted core | met |")
    assert lines[3] == ("| ugb (MHz) | `ac.ugb_mhz` | >= 40 MHz | 26.1 (cload=10p) "
                        "| 16.9 (cload=10p) | 16.9 (slow cload=10p) | extracted core "
                        "| unmet, pending |")
    assert lines[4] == ("| model_settling (%) | `model.settle_error_pct` | <= 15 % | 7.5 |  "
                        "| 7.5 (typ) | model | met |")
    assert lines[5].endswith("| extracted core | unmet, stretch |")
    assert lines[6] == ("| sequencer_bench | `seq_sim.failures` | <= 0 |  |  | 0 (no analog corner) "
                        "| RTL | met |")
    assert (verdict, version) == ("SIGNOFF OPEN", "1.6c")


def test_samples_and_statistics_show_their_span():
    spec = {"max": 0.4}
    assert datasheet.cell([("typ sample 1", 2.0), ("typ sample 2", 1.0)], spec) == \
        "1 to 2 (2 samples)"
    assert datasheet.cell([("typ, 3sigma of 30 samples", -4.4), ("typ, 3sigma of 30 samples", 12.6)],
                          spec) == "-4.4 to 12.6 (3sigma of 30 samples)"


def test_a_row_missing_from_the_report_fails(tmp_path):
    config, folder = make_run(tmp_path, items=[{"name": "settling", "status": "pass"}])
    cfg = datasheet.load_config(config)
    items, _, _ = datasheet.read_report(folder / "report.json")
    with pytest.raises(datasheet.DatasheetError, match="ugb"):
        datasheet.row_table(cfg, datasheet.read_values(folder / "spec" / "values.csv"), items,
                            ["settling", "ugb"])


def test_a_stretch_row_without_its_note_fails(tmp_path):
    config, folder = make_run(tmp_path, notes=())
    cfg = datasheet.load_config(config)
    items, _, _ = datasheet.read_report(folder / "report.json")
    with pytest.raises(datasheet.DatasheetError, match="dc_gain"):
        datasheet.row_table(cfg, datasheet.read_values(folder / "spec" / "values.csv"), items,
                            ["dc_gain"])


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\n",
    "name,corner\nx,typ\n",
    "row,where,value,unit\nsettling,typ,fast,ns\n",
    "row,where,value,unit\nsettling,typ,nan,ns\n",
])
def test_an_empty_or_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "none.csv")


def test_a_report_without_its_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "1", "verdict": "SIGNOFF OPEN", "checks": {}}))
    with pytest.raises(datasheet.DatasheetError, match="spec"):
        datasheet.read_report(path)


def test_fill_replaces_each_block_and_keeps_the_prose():
    doc = ("# Sheet\n\ntext\n<!-- generated: rows -->\nold\n<!-- end generated -->\n"
           "more\n<!-- generated: pending -->\n<!-- end generated -->\n")
    out, seen = datasheet.fill(doc, {"rows": ["| a |"], "pending": ["| b |"]})
    assert seen == {"rows", "pending"}
    assert out == ("# Sheet\n\ntext\n<!-- generated: rows -->\n| a |\n<!-- end generated -->\n"
                   "more\n<!-- generated: pending -->\n| b |\n<!-- end generated -->\n")


@pytest.mark.parametrize("doc, blocks, match", [
    ("<!-- generated: rows -->\nold\n", {"rows": []}, "no end"),
    ("<!-- generated: other -->\n<!-- end generated -->\n", {"rows": []}, "no generated block"),
    ("prose only\n", {"rows": []}, "no place"),
])
def test_fill_refuses_a_broken_document(doc, blocks, match):
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.fill(doc, blocks)


def test_pending_list_reads_each_key_and_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("pelad:spec:ugb      16.9 MHz at slow\n\ndatasheet   not built yet\n")
    assert datasheet.pending_list(path) == [("pelad:spec:ugb", "16.9 MHz at slow"),
                                            ("datasheet", "not built yet")]
    path.write_text("lonely_key\n")
    with pytest.raises(datasheet.DatasheetError, match="reason"):
        datasheet.pending_list(path)


def test_main_writes_the_document(tmp_path):
    config, folder = make_run(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("pelad:spec:ugb  16.9 MHz at slow\n")
    doc = tmp_path / "sheet.md"
    doc.write_text("# Sheet\n<!-- generated: pelad -->\n<!-- end generated -->\n"
                   "<!-- generated: pending -->\n<!-- end generated -->\n"
                   "<!-- generated: runs -->\n<!-- end generated -->\n")
    assert datasheet.main(["--run", f"{config}={folder}", "--pending", str(pending),
                           "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "| settling (ns) | `settle.t_settle_ns` | <= 60 ns | 42.5 | 59.9 |" in text
    assert "| `pelad:spec:ugb` | 16.9 MHz at slow |" in text
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert f"(SIGNOFF OPEN, signoff 1.6c, sources of commit {head})" in text
    (folder / "spec" / "values.csv").unlink()
    assert datasheet.main(["--run", f"{config}={folder}", "--pending", str(pending),
                           "--doc", str(doc)]) == 1


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settle row | at most 60 | 59.9 | ns | slow cload=10p | 42.5 | 59.9 | met on the schematic |
| ugb row | at least 40 | 16.9 | MHz | slow cload=10p | 16.9 | 26.1 | missed on the schematic |
"""


def sim_run(tmp_path, table=TABLE):
    config, folder = make_run(tmp_path)
    text = config.read_text()
    text = text.replace('unit = "ns"', 'unit = "ns"\nabout = "settle row"')
    text = text.replace('unit = "MHz"', 'unit = "MHz"\nabout = "ugb row"')
    config.write_text(text)
    (folder / "spec" / "table.md").write_text(table)
    return config, folder


def test_sim_record_takes_each_status_from_the_run_table(tmp_path):
    config, folder = sim_run(tmp_path)
    text = datasheet.sim_record(f"{config}={folder}", "Slow corner", "make sweep-slow",
                                [("pelad:spec:ugb", "16.9 MHz at slow")])
    lines = text.splitlines()
    assert lines[0] == "# Slow corner"
    assert "`make sweep-slow`" in lines[2]
    assert lines[4] == "| row | figure | limit | typ | slow | worst | source | status |"
    assert lines[6].endswith("| 59.9 (slow cload=10p) | extracted core | met |")
    assert lines[7].endswith("| extracted core | unmet, pending |")


@pytest.mark.parametrize("table, match", [
    (TABLE.replace("settle row", "no such row"), "names no row"),
    (TABLE.replace("met on the schematic", "fine"), "status"),
    (TABLE.splitlines()[0] + "\n|---|\n", "no rows"),
])
def test_sim_record_refuses_a_garbled_table(tmp_path, table, match):
    config, folder = sim_run(tmp_path, table)
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.sim_record(f"{config}={folder}", "t", "c", [])


def test_another_document_may_hold_some_blocks_but_not_none(tmp_path):
    config, folder = make_run(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("pelad:spec:ugb  16.9 MHz at slow\n")
    doc = tmp_path / "sheet.md"
    doc.write_text("<!-- generated: pelad -->\n<!-- end generated -->\n"
                   "<!-- generated: pending -->\n<!-- end generated -->\n"
                   "<!-- generated: runs -->\n<!-- end generated -->\n")
    readme = tmp_path / "README.md"
    readme.write_text("# Top\n<!-- generated: pelad -->\nold\n<!-- end generated -->\ntail\n")
    args = ["--run", f"{config}={folder}", "--pending", str(pending), "--doc", str(doc)]
    assert datasheet.main(args + ["--also", str(readme)]) == 0
    assert "| settling (ns) |" in readme.read_text()
    assert readme.read_text().endswith("<!-- end generated -->\ntail\n")
    readme.write_text("# Top, nothing generated\n")
    assert datasheet.main(args + ["--also", str(readme)]) == 1


def test_a_run_outside_a_checkout_has_no_sources_and_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="git checkout"):
        datasheet.commit_of(tmp_path)
