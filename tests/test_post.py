"""Post scripts on known answers."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model.extract import read_ascii_raw  # noqa: E402

NGSPICE = "/usr/local/bin/ngspice"
PY = sys.executable
CASES = os.path.join(ROOT, "tests", "cases")
K_BOLTZMANN = 1.380649e-23


def run_post(script, folder=None, args=(), env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    cmd = [PY, os.path.join(ROOT, "benches", script)] + ([str(folder)] if folder else []) \
        + list(args)
    return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def figures(r):
    assert r.returncode == 0, r.stdout + r.stderr
    out = {}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            assert m.group(1) not in out, f"{m.group(1)} printed twice"
            out[m.group(1)] = float(m.group(2))
        else:
            assert line.startswith("#"), f"not a figure nor a note: {line!r}"
    return out


def ngspice(deck, cwd, pdk=False):
    assert os.access(NGSPICE, os.X_OK), f"{NGSPICE} is missing"
    env = dict(os.environ)
    if pdk:
        assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
        init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        assert os.path.isfile(init), f"{init} is missing"
        shutil.copy(init, os.path.join(cwd, ".spiceinit"))
        env["PDK"] = "ihp-sg13g2"
    r = subprocess.run([NGSPICE, "-b", os.path.join(CASES, deck)], cwd=cwd, env=env,
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "error" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr
    return r.stdout


def write_wrdata(path, names, cols):
    """A file in wrdata's layout, with more digits."""
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<15}" for n in names) + "\n")
        for row in np.array(cols).T:
            f.write(" " + " ".join(f"{x: .12e}" for x in row) + " \n")


# RLC deck

@pytest.fixture(scope="module")
def rlc_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("rlc")
    ngspice("post_rlc.sp", d)
    return d


def rlc_step_reference(R=50.0, L=25e-9, C=10e-12, t_ramp=1e-9, tol=1e-3):
    """Settling time and overshoot of the series RLC for a 1 ns ramp, exactly."""
    A = np.array([[-R / L, -1 / L], [1 / C, 0.0]])       # states i_L, v_C
    B = np.array([1 / L, 0.0])
    M = np.zeros((4, 4))                                   # [x, u, 1]
    M[:2, :2], M[:2, 2], M[2, 3] = A, B, 1 / t_ramp
    x_ramp = (expm(M * t_ramp) @ np.array([0, 0, 0, 1.0]))[:2]
    Ainv_B = np.linalg.solve(A, B)

    def vc(t):
        if t <= t_ramp:
            return (expm(M * t) @ np.array([0, 0, 0, 1.0]))[1]
        E = expm(A * (t - t_ramp))
        return (E @ x_ramp + (E - np.eye(2)) @ Ainv_B)[1]
    grid = np.linspace(0, 40e-9, 8001)
    e = np.array([vc(t) for t in grid]) - 1
    i = np.flatnonzero(np.abs(e) > tol)[-1]
    ts = brentq(lambda t: abs(vc(t) - 1) - tol, grid[i], grid[i + 1], xtol=1e-16)
    fine = np.linspace(0, 6e-9, 6001)
    return ts, max(vc(t) for t in fine) - 1


def test_post_settle_on_rlc_deck(rlc_dir):
    fig = figures(run_post("post_settle.py", rlc_dir))
    ts, overshoot = rlc_step_reference()
    edges = ["r_0p65", "f_1p65", "r_1p15", "f_2p15", "r_1p65", "f_2p65"]
    assert set(fig) == {"t_settle_ns", "overshoot_pct"} | {f"t_settle_{e}_ns" for e in edges}
    for e in edges:                               # linear, so every edge alike
        assert fig[f"t_settle_{e}_ns"] == pytest.approx(ts * 1e9, rel=3e-3)
    assert fig["t_settle_ns"] == max(fig[f"t_settle_{e}_ns"] for e in edges)
    assert fig["overshoot_pct"] == pytest.approx(overshoot * 100, abs=0.05)


def amp3(f, lev):
    """The deck's three-pole amplifier."""
    gm = 1e-3 * (1 + 0.25 * (lev - 1.65))
    s = 2j * np.pi * np.asarray(f, float)
    return gm * 10e6 / ((1 + s * 10e6 * 1.5915494e-12) * (1 + s * 1e3 * 0.79577472e-12)
                        * (1 + s * 1e3 * 0.15915494e-12))


def test_post_ac_on_rlc_deck(rlc_dir):
    fig = figures(run_post("post_ac.py", rlc_dir, ["--levels", "0.65,1.65,2.65"]))
    want = {}
    for lev, tag in ((0.65, "0p65"), (1.65, "1p65"), (2.65, "2p65")):
        fu = brentq(lambda x: abs(amp3(x, lev)) - 1, 1e6, 1e9, xtol=1e-3)
        pm = 180 + np.degrees(np.angle(amp3(fu, lev)))
        ph = lambda x: np.degrees(  # noqa: E731
            -np.arctan(x / 10e3) - np.arctan(x / 200e6) - np.arctan(x / 1e9)) + 180
        f180 = brentq(ph, 1e8, 1e10, xtol=1e-3)
        gm_db = -20 * np.log10(abs(amp3(f180, lev)))
        a0 = 20 * np.log10(abs(amp3(100.0, lev)))
        assert fig[f"a0_db_{tag}"] == pytest.approx(a0, abs=0.01)
        assert fig[f"ugb_mhz_{tag}"] == pytest.approx(fu / 1e6, rel=2e-3)
        assert fig[f"pm_deg_{tag}"] == pytest.approx(pm, abs=0.1)
        assert fig[f"gm_db_{tag}"] == pytest.approx(gm_db, abs=0.05)
        assert fig[f"ringing_{tag}"] == 0
        want[tag] = (a0, fu / 1e6, pm, gm_db)
    assert fig["a0_db"] == pytest.approx(min(w[0] for w in want.values()), abs=0.01)
    assert fig["ugb_mhz"] == pytest.approx(min(w[1] for w in want.values()), rel=2e-3)
    assert fig["pm_deg"] == pytest.approx(min(w[2] for w in want.values()), abs=0.1)
    assert fig["gm_db"] == pytest.approx(min(w[3] for w in want.values()), abs=0.05)
    # check the minima pick a level
    assert fig["ugb_mhz_0p65"] < fig["ugb_mhz_2p65"] and fig["pm_deg_2p65"] < fig["pm_deg_0p65"]


def test_post_ac_forces_pm_to_zero_when_the_step_rings(rlc_dir, tmp_path):
    for name in os.listdir(rlc_dir):
        if name.startswith(("ac_", "step_")):
            shutil.copy(rlc_dir / name, tmp_path / name)
    # swap in a growing 20 MHz ring at 1.65 V
    t = np.unique(np.round(np.concatenate((np.linspace(0, 500e-9, 20001), [50e-9, 51e-9])), 16))
    src = np.interp(t, [0, 50e-9, 51e-9, 500e-9], [1.65, 1.65, 1.66, 1.66])
    x = np.maximum(t - 51e-9, 0)
    out = src + 2e-3 * np.exp(x / 300e-9) * np.sin(2 * np.pi * 20e6 * x)
    os.remove(tmp_path / "step_1.65.txt")
    write_wrdata(tmp_path / "step_1p65.txt", ["time", "v(src)", "v(out)"], [t, src, out])
    fig = figures(run_post("post_ac.py", env_dir=tmp_path))
    assert fig["ringing_1p65"] == 1 and fig["ringing_0p65"] == 0
    assert fig["pm_deg_1p65"] > 50
    assert fig["pm_deg"] == 0


def test_post_ac_without_steps(rlc_dir, tmp_path):
    with_steps = figures(run_post("post_ac.py", rlc_dir))
    for name in os.listdir(rlc_dir):
        if name.startswith("ac_"):
            shutil.copy(rlc_dir / name, tmp_path / name)
    fig = figures(run_post("post_ac.py", env_dir=tmp_path, args=["--no-step"]))
    assert not [k for k in fig if k.startswith("ringing")]
    for key in ("pm_deg", "ugb_mhz", "a0_db", "pm_deg_1p65"):
        assert fig[key] == with_steps[key]
    # read as a deck with steps, the same folder is an error
    r = run_post("post_ac.py", env_dir=tmp_path)
    assert r.returncode != 0


def test_post_ac_without_steps_refuses_step_files(rlc_dir):
    r = run_post("post_ac.py", rlc_dir, ["--no-step"])
    assert r.returncode != 0 and "step_ files" in r.stdout + r.stderr


# THD

def test_post_thd_synthetic(tmp_path):
    f0 = 100e3
    rng = np.random.default_rng(7)
    t = np.concatenate(([0], np.cumsum(rng.uniform(0.1, 1.0, 40000) * 50e-9)))
    t = t[t < 10 / f0]
    w = 2 * np.pi * f0
    v = 1.65 + np.sin(w * t) + 10 ** (-62 / 20) * np.sin(2 * w * t + 0.5) \
        + 10 ** (-75 / 20) * np.sin(3 * w * t + 1.0)
    write_wrdata(tmp_path / "thd.txt", ["time", "v(out)"], [t, v])
    fig = figures(run_post("post_thd.py", tmp_path))
    assert fig["thd_dbc"] == pytest.approx(10 * np.log10(10 ** -6.2 + 10 ** -7.5), abs=0.2)
    assert fig["hd2_dbc"] == pytest.approx(-62, abs=0.1)
    assert fig["hd3_dbc"] == pytest.approx(-75, abs=0.1)
    r = run_post("post_thd.py", tmp_path, ["--f0", "110e3"])
    assert r.returncode != 0 and "not f0" in r.stdout


def test_post_thd_floor_on_an_ngspice_sine(tmp_path):
    ngspice("post_thd_sine.sp", tmp_path)
    fig = figures(run_post("post_thd.py", tmp_path))
    assert fig["thd_dbc"] < -100
    assert fig["hd2_dbc"] < -100 and fig["hd3_dbc"] < -100


# noise

@pytest.fixture(scope="module")
def noise_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("noise")
    ngspice("post_noise_names.sp", d, pdk=True)
    return d


def test_noise_vector_names_of_osdi_devices_in_subcircuits(noise_dir):
    (plot,) = read_ascii_raw(noise_dir / "noise.raw")
    names = [n for n, _ in plot.vectors]
    for dev in ("onoise_n.xamp.xin.xm1.nsg13_hv_nmos", "onoise_n.xamp.xin.xm2.nsg13_hv_nmos",
                "onoise_n.xamp.xin.xr1.nr1", "onoise_r.xamp.rl1", "onoise_spectrum",
                "inoise_spectrum"):
        assert dev in names
    assert "onoise_n.xamp.xin.xr1.nr1_body thermal noise" in names


def test_post_noise_groups(noise_dir):
    args = ["--group", "m1=xamp.xin.xm1", "--group", "m2=xamp.xin.xm2",
            "--group", "res=xamp.xin.xr1"]
    fig = figures(run_post("post_noise.py", noise_dir, args))
    (plot,) = read_ascii_raw(noise_dir / "noise.raw")
    vec = dict(plot.vectors)
    i = int(np.argmin(np.abs(plot.scale - 1e6)))
    assert plot.scale[i] == pytest.approx(1e6, rel=1e-9)
    assert fig["vn_1mhz_nv"] == pytest.approx(vec["inoise_spectrum"][i] * 1e9, rel=1e-5)
    H = vec["onoise_spectrum"][i] / vec["inoise_spectrum"][i]
    rest = np.hypot(vec["onoise_r.xamp.rl1"][i], vec["onoise_r.xamp.rl2"][i]) / H
    assert fig["vn_rest_nv"] == pytest.approx(rest * 1e9, rel=1e-5)
    assert fig["vn_m1_nv"] == pytest.approx(vec["onoise_n.xamp.xin.xm1.nsg13_hv_nmos"][i] / H
                                            * 1e9, rel=1e-5)
    parts = sum(fig[k] ** 2 for k in ("vn_m1_nv", "vn_m2_nv", "vn_res_nv", "vn_rest_nv"))
    assert parts == pytest.approx(fig["vn_1mhz_nv"] ** 2, rel=0.01)
    assert fig["vn_res_nv"] > 0


def test_post_noise_refuses_bad_groups_and_a_missing_device(noise_dir, tmp_path):
    r = run_post("post_noise.py", noise_dir, ["--group", "x=xamp.nothing"])
    assert r.returncode != 0 and "hold no device" in r.stdout
    r = run_post("post_noise.py", noise_dir, ["--group", "a=xamp.xin", "--group", "b=xamp.xin.xm1"])
    assert r.returncode != 0 and "nest" in r.stdout
    # drop one device so that the sum breaks
    text = (noise_dir / "noise.raw").read_text()
    lines = text.splitlines()
    k = next(j for j, line in enumerate(lines) if "\tonoise_n.xamp.xin.xm1.nsg13_hv_nmos\t" in line)
    lines[k] = lines[k].replace("onoise_n.xamp.xin.xm1.nsg13_hv_nmos", "dropped_m1")
    for j in range(len(lines)):
        lines[j] = lines[j].replace("\tonoise_n.xamp.xin.xm1.nsg13_hv_nmos_", "\tdropped_m1_")
    (tmp_path / "noise.raw").write_text("\n".join(lines) + "\n")
    r = run_post("post_noise.py", tmp_path)
    assert r.returncode != 0 and "add up" in r.stdout


def test_post_noise_groups_by_kind_and_net(noise_dir):
    deck = os.path.join(CASES, "post_noise_names.sp")
    args = ["--deck", deck, "--group", "m1=xamp kinds=sg13_hv_nmos nets=out",
            "--group", "m2=xamp kinds=sg13_hv_nmos", "--group", "res=xamp kinds=rsil"]
    fig = figures(run_post("post_noise.py", noise_dir, args))
    (plot,) = read_ascii_raw(noise_dir / "noise.raw")
    vec = dict(plot.vectors)
    i = int(np.argmin(np.abs(plot.scale - 1e6)))
    H = vec["onoise_spectrum"][i] / vec["inoise_spectrum"][i]
    print("XM1's drain is on OUT, so m1 takes it and m2 the other")
    assert fig["vn_m1_nv"] == pytest.approx(vec["onoise_n.xamp.xin.xm1.nsg13_hv_nmos"][i] / H
                                            * 1e9, rel=1e-5)
    assert fig["vn_m2_nv"] == pytest.approx(vec["onoise_n.xamp.xin.xm2.nsg13_hv_nmos"][i] / H
                                            * 1e9, rel=1e-5)
    assert fig["vn_res_nv"] > 0

    print("the other order: m2 comes first, takes both, and leaves m1 empty")
    r = run_post("post_noise.py", noise_dir, [args[0], args[1], args[4], args[5], args[2], args[3]])
    assert r.returncode != 0 and "m1" in r.stdout and "hold no device" in r.stdout


def test_post_noise_refuses_a_garbled_filter(noise_dir):
    deck = os.path.join(CASES, "post_noise_names.sp")
    r = run_post("post_noise.py", noise_dir, ["--deck", deck, "--group", "m1=xamp colour=red"])
    assert r.returncode != 0 and "kinds=" in r.stdout
    r = run_post("post_noise.py", noise_dir, ["--deck", os.path.join(CASES, "none.sp"),
                                              "--group", "m1=xamp nets=out"])
    assert r.returncode != 0 and "can't read" in r.stdout


def test_rsil_makes_thermal_noise(tmp_path):
    out = ngspice("post_noise_rsil.sp", tmp_path, pdk=True)
    rdc = float(re.search(r"^rdc = (\S+)", out, re.M).group(1))
    vn = float(re.search(r"^onoise_spectrum\[0\] = (\S+)", out, re.M).group(1))
    assert 100 < rdc < 200                         # 20 squares and heads
    assert vn == pytest.approx(np.sqrt(4 * K_BOLTZMANN * 300.15 * rdc), rel=0.01)


# malformed input

@pytest.mark.parametrize("script", ["post_settle.py", "post_ac.py", "post_thd.py",
                                    "post_noise.py"])
def test_scripts_fail_on_an_empty_folder(script, tmp_path):
    r = run_post(script, tmp_path)
    assert r.returncode != 0
    assert "error" in r.stdout and "=" not in r.stdout.replace("error", "")


def test_scripts_fail_without_a_folder():
    r = run_post("post_settle.py")
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stdout


def test_post_settle_fails_on_a_non_numeric_line(rlc_dir, tmp_path):
    lines = (rlc_dir / "settle.txt").read_text().splitlines()
    lines[500] = " 1.0e-08  6.5e-01  nan?"
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    r = run_post("post_settle.py", tmp_path)
    assert r.returncode != 0 and "unparsable" in r.stdout


def test_post_settle_fails_when_a_hold_is_too_short(tmp_path):
    # make a 40 ns lag behind 200 ns holds
    t = np.unique(np.round(np.concatenate((np.linspace(0, 600e-9, 12001),
                                         [200e-9, 201e-9, 400e-9, 401e-9])), 16))
    src = np.interp(t, [0, 200e-9, 201e-9, 400e-9, 401e-9, 600e-9],
                    [0.65, 0.65, 1.65, 1.65, 0.65, 0.65])
    dt = np.diff(t)
    out = np.empty_like(t)
    out[0] = 0.65
    for k in range(1, t.size):                      # exact for PWL
        a = np.exp(-dt[k - 1] / 40e-9)
        slope = (src[k] - src[k - 1]) / dt[k - 1]
        out[k] = src[k] - slope * 40e-9 + a * (out[k - 1] - src[k - 1] + slope * 40e-9)
    write_wrdata(tmp_path / "settle.txt", ["time", "v(src)", "v(out)"], [t, src, out])
    r = run_post("post_settle.py", tmp_path)
    assert r.returncode != 0 and "not settled" in r.stdout


def test_post_ac_fails_on_a_missing_step_file(rlc_dir, tmp_path):
    for name in ("ac_0.65.txt", "ac_1.65.txt", "step_0.65.txt"):
        shutil.copy(rlc_dir / name, tmp_path / name)
    r = run_post("post_ac.py", tmp_path)
    assert r.returncode != 0 and "1p65" in r.stdout
    os.remove(tmp_path / "ac_1.65.txt")
    r = run_post("post_ac.py", tmp_path, ["--levels", "0.65,1.65"])
    assert r.returncode != 0 and "no files" in r.stdout
