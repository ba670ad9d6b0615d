"""Model fit helpers"""

import pathlib

import pytest

from model import fit

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "fit_flat.spice"


def test_flatten_joins_ports_and_names_inner_nets():
    subckts = fit.read_subckts([CASE])
    assert subckts["leaf"][0] == ["vdd", "vss", "a", "y"]
    devices = fit.flatten(subckts, "top", ["vdd", "0", "in", "out"], "xdut")
    got = {path: (kind, conns) for path, kind, conns, _ in devices}
    assert got["xdut.x1.xmn"] == ("sg13_hv_nmos", ["xdut.mid", "in", "0", "0"])
    assert got["xdut.x2.xmp"] == ("sg13_hv_pmos", ["out", "xdut.mid", "vdd", "vdd"])
    assert got["xdut.xr"] == ("rsil", ["out", "in", "0"])
    assert len(devices) == 7
    assert fit.ngspice_name("xdut.x1.xmn", "sg13_hv_nmos") == "n.xdut.x1.xmn.nsg13_hv_nmos"
    assert fit.ngspice_name("xdut.x1.xc", "cap_cmim") == "c.xdut.x1.xc.c1"
    with pytest.raises(fit.FitError):
        fit.ngspice_name("xdut.q1", "npn13g2")


def _log(devices, values):
    lines = []
    for lev in fit.LEVELS:
        lines.append(f"level {lev:g}")
        for path, kind, _, _ in devices:
            name = fit.ngspice_name(path, kind)
            params = (fit.MOS_PARAMS if kind.startswith("sg13_hv_")
                      else ("r_ac", "a1", "p1") if kind == "rsil" else ("capacitance",))
            for p in params:
                lines.append(f"@{name}[{p}] = {values(lev, p):.6e}")
    return "\n".join(lines)


def test_parse_log_reads_each_level_and_refuses_a_gap():
    devices = fit.flatten(fit.read_subckts([CASE]), "top", ["vdd", "0", "in", "out"], "xdut")
    text = _log(devices, lambda lev, p: lev * (2.0 if p == "gm" else 1.0))
    ops = fit.parse_log(text, devices)
    assert ops[1.65]["@n.xdut.x1.xmn.nsg13_hv_nmos[gm]"] == pytest.approx(3.3)
    assert ops[0.65]["@n.xdut.x2.xmp.nsg13_hv_pmos[gds]"] == pytest.approx(0.65)
    cut = "\n".join(line for line in text.splitlines() if "x2.xmp" not in line or "2.65" in line)
    with pytest.raises(fit.FitError, match="level 0.65"):
        fit.parse_log(cut, devices)


def test_mos_caps_pair_each_capacitance_with_its_terminals():
    op = {f"@n.m[{p}]": v for p, v in zip(fit.MOS_PARAMS,
                                          (1, 1, 1, 10e-15, -1e-16, 2e-15, 3e-15, 4e-15, 5e-15,
                                           6e-15, 7e-16, 8e-16))}
    caps = {(a, b): c for a, b, c in fit._mos_caps(op, "n.m", ["d", "g", "s", "b"])}
    assert caps[("g", "s")] == pytest.approx(13e-15)
    assert caps[("g", "d")] == pytest.approx(4e-15)      # a negative intrinsic cgd counts 0
    assert caps[("g", "b")] == pytest.approx(2e-15)
    assert caps[("d", "b")] == pytest.approx(5.7e-15)
    assert caps[("s", "b")] == pytest.approx(6.8e-15)
