"""Nodal model on known answers."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
import scipy.linalg as sla

from model import smallsignal as ss

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLAN = ROOT / "model" / "params_plan.toml"
TWO_PI = 2 * math.pi


@pytest.fixture(scope="module")
def two_pole():
    return ss.load_params(CASES / "smallsignal_two_pole.toml")


def _hand_two_pole(p, CL):
    """A0, poles, UGB and PM of L = A0 / ((1 + s/p1)(1 + s/p2)) by hand."""
    s1, o = p["stage1"], p["output"]
    gm3 = o["gmn_S"] + o["gmp_S"]
    A0 = s1["gm1_S"] * s1["R1_ohm"] * gm3 * o["Ro_ohm"]
    p1 = 1.0 / (s1["R1_ohm"] * (s1["C_XGN_F"] + s1["C_XGP_F"]))
    p2 = 1.0 / (o["Ro_ohm"] * CL)
    # |L|^2 = 1:  (1 + x/p1^2)(1 + x/p2^2) = A0^2, x = w^2
    a, b, c = 1.0 / (p1 * p2) ** 2, 1.0 / p1 ** 2 + 1.0 / p2 ** 2, 1.0 - A0 ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    wu = math.sqrt(x)
    pm = 180.0 - math.degrees(math.atan(wu / p1)) - math.degrees(math.atan(wu / p2))
    return A0, p1, p2, wu, pm


@pytest.mark.parametrize("CL", [0.05e-12, 0.5e-12])
def test_reduced_network_ugb_pm_against_hand(two_pole, CL):
    A0, p1, p2, wu, pm = _hand_two_pole(two_pole, CL)
    ol = ss.analyse_open_loop(two_pole, CL)
    assert ol["A0"] == pytest.approx(A0, rel=1e-6)
    assert len(ol["crossings"]) == 1
    assert ol["ugb"] == pytest.approx(wu / TWO_PI, rel=1e-4)
    assert ol["pm"] == pytest.approx(pm, abs=0.05)
    assert ol["rhp_poles"] == 0
    low = sorted(ol["poles"], key=abs)[:2]
    assert -low[0].real == pytest.approx(p1, rel=1e-4)
    assert -low[1].real == pytest.approx(p2, rel=1e-4)


def test_reduced_closed_loop_damping_and_step(two_pole):
    """Two-pole closed loop against w_n^2 = (1 + A0) p1 p2 and 2 zeta w_n = p1 + p2."""
    CL = 0.5e-12
    A0, p1, p2, _, _ = _hand_two_pole(two_pole, CL)
    wn = math.sqrt((1 + A0) * p1 * p2)
    zeta = (p1 + p2) / (2 * wn)
    cl = ss.analyse_closed_loop(two_pole, CL)
    assert len(cl["pairs"]) == 1
    fn, z = cl["pairs"][0]
    assert fn == pytest.approx(wn / TWO_PI, rel=1e-4)
    assert z == pytest.approx(zeta, rel=1e-4)
    t, y = ss.step_response(two_pole, CL, t_end=40 * (1 / (zeta * wn)), n=20001)
    assert y[-1] == pytest.approx(A0 / (1 + A0), rel=1e-5)
    over = y.max() / y[-1] - 1
    assert over == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=2e-3)


def test_ca_gma_zeros_against_formula(two_pole):
    """Zeros at -gma1/(Ca1+CB1) (PMB) and -gma2/Ca2 (PMP)."""
    q = ss.with_values(two_pole, pmb__Ca1_F=1e-12, pmb__CB1_F=1.5e-12, pmb__gma1_S=1.2e-3,
                       pmp__Ca2_F=0.7e-12, pmp__gma2_S=7e-3)
    ol = ss.analyse_open_loop(q, 5e-12)
    z3 = -1.2e-3 / (1e-12 + 1.5e-12)
    z1 = -7e-3 / 0.7e-12
    for z in (z3, z1):
        near = ss._nearest(ol["zeros"], z)
        assert abs(near - z) / abs(z) < 1e-4, (near, z)
    ac = ss.analytic_checks(q, ol)
    assert abs(ac["z3_net"] - ac["z3_eq"]) / abs(ac["z3_eq"]) < 1e-4
    assert abs(ac["z1_net"] - ac["z1_eq"]) / abs(ac["z1_eq"]) < 1e-4


def test_gbw_formula_in_mid_band(two_pole):
    """Mid-band f|L| = gm1/(2 pi (Ca1+Ca2)) with strong local loops.

    CX adds CX/A3 to the formula's capacitance, so Ro is raised to make A3 = 1e4.
    """
    q = ss.with_values(two_pole, pmb__Ca1_F=1e-12, pmb__CB1_F=0.0, pmb__gma1_S=50e-3,
                       pmp__Ca2_F=1e-12, pmp__gma2_S=50e-3, output__Ro_ohm=1e6)
    ol = ss.analyse_open_loop(q, 5e-12)
    ac = ss.analytic_checks(q, ol)
    assert ac["gbw_net"] == pytest.approx(ac["gbw_eq"], rel=2e-3)
    # check the CX/A3 term at A3 = 10
    ac10 = ss.analytic_checks(ss.with_values(q, output__Ro_ohm=1e3),
                              ss.analyse_open_loop(ss.with_values(q, output__Ro_ohm=1e3), 5e-12))
    assert ac10["gbw_net"] == pytest.approx(ac10["gbw_eq"] * 2.0 / 2.1, rel=5e-3)


def test_local_loop_break_against_hand(two_pole):
    """PMP loop alone, broken at gma2's output, against the hand formula."""
    Ca2, gma2, CL = 1e-12, 5e-3, 5e-12
    q = ss.with_values(two_pole, pmp__Ca2_F=Ca2, pmp__gma2_S=gma2)
    net = ss.Network(q, CL, None, "local2a")
    f = np.array([1e3, 1e6, 30e6, 300e6])
    s = 1j * TWO_PI * f
    s1, o, pp = q["stage1"], q["output"], q["pmp"]
    zx = 1 / (1 / s1["R1_ohm"] + s * (s1["C_XGN_F"] + s1["C_XGP_F"]))
    yfb = pp["g_fb2_over_gma2"] * gma2 + s * pp["C_fb2_F"]
    y_ca = s * Ca2 * yfb / (s * Ca2 + yfb)                    # Ca2 in series with FB2's admittance
    zout = 1 / (1 / o["Ro_ohm"] + s * CL + y_ca)
    vout = -(o["gmn_S"] + o["gmp_S"]) * zout * (gma2 * zx)      # per unit test drive
    vfb = vout * s * Ca2 / (s * Ca2 + yfb)
    T_hand = -vfb
    assert np.allclose(net.freq(f), T_hand, rtol=1e-4)
    ll = ss.analyse_local_loop(q, CL, 2, alone=True)
    assert np.isfinite(ll["pm"]) and ll["peak_gain"] > 1


def test_rhp_detection_on_unstable_case():
    """The first guess has RHP poles at 2 pF, PM 0, and a growing free response."""
    p = ss.load_params(CASES / "smallsignal_unstable.toml")
    ol = ss.analyse_open_loop(p, 2e-12, 0.5)
    assert ol["rhp_poles"] >= 1
    assert ol["pm"] == 0.0
    A = ol["net"].ss().A
    rhp = [r for r in ol["poles"] if ss.is_rhp(r)]
    t = 50.0 / max(r.real for r in rhp)                       # 50 growth time constants
    growth = np.linalg.norm(sla.expm(A * t), 2)
    assert growth > 1e10
    # check a stable case is not flagged
    assert ss.analyse_open_loop(p, 10e-12, 0.5)["rhp_poles"] == 0


def test_sign_convention_buffer_gain_is_one():
    """INN tied to OUT is negative feedback with a DC gain of A0/(1+A0)."""
    p = ss.load_params(PLAN)
    for a_n in p["sweep"]["a_n_levels"]:
        ol = ss.analyse_open_loop(p, 10e-12, a_n)
        cl = ss.analyse_closed_loop(p, 10e-12, a_n)
        assert ol["A0"] > 1e6
        assert abs(cl["dc_gain"] - 1.0) < 1e-6
        assert cl["dc_gain"] == pytest.approx(ol["A0"] / (1 + ol["A0"]), rel=1e-9)
    # check INP pulls both X nodes down
    net = ss.Network(p, 10e-12, 0.5, "closed")
    x = np.linalg.solve(net.G, net.b)
    i_xgn, i_xgp = net.nodes.index("XGN"), net.nodes.index("XGP")
    assert x[i_xgn] < 0 and x[i_xgp] < 0


def test_closed_loop_equals_l_over_one_plus_l():
    """The closed buffer is L/(1+L) of the loop broken at INN."""
    p = ss.load_params(PLAN)
    f = np.logspace(2, 9.5, 40)
    L = ss.Network(p, 5e-12, 0.0, "open").freq(f)
    H = ss.Network(p, 5e-12, 0.0, "closed").freq(f)
    assert np.allclose(H, L / (1 + L), rtol=1e-8)


def test_state_space_matches_descriptor():
    p = ss.load_params(PLAN)
    net = ss.Network(p, 10e-12, 1.0, "open")
    sys_ol = ss.open_loop(p, 10e-12, 1.0)
    f = np.array([1e4, 1e7, 1e8, 5e8])
    resp = sys_ol(1j * TWO_PI * f)
    assert np.allclose(np.ravel(resp), net.freq(f), rtol=1e-6)


def test_missing_key_is_refused(tmp_path):
    text = (CASES / "smallsignal_two_pole.toml").read_text().replace("gm1_S = 1e-3\n", "")
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    with pytest.raises(ss.ParamError, match="stage1.gm1_S"):
        ss.load_params(bad)


def test_cli_prints_tables():
    r = subprocess.run([sys.executable, "-m", "model.smallsignal", str(PLAN)], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    for text in ("Pole-zero tables", "zeta min", "Local loops", "PM equation", "merged X"):
        assert text in r.stdout
