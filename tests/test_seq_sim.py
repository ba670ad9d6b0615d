"""Sequencer testbench driver."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq_sim = load("tb/seq_sim.py", "seq_sim")

KNOWN = """step: release at mid-cycle, 0 failures so far
FAIL at 891.000 ns: HOLD is 0 after a clock edge, 41 edges after release, expected 1
FAIL at 900.000 ns: HOLD is 0 mid-cycle, 41 edges after release, expected 1
SEQ_TB_SUMMARY pelad_seq_tb checks 1699 failures 2
tb/pelad_seq_tb.sv:222: $finish called at 17840000 (1ps)
"""


def test_known_summary():
    assert seq_sim.summary(KNOWN, "pelad_seq_tb") == (1699, 2)


@pytest.mark.parametrize("log, why", [
    (KNOWN.replace("SEQ_TB_SUMMARY pelad_seq_tb checks 1699 failures 2\n", ""), "0 summary lines"),
    (KNOWN.replace("failures 2", "failures two"), "not understood"),
    (KNOWN.replace("failures 2", "failures 2\nSEQ_TB_SUMMARY pelad_seq_tb checks 1 failures 0"), "2 summary lines"),
    (KNOWN.replace("failures 2", "failures 1"), "lists 2"),
    (KNOWN.replace("checks 1699", "checks 0"), "no check ran"),
    (KNOWN.replace("SEQ_TB_SUMMARY pelad_seq_tb", "SEQ_TB_SUMMARY pelad_seq_reset_tb"), "names"),
    ("", "0 summary lines"),
])
def test_bad_summary_fails(log, why):
    with pytest.raises(seq_sim.SimError, match=why):
        seq_sim.summary(log, "pelad_seq_tb")


def copy_tree(tmp_path):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run(tree, work):
    return subprocess.run([sys.executable, str(tree / "tb" / "seq_sim.py"), "--work", str(work)],
                          capture_output=True, text=True, timeout=300)


def test_broken_rtl_fails_without_figure(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    source = tree / "rtl" / "pelad_seq.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    done = run(tree, tmp_path / "work")
    assert done.returncode != 0
    assert "failures =" not in done.stdout
