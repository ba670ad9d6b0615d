"""Sequencer through d_cosim."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "seq_cosim.sp"
HOLD_CYCLES = 40
READY_CYCLES = 9          # after HOLD falls
RESET_WITHIN = 5e-9       # after PD rises
# d_cosim's load failures are only warnings to ngspice, so the log is searched for them.
BAD = re.compile(r"error|unable to open|cannot open|mismatched|failed|fatal|no such|undefined", re.I)


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH: the sequencer's co-simulation can't run")
    return path


def deck_param(name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", DECK.read_text())
    assert found, f"{DECK.name} sets no .param {name}"
    value = found[-1]
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(value[-1].lower(), 1.0)
    return float(value[:-1] if scale != 1.0 else value) * scale


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    tool("iverilog")
    build = subprocess.run([tool("make"), "-f", "rtl/seq.mk", "seq"], cwd=ROOT, capture_output=True,
                           text=True, timeout=300)
    assert build.returncode == 0, f"make seq failed:\n{build.stdout}\n{build.stderr}"
    assert (ROOT / "build/rtl/pelad_seq.vvp").is_file()
    # ngspice lowers the case of the vvp's path, which fails in a clone whose path has capitals.
    # The deck and wrapper are copied into a scratch tree, and the card names the vvp through a link.
    tree = tmp_path_factory.mktemp("seq_tree")
    for rel in ("tests/cases/seq_cosim.sp", "benches/pelad_seq_cosim.spice"):
        (tree / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / rel, tree / rel)
    card = (ROOT / "build/rtl/pelad_seq_model.spice").read_text()
    assert card.count("sim_args=") == 1, "build/rtl/pelad_seq_model.spice holds no single sim_args"
    (tree / "build/rtl").mkdir(parents=True)
    (tree / "build/rtl/pelad_seq_model.spice").write_text(
        re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["pelad_seq.vvp"]', card))
    run = tree / "run"
    run.mkdir()
    (run / "pelad_seq.vvp").symlink_to(ROOT / "build/rtl/pelad_seq.vvp")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run))

    # run and read the waves
    done = subprocess.run([tool("ngspice"), "-b", str(tree / "tests/cases/seq_cosim.sp")], cwd=run,
                          capture_output=True, text=True, timeout=600, env=env)
    log = done.stdout + done.stderr
    (run / "ngspice.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited {done.returncode}:\n{log[-3000:]}"
    bad = [line for line in log.splitlines() if BAD.search(line)]
    assert not bad, "ngspice reported:\n" + "\n".join(bad[:10])
    data = run / "seq_cosim.txt"
    assert data.is_file(), f"ngspice wrote no seq_cosim.txt:\n{log[-3000:]}"
    with data.open() as handle:
        names = handle.readline().split()
    table = np.loadtxt(data, skiprows=1)
    assert table.ndim == 2 and table.shape[0] > 1000, "too few points in seq_cosim.txt"
    waves = {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, i] for i, name in enumerate(names)}
    for name in ("time", "pd", "clk", "en", "en_n", "hold", "hold_n", "ready"):
        assert name in waves, f"seq_cosim.txt has no {name}"
    return waves


def crossings(t, v, level, rising):
    """Times at which v crosses level, rising or falling."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


@pytest.fixture(scope="module")
def events(waves):
    vddl = deck_param("vddl")
    t = waves["time"]
    ev = {"vddl": vddl, "t": t}
    for name in ("pd", "clk", "en", "en_n", "hold", "hold_n", "ready"):
        ev[name + "_r"] = crossings(t, waves[name], vddl / 2, True)
        ev[name + "_f"] = crossings(t, waves[name], vddl / 2, False)
    # check the deck's PD plan
    assert len(ev["pd_f"]) == 2 and len(ev["pd_r"]) == 2, "the deck's PD is not the planned one"
    return ev


def first_after(times, when):
    later = times[times > when]
    assert later.size, f"no event after {when * 1e9:.1f} ns"
    return later[0]


@pytest.mark.parametrize("release", [0, 1])
def test_en_rises_at_second_edge_after_release(events, release):
    rel = events["pd_f"][release]
    edges = events["clk_r"][events["clk_r"] > rel]
    assert edges.size >= 3
    t_en = first_after(events["en_r"], rel)
    assert edges[1] < t_en < edges[2], (
        f"EN rose {(t_en - rel) * 1e9:.2f} ns after release, not between the 2nd and 3rd clock edge")
    t_hold = first_after(events["hold_r"], rel)
    assert abs(t_hold - t_en) < 0.5e-9, "HOLD did not rise together with EN"


def test_hold_lasts_40_cycles_then_ready(events):
    rel = events["pd_f"][0]
    tck = deck_param("tck")
    t_rise = first_after(events["hold_r"], rel)
    t_fall = first_after(events["hold_f"], t_rise)
    assert t_fall < events["pd_r"][0], "HOLD did not fall before PD was asserted again"
    assert abs((t_fall - t_rise) - HOLD_CYCLES * tck) < tck, f"HOLD high {(t_fall - t_rise) * 1e9:.1f} ns"
    edges = events["clk_r"]
    assert np.count_nonzero((edges > t_rise) & (edges < t_fall)) == HOLD_CYCLES
    t_ready = first_after(events["ready_r"], rel)
    assert abs((t_ready - t_fall) - READY_CYCLES * tck) < 0.5e-9, (
        f"READY rose {(t_ready - t_fall) * 1e9:.1f} ns after HOLD fell, not {READY_CYCLES} cycles")
    assert not np.any((events["ready_r"] > 0) & (events["ready_r"] < t_ready - 0.5e-9))
    # check the whole wake, 51 cycles
    assert abs((t_ready - rel) - (HOLD_CYCLES + READY_CYCLES + 2) * tck) < tck


def test_complements(waves, events):
    vddl, t = events["vddl"], waves["time"]
    settled = t > 2e-9
    for sig, inv in (("en", "en_n"), ("hold", "hold_n")):
        a, b = waves[sig], waves[inv]
        low, high = a < 0.1 * vddl, a > 0.9 * vddl
        assert np.all(b[settled & low] > 0.9 * vddl), f"{inv} is not high while {sig} is low"
        assert np.all(b[settled & high] < 0.1 * vddl), f"{inv} is not low while {sig} is high"
        assert np.count_nonzero(settled & (low | high)) > 0.95 * np.count_nonzero(settled)
        for mine, other in (("_r", "_f"), ("_f", "_r")):
            ours = events[sig + mine]
            theirs = events[inv + other]
            theirs = theirs[theirs > 2e-9]
            assert ours.size == theirs.size and np.all(np.abs(ours - theirs) < 0.5e-9), (
                f"{inv} does not switch with {sig}")


@pytest.mark.parametrize("assertion", [0, 1])
def test_asynchronous_reset(waves, events, assertion):
    vddl, t = events["vddl"], waves["time"]
    when = events["pd_r"][assertion]
    if assertion == 1:
        # check PD comes mid-hold with the clock stopped
        assert np.interp(when - 1e-9, t, waves["hold"]) > 0.9 * vddl, "PD did not come during a hold"
        assert events["clk_r"].max() < when - 2 * deck_param("tck"), "the clock was not stopped"
    nxt = events["pd_f"][events["pd_f"] > when]
    until = nxt[0] if nxt.size else t[-1]
    window = (t > when + RESET_WITHIN) & (t <= until)
    assert np.count_nonzero(window) > 10
    for name in ("en", "hold", "ready"):
        assert np.all(waves[name][window] < 0.1 * vddl), f"{name} not low {RESET_WITHIN * 1e9:g} ns after PD"
    for name in ("en_n", "hold_n"):
        assert np.all(waves[name][window] > 0.9 * vddl), f"{name} not high {RESET_WITHIN * 1e9:g} ns after PD"


def test_reset_from_time_zero(waves, events):
    """PD high from time zero resets before the first clock edge."""
    vddl, t = events["vddl"], waves["time"]
    window = (t > RESET_WITHIN) & (t < events["clk_r"][0])
    assert np.count_nonzero(window) > 10, "the deck's first clock edge comes too early for this check"
    assert np.all(waves["en_n"][window] > 0.9 * vddl) and np.all(waves["hold_n"][window] > 0.9 * vddl)
    for name in ("en", "hold", "ready"):
        assert np.all(waves[name][window] < 0.1 * vddl)
