"""Model fit helpers"""

import pathlib

import pytest

from model import fit, netlist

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


# one voltage for each net on a MOS drain or source, as the buffer runs at 1.65 V
VOLTS = {"vdd": 3.3, "out": 1.65, "xgn": 2.07, "xgp": 1.41, "ftm": 2.6, "fto": 2.6, "fbo": 0.7,
         "ccs": 0.7, "xin_mir": 1.0, "xin_tn": 0.5, "xin_tp": 2.5, "xcore_xfvf_d2": 1.5,
         "xcore_gn": 0.8, "xcore_xfvf_d1": 1.8, "xcore_gp": 2.5, "xcore_xgma_t2": 0.9,
         "xcore_xgma_t1": 2.4, "vmid": 1.6}
PORTS = ["vdd", "vss", "vddl", "inp", "inn", "out", "ibias", "en", "en_n", "hold", "hold_n"]


def _flat_net(net):
    """A role's net as a flat, extracted pelad_amp names it (xamp.xcore.xfvf.d2: xcore_xfvf_d2)."""
    return net[len("xamp."):].replace(".", "_") if net.startswith("xamp.") else net


def _flat_amp(tmp_path):
    """pelad_amp as one flat netlist: each MOS role as two fingers, the second written drain
    and source swapped, every device renumbered, a wiring capacitor from GN to OUT."""
    lines, n = [f".subckt pelad_amp {' '.join(PORTS)}"], 0
    for name, (kind, pins) in netlist.ROLES.items():
        nets = {pin: _flat_net(net) for pin, net in pins.items()}
        if kind in netlist.MOS:
            bulk = "vss" if kind == "sg13_hv_nmos" else "vdd"
            for d, s in ((nets["d"], nets["s"]), (nets["s"], nets["d"])):
                lines.append(f"X{n} {d} {nets['g']} {s} {bulk} {kind} w=10u l=0.5u pre_layout=0")
                n += 1
        elif kind == "rsil":
            lines.append(f"X{n} {nets['a']} {nets['b']} vss rsil l=70u w=1u")
            n += 1
        else:
            lines.append(f"X{n} {nets['a']} {nets['b']} cap_cmim l=20u w=20u")
            n += 1
    lines += ["Cw0 xcore_gn out 5f", ".ends pelad_amp"]
    path = tmp_path / "flat_amp.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _op(devices):
    """Every figure of every device: gm 1 mS, cgs 10 fF, cgsol 1 fF, the rest small."""
    op = {f"v(xamp.{net})" if net != "vdd" and net != "out" else f"v({net})": v
          for net, v in VOLTS.items()}
    values = {"gm": 1e-3, "gmb": 1e-4, "gds": 1e-5, "cgs": 10e-15, "cgd": 0.0, "cgb": 0.0,
              "cgsol": 1e-15, "cgdol": 0.0, "cjd": 0.0, "cjs": 0.0, "cdb": 0.0, "csb": 0.0,
              "ids": 1e-4}
    for path, kind, _, _ in devices:
        name = fit.ngspice_name(path, kind) if kind not in ("capacitor", "resistor") else None
        if kind in netlist.MOS:
            op.update({f"@{name}[{p}]": values[p] for p in fit.MOS_PARAMS})
        elif kind == "rsil":
            op.update({f"@{name}[r_ac]": 500.0, f"@{name}[a1]": 0.0, f"@{name}[p1]": 0.0})
        elif kind == "cap_cmim":
            op[f"@{name}[capacitance]"] = 0.5e-12
    return op


def test_fit_reads_a_flat_extracted_netlist(tmp_path):
    print("writing a flat pelad_amp with swapped fingers")
    subckts = fit.read_subckts([_flat_amp(tmp_path)])
    devices = fit.flatten(subckts, "pelad_amp", PORTS, "xamp")
    deck_net = {"vss": "0"}
    lev = fit.elements(_op(devices), devices, deck_net)

    print("checking sums over fingers and the couplings of swapped fingers")
    assert lev["output"]["gmn_S"] == pytest.approx(2e-3)
    assert lev["in_n1"]["gm_S"] == pytest.approx(2e-3)
    assert lev["fvf2"]["Cgs_f_F"] == pytest.approx(2 * 11e-15)
    assert lev["fvf1"]["Cgs_f_F"] == pytest.approx(2 * 11e-15)
    assert lev["output"]["Cgd_n_F"] == pytest.approx(5e-15)
    assert lev["network"]["Ca1_F"] == pytest.approx(0.5e-12)
    assert lev["network"]["RB2_ohm"] == pytest.approx(500.0)
    assert lev["network"]["CB2_F"] == 0.0


def test_fit_refuses_a_netlist_without_a_role(tmp_path):
    path = _flat_amp(tmp_path)
    text = path.read_text().splitlines()
    kept = [line for line in text if " xcore_gp " not in line or "rsil" in line or "cap" in line]
    path.write_text("\n".join(kept) + "\n")
    devices = fit.flatten(fit.read_subckts([path]), "pelad_amp", PORTS, "xamp")
    with pytest.raises(fit.FitError, match="out_p|fvf1"):
        fit.elements(_op(devices), devices, {"vss": "0"})


def test_oriented_turns_a_backward_finger_round():
    op = {"v(a)": 2.0, "v(b)": 0.5}
    assert fit.oriented(op, "sg13_hv_nmos", ["b", "g", "a", "0"]) == ["a", "g", "b", "0"]
    assert fit.oriented(op, "sg13_hv_nmos", ["a", "g", "b", "0"]) == ["a", "g", "b", "0"]
    assert fit.oriented(op, "sg13_hv_pmos", ["a", "g", "b", "vdd"]) == ["b", "g", "a", "vdd"]
    with pytest.raises(fit.FitError, match="no voltage"):
        fit.oriented(op, "sg13_hv_nmos", ["a", "g", "c", "0"])
