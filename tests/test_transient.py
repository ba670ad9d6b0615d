"""Model in time and the model bench's measurements"""

import math
import pathlib

import numpy as np
import pytest

from model import bench, largesignal, transient
from model import smallsignal as ss
from model.extract import settle_edge

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# one-pole follower: a transconductor with a tail into a capacitor

class Follower(transient.Circuit):
    def __init__(self, i_tail, gm, C):
        super().__init__(["OUT"], [[gm]], [[C]], [-gm], [0.0])
        self.i_tail, self.gm = i_tail, gm

    def nonlinear(self, z, u):
        vd = u - z[0]
        return np.array([-(2 * transient.pair_current(self.i_tail, self.gm, vd) - self.gm * vd)])


def test_pair_current_slope_limit_and_sign():
    i_tail, gm = 100e-6, 1e-3
    assert transient.pair_current(i_tail, gm, 1e-6) == pytest.approx(0.5 * gm * 1e-6, rel=1e-6)
    assert transient.pair_current(i_tail, gm, 5.0) == pytest.approx(0.5 * i_tail, rel=1e-9)
    assert transient.pair_current(i_tail, gm, -5.0) == pytest.approx(-0.5 * i_tail, rel=1e-9)
    assert transient.pair_current(i_tail, gm, 0.1) == pytest.approx(0.5 * i_tail * math.tanh(1.0))
    assert transient.pair_current(0.0, gm, 0.1) == 0.0


def test_follower_slews_at_tail_over_c_then_settles_with_c_over_gm():
    i_tail, gm, C = 10e-6, 100e-6, 1e-12
    circuit = Follower(i_tail, gm, C)
    src = transient.pwl([0, 10e-9, 11e-9, 400e-9], [0.0, 0.0, 1.0, 1.0], 0.0)
    t, states = circuit.run(src, 400e-9, 0.1e-9)
    v = states[0]

    # the slope in mid-swing is the tail over the capacitor
    mid = (v > 0.3) & (v < 0.6)
    slope = np.polyfit(t[mid], v[mid], 1)[0]
    assert slope == pytest.approx(i_tail / C, rel=0.01)

    # the tail decays with C/gm
    late = (1 - v > 1e-5) & (1 - v < 1e-2)
    tau = -1.0 / np.polyfit(t[late], np.log(1 - v[late]), 1)[0]
    assert tau == pytest.approx(C / gm, rel=0.02)


def test_follower_falls_as_it_rises():
    circuit = Follower(10e-6, 100e-6, 1e-12)
    src = transient.pwl([0, 10e-9, 11e-9, 400e-9], [1.0, 1.0, 0.0, 0.0], 0.0)
    t, states = circuit.run(src, 400e-9, 0.1e-9)
    v = states[0]
    mid = (v > 0.4) & (v < 0.7)
    assert np.polyfit(t[mid], v[mid], 1)[0] == pytest.approx(-10e6, rel=0.01)


def test_pwl_refuses_a_garbled_source():
    with pytest.raises(transient.TransientError):
        transient.pwl([0, 1e-9, 1e-9], [0, 1, 2], 0.0)
    with pytest.raises(transient.TransientError):
        transient.pwl([0, 1e-9], [0, 1, 2], 0.0)


def test_bilinear_hits_the_corners_and_the_middle():
    ys, xs = np.array([0.0, 1.0]), np.array([0.0, 2.0])
    table = np.array([[1.0, 3.0], [5.0, 7.0]])
    assert transient.bilinear(ys, xs, table, 0.0, 2.0) == pytest.approx(3.0)
    assert transient.bilinear(ys, xs, table, 1.0, 0.0) == pytest.approx(5.0)
    assert transient.bilinear(ys, xs, table, 0.5, 1.0) == pytest.approx(4.0)


# the buffer's network in time, with every large-signal element made linear

def _linear_large(lev, level=1.65):
    """Large-signal data that add nothing to the network: huge tails, gm as fitted, linear
    output devices, a stiff VMID."""
    vin = np.linspace(0.5, 2.8, 24)
    out, gate = lev["output"], np.linspace(0.0, 3.6, 361)
    inn, inp = np.linspace(0.5, 2.8, 5), np.linspace(0.5, 2.8, 7)
    vmid = np.linspace(1.2, 2.0, 81)
    return largesignal.LargeSignal(
        vin_V=vin, i_tail_n_A=np.full(24, 1e3), i_tail_p_A=np.full(24, 1e3),
        gm_n_S=np.full(24, lev["in_n1"]["gm_S"]), gm_p_S=np.full(24, lev["in_p1"]["gm_S"]),
        error_V=np.zeros(24), i_tail_gma1_A=1e3, i_tail_gma2_A=1e3, gate_V=gate,
        i_out_n_A=1e-3 + out["gmn_S"] * (gate - 0.8), i_out_p_A=1e-3 - out["gmp_S"] * (gate - 2.5),
        points={level: {"v_gn": 0.8, "v_gp": 2.5, "v_out": level, "v_vmid": 1.6}},
        inn_V=inn, inp_V=inp, i_tail_n_2d_A=np.full((5, 7), 1e3),
        i_tail_p_2d_A=np.full((5, 7), 1e3), vmid_V=vmid, i_vmid_A=-1e3 * (vmid - 1.6)).check()


def test_small_step_matches_the_linear_network():
    p = ss.load_params(CASES / "nodal_two_pole.toml")
    lev = ss.level_at(p, 1.65)
    CL = p["sweep"]["loads_F"][0]
    t_ref, y_ref = ss.step_response(lev, CL, t_end=2e-6, n=4001)
    model = transient.TimeModel(lev, _linear_large(lev), CL, 1.65)
    step = 1e-3
    src = transient.pwl([0, 1e-15, 2e-6], [1.65, 1.65 + step, 1.65 + step], 1.65)
    t, states = model.run(src, 2e-6, 0.5e-9)
    y = (model.out(states) - 1.65) / step
    for when in (20e-9, 100e-9, 400e-9, 1.5e-6):
        assert np.interp(when, t, y) == pytest.approx(np.interp(when, t_ref, y_ref), abs=2e-3)


def test_time_model_refuses_a_level_without_a_network():
    p = ss.load_params(CASES / "nodal_two_pole.toml")
    lev = ss.level_at(p, 1.65)
    with pytest.raises(transient.TransientError):
        transient.TimeModel(lev, _linear_large(lev), 1e-12, 2.15)


def test_large_signal_check_refuses_garbled_data():
    p = ss.load_params(CASES / "nodal_two_pole.toml")
    good = _linear_large(ss.level_at(p, 1.65))
    for field, value in (("gm_n_S", np.full(23, 1e-3)), ("error_V", np.full(24, np.nan)),
                         ("i_tail_gma2_A", 0.0), ("points", {}),
                         ("i_tail_n_2d_A", np.ones((4, 7))),
                         ("i_out_n_A", -good.i_out_n_A)):
        bad = largesignal.LargeSignal(**{**good.__dict__, field: value})
        with pytest.raises(largesignal.LargeSignalError):
            bad.check()


# the bench's measurements

def test_settle_error_takes_the_worse_edge_in_both_orders():
    worst, each = bench.settle_error({"r": 40.0, "f": 30.0}, {"r": 35.0, "f": 40.0})
    assert each["r"] == pytest.approx(100 * 5 / 35)
    assert each["f"] == pytest.approx(25.0)
    assert worst == pytest.approx(25.0)
    worst, each = bench.settle_error({"r": 30.0, "f": 40.0}, {"r": 40.0, "f": 35.0})
    assert worst == pytest.approx(25.0) and each["r"] == pytest.approx(25.0)
    assert bench.settle_error({"r": 80.0, "f": 40.0}, {"r": 40.0, "f": 40.0})[0] == \
        pytest.approx(100.0)


def test_settle_error_refuses_unmatched_or_empty_edges():
    with pytest.raises(bench.BenchError):
        bench.settle_error({"r": 30.0}, {"r": 30.0, "f": 30.0})
    with pytest.raises(bench.BenchError):
        bench.settle_error({"r": 30.0, "f": 30.0}, {"r": 0.0, "f": 30.0})
    with pytest.raises(bench.BenchError):
        bench.settle_error({"r": float("nan"), "f": 30.0}, {"r": 30.0, "f": 30.0})


def test_edge_times_needs_one_edge_each_way():
    figures = [("t_settle_ns", 40.0), ("t_settle_r_1p15_ns", 30.0), ("t_settle_f_2p15_ns", 40.0),
               ("overshoot_pct", 0.1)]
    assert bench.edge_times(figures) == {"r": 30.0, "f": 40.0}
    with pytest.raises(bench.BenchError, match="falling"):
        bench.edge_times(figures[:2])
    with pytest.raises(bench.BenchError, match="two rising"):
        bench.edge_times(figures + [("t_settle_r_0p65_ns", 20.0)])


def test_model_record_is_measured_as_the_transistors_are(tmp_path):
    tau = 5e-9
    t = np.arange(0.0, 400e-9, 0.05e-9)
    src = np.interp(t, [0, 50e-9, 51e-9, 400e-9], [1.15, 1.15, 2.15, 2.15])
    out = np.where(t < 50e-9, 1.15, 2.15 - np.exp(-(t - 50e-9) / tau))
    bench.write_record(tmp_path / "settle.txt", t, src, out)
    figures = dict(bench.post_settle.settle_figures(str(tmp_path)))
    assert figures["t_settle_r_1p15_ns"] == pytest.approx(tau * math.log(1000) * 1e9, rel=1e-3)
    ts, _, _ = settle_edge(t, out, 50e-9, t[-1], 1.0)
    assert ts == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_deck_pwl_reads_the_source_and_refuses_a_garbled_one(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\nVSRC src 0 pwl(0 1.15 50n 1.15 51n 2.15\n+ 251n 2.15)\n.end\n")
    times, volts = bench.deck_pwl(deck)
    assert times == pytest.approx([0, 50e-9, 51e-9, 251e-9])
    assert volts == pytest.approx([1.15, 1.15, 2.15, 2.15])
    edges = bench.deck_edges(times, volts)
    assert len(edges) == 1 and edges[0] == pytest.approx((50e-9, 51e-9, 1.15, 2.15))
    deck.write_text("* t\nVSRC src 0 pwl(0 1.15 50n)\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.deck_pwl(deck)
    deck.write_text("* t\nVSRC src 0 dc 1\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.deck_pwl(deck)
    assert bench.settle_levels() == [1.15, 2.15]


def test_thdn_of_a_known_record():
    n, k = 4096, 83
    i = np.arange(n)
    x = np.sin(2 * np.pi * k * i / n) + 1e-3 * np.sin(2 * np.pi * 3 * k * i / n)
    assert bench.thdn_db(x, k) == pytest.approx(-60.0, abs=0.01)
    noise = np.random.default_rng(3).standard_normal(n) * 1e-3
    expected = 10 * math.log10((0.5e-6 + np.var(noise)) / 0.5)
    assert bench.thdn_db(x + noise, k) == pytest.approx(expected, abs=0.1)
    assert bench.thdn_db(np.sin(2 * np.pi * k * i / n) + 2e-3 * np.sin(2 * np.pi * 3 * k * i / n),
                         k) == pytest.approx(-53.98, abs=0.01)
    with pytest.raises(bench.BenchError):
        bench.thdn_db(x, 2 * k)
    with pytest.raises(bench.BenchError):
        bench.thdn_db(np.full(n, np.nan), k)


def test_coherent_tone_is_odd_and_near():
    f0, k = bench.coherent_tone(100e3, 5e6, 4096)
    assert k % 2 == 1 and f0 == pytest.approx(k * 5e6 / 4096)
    assert abs(f0 - 100e3) < 2 * 5e6 / 4096


def test_noise_record_has_the_density_asked_for():
    fs, n = 5e6, 1 << 16
    f = np.logspace(3, 8, 51)
    for density in (10e-9, 20e-9):
        x = bench.noise_record(f, np.full(f.size, density), fs, n, seed=5)
        assert np.std(x) == pytest.approx(density * math.sqrt(fs / 2), rel=0.03)


def test_open_loop_through_control_matches_the_network_with_vmid_held():
    p = ss.load_params(CASES / "nodal_two_pole.toml")
    lev = ss.level_at(p, 1.65)
    CL = p["sweep"]["loads_F"][0]
    f = np.array([1e3, 1e6, 1e8])
    model = bench.open_model(lev, _linear_large(lev), CL)
    H = bench.model_loop(model, f)
    assert np.allclose(H, model.loop(f), rtol=1e-6)
    assert np.allclose(H, ss.Network(lev, CL, "open").freq(f), rtol=1e-4)
    ref = ss.analyse_open_loop(lev, CL)
    table = bench.roots_table(model, ref["ugb"])
    assert np.sort(np.abs(table["poles"]))[0] == pytest.approx(np.sort(np.abs(ref["poles"]))[0],
                                                               rel=1e-3)
    assert table["rhp_poles"] == 0


def test_open_loop_sees_vmid():
    p = ss.load_params(CASES / "nodal_two_pole.toml")
    lev = ss.level_at(p, 1.65)
    large = _linear_large(lev)
    weak = largesignal.LargeSignal(**{**large.__dict__, "i_vmid_A": large.i_vmid_A * 1e-6})
    weak.check()
    lev = ss.with_values(lev, network__Ca2_F=1e-12)
    CL = p["sweep"]["loads_F"][0]
    f = np.array([1e6])
    stiff = bench.open_model(lev, large, CL).loop(f)
    soft = bench.open_model(lev, weak, CL).loop(f)
    assert abs(soft[0] - stiff[0]) > 1e-3 * abs(stiff[0])
    with pytest.raises(transient.TransientError):
        transient.TimeModel(lev, large, CL, 1.65).loop(f)


def test_missing_sweep_files_fail(tmp_path):
    with pytest.raises(largesignal.LargeSignalError):
        largesignal.read_sweeps(tmp_path, {}, {}, (1e-4, 1e-4))
    (tmp_path / "sweep_level.txt").write_text("v-sweep v(src) v(out)\n0.5 0.5 0.49\n0.6 0.6 x\n")
    with pytest.raises(largesignal.LargeSignalError):
        largesignal.read_sweeps(tmp_path, {}, {}, (1e-4, 1e-4))


def test_copy_path_refuses_a_device_outside_the_input_stage():
    assert largesignal.copy_path("xamp.xin.xmn1") == "xcin.xmn1"
    with pytest.raises(largesignal.LargeSignalError):
        largesignal.copy_path("xamp.xcore.x12")
