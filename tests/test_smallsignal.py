"""Nodal model known answers"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
import scipy.linalg as sla

from model import smallsignal as ss

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "nodal_two_pole.toml"
TWO_PI = 2 * math.pi


@pytest.fixture(scope="module")
def two_pole():
    return ss.load_params(CASE)["level"][0]


def hand_two_pole(lev, CL):
    """A0, p1, p2, UGB and PM of L = A0/((1 + s/p1)(1 + s/p2)), as the case file derives them."""
    fo, s1, o = lev["folding"], lev["stage1"], lev["output"]
    g_bot = fo["g_cbo_S"] + fo["gds_cbo_S"] + fo["gds_mio_S"]
    r_x = g_bot / (fo["gds_cbo_S"] * fo["gds_mio_S"])
    a0 = hand_gm_x(lev) * r_x * (o["gmn_S"] + o["gmp_S"]) / o["gds_S"]
    p1 = 1 / (r_x * (s1["C_XGN_F"] + s1["C_XGP_F"]))
    p2 = o["gds_S"] / CL
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    wu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(wu / p1)) - math.degrees(math.atan(wu / p2))
    return a0, p1, p2, wu, pm


@pytest.mark.parametrize("CL", [0.5e-12, 5e-12])
def test_two_pole_against_hand(two_pole, CL):
    a0, p1, p2, wu, pm = hand_two_pole(two_pole, CL)
    ol = ss.analyse_open_loop(two_pole, CL)
    assert ol["A0"] == pytest.approx(a0, rel=1e-6)
    assert len(ol["crossings"]) == 1
    assert ol["ugb"] == pytest.approx(wu / TWO_PI, rel=1e-4)
    assert ol["pm"] == pytest.approx(pm, abs=0.05)
    assert ol["rhp_poles"] == 0
    low = sorted(ol["poles"], key=abs)[:2]
    assert -low[0].real == pytest.approx(p1, rel=1e-4)
    assert -low[1].real == pytest.approx(p2, rel=1e-4)


def test_closed_loop_damping_and_step(two_pole):
    """w_n^2 = (1 + A0) p1 p2 and 2 zeta w_n = p1 + p2; the step overshoots by
    exp(-pi zeta/sqrt(1 - zeta^2)) and settles at A0/(1 + A0)."""
    CL = 0.5e-12
    a0, p1, p2, _, _ = hand_two_pole(two_pole, CL)
    wn = math.sqrt((1 + a0) * p1 * p2)
    zeta = (p1 + p2) / (2 * wn)
    cl = ss.analyse_closed_loop(two_pole, CL, fmax=1e12)
    assert len(cl["pairs"]) == 1
    fn, z = cl["pairs"][0]
    assert fn == pytest.approx(wn / TWO_PI, rel=1e-4)
    assert z == pytest.approx(zeta, rel=1e-4)
    t, y = ss.step_response(two_pole, CL, t_end=40 / (zeta * wn), n=20001)
    assert y[-1] == pytest.approx(a0 / (1 + a0), rel=1e-5)
    assert y.max() / y[-1] - 1 == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)),
                                                rel=2e-3)


def test_fb_poles_are_loop_zeros(two_pole):
    """Each active path's FB pole 1/(RB (Ca + CB + C_fb)) is a zero of the open loop."""
    lev = ss.with_values(two_pole, network__Ca1_F=1e-12, network__CB1_F=1.5e-12,
                         network__Ca2_F=0.7e-12, network__CB2_F=0.2e-12)
    ol = ss.analyse_open_loop(lev, 5e-12)
    cf = ss.compensation_figures(lev)
    for z in (cf["z1"], cf["z3"]):
        near = ss._nearest(ol["zeros"], z)
        assert abs(near - z) / abs(z) < 1e-4, (near, z)
    # and the formulas themselves: 166.7 Ohm (0.9 pF) and 1 kOhm (2.5 pF), plus 1 aF each
    assert abs(cf["z1"]) == pytest.approx(1 / (166.7 * (0.9e-12 + 1e-18)), rel=1e-9)
    assert abs(cf["z3"]) == pytest.approx(1 / (1e3 * (2.5e-12 + 1e-18)), rel=1e-9)


def test_gbw_formula_in_mid_band(two_pole):
    """Strong local loops: mid-band f|L| = gm1/(2 pi (gma1 RB1 Ca1 + gma2 RB2 Ca2)), the
    summing-node capacitance adding C_X/A3 (A3 = gm3/gds = 10 here)."""
    lev = ss.with_values(two_pole, network__Ca1_F=1e-12, network__Ca2_F=1e-12,
                         network__RB1_ohm=1e3, network__RB2_ohm=1e3, gma1a__gm_S=20e-3,
                         gma1b__gm_S=20e-3, gma2a__gm_S=20e-3, gma2b__gm_S=20e-3)
    cf = ss.compensation_figures(lev)
    assert cf["c_eff"] == pytest.approx(40e-12, rel=1e-12)
    net = ss.Network(lev, 5e-12, "open")
    f = np.logspace(3, 5, 5)
    fl = f * np.abs(net.freq(f))
    c_x = lev["stage1"]["C_XGN_F"] + lev["stage1"]["C_XGP_F"]
    gm_x = hand_gm_x(lev)
    expect = gm_x / (TWO_PI * (cf["c_eff"] + c_x / 10.0))
    assert np.allclose(fl, expect, rtol=5e-3)


def hand_gm_x(lev):
    fo, s1 = lev["folding"], lev["stage1"]
    f_b = (fo["g_cbo_S"] + fo["gds_cbo_S"]) / (fo["g_cbo_S"] + fo["gds_cbo_S"] + fo["gds_mio_S"])
    return lev["in_n1"]["gm_S"] * (1 + f_b) / 2 + lev["in_p1"]["gm_S"] * f_b


def test_sign_convention(two_pole):
    """INN = OUT is negative feedback, and a rise of INP pulls both summing nodes down."""
    ol = ss.analyse_open_loop(two_pole, 5e-12)
    cl = ss.analyse_closed_loop(two_pole, 5e-12)
    assert ol["A0"] > 0
    assert cl["dc_gain"] == pytest.approx(ol["A0"] / (1 + ol["A0"]), rel=1e-9)
    net = ss.Network(two_pole, 5e-12, "closed")
    x = np.linalg.solve(net.G, net.b)
    assert x[net.nodes.index("XGN")] < 0 and x[net.nodes.index("XGP")] < 0


def test_each_gma_path_adds_to_the_summing_nodes(two_pole):
    """A rise of FB1 or FB2 puts current into the summing nodes: each local loop, driven at its
    gma's input, raises both X nodes at DC, as a Miller capacitor from OUT would."""
    for which in (1, 2):
        net = ss.Network(two_pole, 5e-12, f"local{which}a")
        x = np.linalg.solve(net.G, net.b)
        assert x[net.nodes.index("XGN")] > 0 and x[net.nodes.index("XGP")] > 0


def test_closed_loop_equals_l_over_one_plus_l(two_pole):
    lev = ss.with_values(two_pole, network__Ca1_F=0.5e-12, network__Ca2_F=2e-12,
                         network__Cc_F=1e-12, network__Cm_F=0.5e-12, network__Rm_ohm=500.0)
    f = np.logspace(2, 9.5, 40)
    L = ss.Network(lev, 5e-12, "open").freq(f)
    H = ss.Network(lev, 5e-12, "closed").freq(f)
    # the 1 kS ties of the input nodes leave about 1e-7 of rounding near 1 GHz
    assert np.allclose(H, L / (1 + L), rtol=1e-6)


def test_state_space_matches_descriptor(two_pole):
    net = ss.Network(two_pole, 10e-12, "open")
    f = np.array([1e4, 1e7, 1e8, 5e8])
    resp = ss.open_loop(two_pole, 10e-12)(1j * TWO_PI * f)
    assert np.allclose(np.ravel(resp), net.freq(f), rtol=1e-6)


def test_rhp_detection_on_positive_local_feedback(two_pole):
    """gma2 of the wrong sign makes its local loop positive feedback: the open loop has an RHP
    pole, PM counts 0, and the free response grows."""
    lev = ss.with_values(two_pole, gma2a__gm_S=-6e-3, gma2b__gm_S=-6e-3, network__Ca2_F=3e-12)
    ol = ss.analyse_open_loop(lev, 10e-12)
    assert ol["rhp_poles"] >= 1
    assert ol["pm"] == 0.0
    rhp = [r for r in ol["poles"] if ss.is_rhp(r)]
    t = 50.0 / max(r.real for r in rhp)
    assert np.linalg.norm(sla.expm(ol["net"].ss().A * t), 2) > 1e10
    assert ss.analyse_open_loop(ss.with_values(lev, gma2a__gm_S=6e-3, gma2b__gm_S=6e-3),
                                10e-12)["rhp_poles"] == 0


def test_missing_key_is_refused(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(CASE.read_text().replace("g_TP_S = 0.0\n", ""))
    with pytest.raises(ss.ParamError, match="tails.g_TP_S"):
        ss.load_params(bad)


def test_cli_prints_tables():
    r = subprocess.run([sys.executable, "-m", "model.smallsignal", str(CASE)], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    for text in ("Pole-zero tables", "PM equation", "Local loops", "GBW formula"):
        assert text in r.stdout


def test_step_residue_of_a_second_order_pair(two_pole):
    """The pair of y = 1 - exp(-zeta wn t) sin(wd t + phi)/sqrt(1 - zeta^2) weighs
    1/sqrt(1 - zeta^2) of the final value."""
    CL = 0.5e-12
    a0, p1, p2, _, _ = hand_two_pole(two_pole, CL)
    zeta = (p1 + p2) / (2 * math.sqrt((1 + a0) * p1 * p2))
    pairs = ss.step_pairs(two_pole, CL, fmax=1e12)
    print(f"pair: {pairs}, zeta by hand {zeta:.4f}")
    assert len(pairs) == 1
    assert pairs[0][1] == pytest.approx(zeta, rel=1e-4)
    assert pairs[0][2] == pytest.approx(100 / math.sqrt(1 - zeta ** 2), rel=1e-4)


def test_step_terms_rebuild_the_step(two_pole):
    lev = ss.with_values(two_pole, network__Ca1_F=0.5e-12, network__Ca2_F=2e-12,
                         network__Cc_F=1e-12, network__Cm_F=0.5e-12, network__Rm_ohm=500.0)
    net = ss.Network(lev, 5e-12, "closed")
    t, y = ss.step_response(lev, 5e-12, t_end=200e-9, n=2001)
    rebuilt = net.dc_gain() + sum((term * np.exp(p * t)).real for p, term in net.step_terms())
    assert np.max(np.abs(rebuilt - y)[t > 1e-9]) < 1e-4


def test_phase_terms_add_up_to_the_phase_at_the_crossing(two_pole):
    lev = ss.with_values(two_pole, network__Ca1_F=0.5e-12, network__Ca2_F=2e-12,
                         network__Cc_F=1e-12, network__Cm_F=0.5e-12, network__Rm_ohm=500.0)
    ol = ss.analyse_open_loop(lev, 5e-12)
    terms = ss.phase_terms(ol, ol["ugb"])
    total = sum(deg for *_, deg in terms)
    print(f"{len(terms)} phase terms add to {total:.4f} deg, the crossing's phase "
          f"{ol['crossings'][0][1]:.4f} deg")
    assert total == pytest.approx(ol["crossings"][0][1], abs=1e-3)
    assert 180 + total == pytest.approx(ol["pm_raw"], abs=1e-3)
    assert any(kind == "zero" for kind, *_ in terms)
