"""Extractors on known answers."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model.extract import (ExtractError, find_edges, level_tag, loop_margins,  # noqa: E402
                           read_wrdata, read_wrdata_runs, ringing, settle_edge, tag_level,
                           thd_dbc)

NGSPICE = "/usr/local/bin/ngspice"
RNG_SEED = 20240601


def nonuniform_time(t_end, dt_max, seed=RNG_SEED, t0=0.0):
    """Time points with steps between 0.05 and 1 times dt_max."""
    rng = np.random.default_rng(seed)
    n = int(2 * t_end / dt_max) + 10
    t = t0 + np.concatenate(([0.0], np.cumsum(rng.uniform(0.05, 1.0, n) * dt_max)))
    t = t[t < t0 + t_end]
    return np.append(t, t0 + t_end)


# settling

def test_settle_exponential_tau_ln1000():
    tau, t_edge = 2e-9, 10e-9
    t = nonuniform_time(200e-9, 0.05e-9)
    t = np.union1d(t, [t_edge])
    v = np.where(t < t_edge, 0.65, 1.65 - np.exp(-(t - t_edge) / tau))
    ts, overshoot, final = settle_edge(t, v, t_edge, t[-1], 1.0)
    assert ts == pytest.approx(tau * np.log(1000), rel=1e-3)
    assert overshoot == 0
    assert final == pytest.approx(1.65, abs=1e-9)


def second_order(zeta, w0):
    wd = w0 * np.sqrt(1 - zeta ** 2)
    s = zeta * w0

    def e(x):                               # unit step error
        return -np.exp(-s * x) * (np.cos(wd * x) + s / wd * np.sin(wd * x))
    return e, wd


def exact_settle(e, t_max, band, n=200001):
    x = np.linspace(1e-15, t_max, n)
    out = np.flatnonzero(np.abs(e(x)) > band)
    i = out[-1]
    return brentq(lambda y: abs(e(y)) - band, x[i], x[i + 1], xtol=1e-18)


@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_settle_second_order_underdamped(zeta):
    w0, t_edge, step = 2 * np.pi * 100e6, 20e-9, -1.0      # a falling step
    e, wd = second_order(zeta, w0)
    t = nonuniform_time(400e-9, 0.05e-9)
    t = np.union1d(t, [t_edge])
    x = t - t_edge
    v = np.where(x < 0, 2.15, 1.15 + step * e(np.maximum(x, 0)))
    ts, overshoot, _ = settle_edge(t, v, t_edge, t[-1], step)
    expected = exact_settle(e, 300e-9, 1e-3)
    assert ts == pytest.approx(expected, rel=2e-3)
    assert overshoot == pytest.approx(np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), rel=1e-3)


def test_settle_raises_when_record_too_short():
    tau, t_edge = 10e-9, 0.0
    t = nonuniform_time(40e-9, 0.05e-9)
    v = 1 - np.exp(-t / tau)                     # 1.8 % off at the end
    with pytest.raises(ExtractError, match="not settled"):
        settle_edge(t, v, t_edge, t[-1], 1.0)


def pwl(t, points):
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


def test_find_edges_of_a_pwl_schedule():
    pts = [(0, 0.65), (200e-9, 0.65), (201e-9, 1.65), (401e-9, 1.65), (402e-9, 0.65),
           (602e-9, 0.65), (603e-9, 1.15), (803e-9, 1.15)]
    t = np.union1d(nonuniform_time(803e-9, 0.2e-9), [p[0] for p in pts])
    edges = find_edges(t, pwl(t, pts))
    assert [(round(e.t_start * 1e9, 6), round(e.v_from, 6), round(e.v_to, 6)) for e in edges] \
        == [(200, 0.65, 1.65), (401, 1.65, 0.65), (602, 0.65, 1.15)]
    assert edges[0].t_end == pytest.approx(201e-9)


def test_find_edges_refuses_a_flat_source():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ExtractError, match="never moves"):
        find_edges(t, np.full_like(t, 1.65))


def test_level_tags():
    assert [level_tag(x) for x in (0.65, 1.65, 2.15, 1.0, -0.5)] == \
        ["0p65", "1p65", "2p15", "1", "m0p5"]
    assert tag_level("0p65") == 0.65 and tag_level("2.65") == 2.65


# ringing

def ring_record(sigma, t_end=1e-6, f=50e6, amp=5e-3, seed=RNG_SEED):
    t_edge = 50e-9
    t = np.union1d(nonuniform_time(t_end, 0.1e-9, seed), [t_edge])
    x = np.maximum(t - t_edge, 0)
    v = 1.65 + 0.01 * (t >= t_edge) + amp * np.exp(sigma * x) * np.sin(2 * np.pi * f * x)
    return t, v, t_edge


def test_ringing_decaying_oscillation_dies_out():
    t, v, t_edge = ring_record(-3e7)             # 1/e in 33 ns
    rings, env = ringing(t, v, t_edge, 0.01)
    assert not rings
    assert env[-1] < 1e-5


def test_ringing_growing_oscillation_flagged():
    t, v, t_edge = ring_record(+2e6, amp=1e-4)   # grows 7x over the record
    rings, env = ringing(t, v, t_edge, 0.01)
    assert rings
    assert env[-1] > env[0]


def test_ringing_growing_below_band_flagged():
    t, v, t_edge = ring_record(+6e6, amp=1e-8)   # ends under the 1e-5 V band
    rings, env = ringing(t, v, t_edge, 0.01)
    assert env[-1] < 1e-5
    assert rings


def test_ringing_sustained_oscillation_flagged():
    t, v, t_edge = ring_record(0.0, amp=1e-3)
    assert ringing(t, v, t_edge, 0.01)[0]


def test_ringing_raises_on_a_slow_creep():
    t_edge = 50e-9
    t = np.union1d(nonuniform_time(1e-6, 0.1e-9), [t_edge])
    v = 1.65 + 0.01 * (t >= t_edge) * (1 - np.exp(-np.maximum(t - t_edge, 0) / 400e-9))
    with pytest.raises(ExtractError, match="without oscillating"):
        ringing(t, v, t_edge, 0.01)


# loop gain

def test_two_pole_loop_ugb_pm_closed_form():
    A0, p1, p2 = 1e5, 2 * np.pi * 1e3, 2 * np.pi * 150e6
    f = np.logspace(0, 10, 1001)                 # 100 points a decade
    s = 2j * np.pi * f
    T = A0 / ((1 + s / p1) * (1 + s / p2))
    # |T| = 1: x = w^2 solves x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - A0 ** 2
    wc = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - np.degrees(np.arctan(wc / p1) + np.arctan(wc / p2))
    m = loop_margins(f, T)
    assert m["a0_db"] == pytest.approx(100, abs=1e-3)
    assert m["ugb_hz"] == pytest.approx(wc / 2 / np.pi, rel=2e-4)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.02)
    assert m["gm_db"] is None                    # two poles never reach -180
    assert len(m["crossings_hz"]) == 1


def three_crossing_T(f):
    """A one-pole loop whose resonant lift crosses 0 dB three times."""
    s = 2j * np.pi * f
    A0, p1, w0 = 1e4, 2 * np.pi * 10e3, 2 * np.pi * 1e9
    lift = (s ** 2 / w0 ** 2 + s / (0.5 * w0) + 1) / (s ** 2 / w0 ** 2 + s / (8 * w0) + 1)
    return A0 / (1 + s / p1) / (1 + s / (2 * np.pi * 5e9)) * lift


def test_three_crossing_loop_worst_is_not_first():
    fine = np.logspace(0, 10.5, 400001)
    T = three_crossing_T(fine)
    mag = np.abs(T)
    idx = np.flatnonzero((mag[:-1] >= 1) != (mag[1:] >= 1))
    assert len(idx) == 3
    fx = [brentq(lambda x: abs(three_crossing_T(x)) - 1, fine[i], fine[i + 1], xtol=1e-6)
          for i in idx]
    ph = np.degrees(np.unwrap(np.angle(T)))
    pms = [180 + np.interp(x, fine, ph) for x in fx]
    worst = int(np.argmin(pms))
    assert worst != 0


    # repeat on a bench-like sweep
    f = np.logspace(0, 10.5, 1051)
    m = loop_margins(f, three_crossing_T(f))
    assert len(m["crossings_hz"]) == 3
    assert m["ugb_hz"] == pytest.approx(fx[0], rel=1e-3)
    assert m["pm_deg"] == pytest.approx(pms[worst], abs=0.3)
    assert m["pm_deg"] < m["pms_deg"][0] - 5


def test_loop_margins_refuses_untrustworthy_sweeps():
    f = np.logspace(3, 10, 701)
    s = 2j * np.pi * f
    T = 1e5 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e8)))
    with pytest.raises(ExtractError, match="dominant pole"):
        loop_margins(f, T)                       # starts at the dominant pole
    f = np.logspace(0, 10, 1001)
    s = 2j * np.pi * f
    T = 1e5 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e8)))
    with pytest.raises(ExtractError, match="positive feedback"):
        loop_margins(f, -T)
    bad = T.copy()
    bad[700] *= 1e3
    with pytest.raises(ExtractError, match="jumps"):
        loop_margins(f, bad)
    with pytest.raises(ExtractError, match="never crosses"):
        loop_margins(f[:500], T[:500])
    low = T.copy()
    low[950] *= 1e-3                             # a jump at -60 dB, under the floor
    high = T.copy()
    high[800] *= 1e-3                            # a jump at 0 dB, above it
    assert loop_margins(f, low)["pm_deg"] == pytest.approx(loop_margins(f, T)["pm_deg"])
    with pytest.raises(ExtractError, match="jumps"):
        loop_margins(f, high)


def test_loop_margins_reads_through_a_deep_notch_far_below_0_db():
    """A zero pair just off the jw axis at 170 MHz, where |T| is near -31 dB, as at slow, 1.9 V."""
    wz = 2 * np.pi * 170e6

    def notched(f):
        s = 2j * np.pi * f
        two_pole = 2e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 40e6)))
        return two_pole * (s ** 2 / wz ** 2 + s / (500 * wz) + 1) / (s ** 2 / wz ** 2 + s / wz + 1)

    # the margin on a fine grid
    fine = np.logspace(6, 9, 300001)
    mag = np.abs(notched(fine))
    i = int(np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0])
    fc = brentq(lambda x: abs(notched(x)) - 1, fine[i], fine[i + 1], xtol=1e-3)
    pm = 180 + np.degrees(np.angle(notched(fc)))

    # the bench's sweep
    f = np.logspace(-2, 10, 1201)
    T = notched(f)
    m = loop_margins(f, T)
    db = 20 * np.log10(np.abs(T))
    print(f"notch: deepest point {db.min():.1f} dB, PM {m['pm_deg']:.2f} deg against {pm:.2f}")
    assert np.abs(np.diff(db)).max() > 20                      # the sweep sees a jump
    assert db.min() < -60
    assert m["ugb_hz"] == pytest.approx(fc, rel=1e-3)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.1)


# THD

F0 = 100e3


def sine_record(hd2_db, hd3_db, periods=12, dt_max=None, seed=RNG_SEED):
    T = 1 / F0
    t = nonuniform_time(periods * T, dt_max or T / 200, seed)
    w = 2 * np.pi * F0
    a1 = 1.0
    v = (1.65 + a1 * np.sin(w * t + 0.3)
         + (10 ** (hd2_db / 20) * a1 * np.sin(2 * w * t + 1.1) if hd2_db is not None else 0)
         + (10 ** (hd3_db / 20) * a1 * np.sin(3 * w * t - 0.4) if hd3_db is not None else 0))
    return t, v


def test_thd_known_hd2_hd3():
    t, v = sine_record(-62, -75)
    thd, hd = thd_dbc(t, v, F0, skip=1)
    expected = 10 * np.log10(10 ** -6.2 + 10 ** -7.5)
    assert thd == pytest.approx(expected, abs=0.2)
    assert hd[2] == pytest.approx(-62, abs=0.05)
    assert hd[3] == pytest.approx(-75, abs=0.05)


def test_thd_numerical_floor_below_minus_100():
    t, v = sine_record(None, None)               # ideal sine, steps of T/200
    thd, hd = thd_dbc(t, v, F0, skip=1)
    assert thd < -100
    assert max(hd.values()) < -100


def test_thd_refuses_a_short_record_and_a_wrong_f0():
    t, v = sine_record(-62, -75, periods=1.5)
    with pytest.raises(ExtractError, match="whole periods"):
        thd_dbc(t, v, F0, skip=1)
    t, v = sine_record(-62, -75)
    with pytest.raises(ExtractError, match="no sine"):
        thd_dbc(t, v, F0 * 1.37, skip=1)


# wrdata from ngspice

@pytest.fixture(scope="module")
def wrdata_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("wrdata")
    assert shutil.which(NGSPICE), f"{NGSPICE} is missing"
    r = subprocess.run([NGSPICE, "-b", os.path.join(ROOT, "tests/cases/extract_wrdata.sp")],
                       cwd=d, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return d


def test_wrdata_complex_layouts_agree_and_match_rc(wrdata_dir):
    single = read_wrdata(wrdata_dir / "ac_single.txt", names=["v(out)", "v(src)"])
    paired = read_wrdata(wrdata_dir / "ac_paired.txt", names=["v(out)", "v(src)"])
    assert single.scale_name == "frequency"
    assert np.array_equal(single.scale, paired.scale)
    for n in ("v(out)", "v(src)"):
        assert np.iscomplexobj(single.vectors[n])
        assert np.array_equal(single.vectors[n], paired.vectors[n])
    H = single.vectors["v(out)"] / single.vectors["v(src)"]
    exact = 1 / (1 + 2j * np.pi * single.scale * 1e-9)
    assert np.max(np.abs(H - exact)) < 1e-6


def test_wrdata_real_layouts_and_appended_runs(wrdata_dir):
    paired = read_wrdata(wrdata_dir / "tran_paired.txt")
    runs = read_wrdata_runs(wrdata_dir / "tran_single.txt")
    assert len(runs) == 2
    assert runs[1].scale[-1] == pytest.approx(5e-9) and runs[0].scale[-1] == pytest.approx(20e-9)
    assert np.array_equal(runs[0].scale, paired.scale)
    assert np.array_equal(runs[0].vectors["v(out)"], paired.vectors["v(out)"])
    assert not np.iscomplexobj(paired.vectors["v(out)"])
    with pytest.raises(ExtractError, match="2 runs"):
        read_wrdata(wrdata_dir / "tran_single.txt")
    t, v = paired.scale, paired.vectors["v(out)"]
    ts, _, _ = settle_edge(t, v, 1e-9, t[-1], 1.0)
    # check an RC of 1 ns behind a 1 ps ramp
    assert ts == pytest.approx(1e-9 * np.log(1000), rel=5e-3)


def test_wrdata_malformed(tmp_path):
    p = tmp_path / "x.txt"
    p.write_text(" time v(out)\n 0 1\n 1e-9 abc\n")
    with pytest.raises(ExtractError, match="unparsable"):
        read_wrdata(p)
    p.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(ExtractError, match="wr_vecnames"):
        read_wrdata(p)
    p.write_text(" time v(out)\n 0 1\n 1e-9 2 3\n")
    with pytest.raises(ExtractError, match="columns"):
        read_wrdata(p)
    p.write_text(" time v(out)\n 0 1\n 0 2\n")
    with pytest.raises(ExtractError, match="increase"):
        read_wrdata(p)
    with pytest.raises(ExtractError, match="No such file"):
        read_wrdata(tmp_path / "missing.txt")
