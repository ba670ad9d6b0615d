"""Devices by terminal nets"""

import pathlib

import pytest

from model import netlist

FLAT = pathlib.Path(__file__).resolve().parent / "cases" / "netlist_flat.spice"


@pytest.fixture()
def devices():
    print("reading the flat case")
    return netlist.flatten(netlist.read_subckts([FLAT]), "amp", ["vdd", "vss", "xgn", "out"], "xamp")


def test_canonical_nets_agree_between_schematic_and_extraction():
    assert netlist.canonical("xamp.xcore.xfvf.d2") == netlist.canonical("xamp.xcore.xfvf_d2")
    assert netlist.canonical("XAMP.XGN") == "xamp_xgn"


def test_flat_netlist_reads_plain_elements(devices):
    kinds = {path: kind for path, kind, _, _ in devices}
    assert kinds["xamp.xcore.cw0"] == "capacitor"
    assert kinds["xamp.xcore.rfloat0"] == "resistor"
    assert kinds["xamp.xcore.x5"] == "rsil"
    assert len(devices) == 8


def test_find_takes_fingers_either_way_round_unswapped_first(devices):
    print("output NMOS by drain OUT, gate GN, source VSS")
    found = netlist.find(devices, "sg13_hv_nmos", d="out", g="xamp.xcore.gn", s="vss")
    assert found == [("xamp.xcore.x3", False), ("xamp.xcore.x2", True)]
    print("follower by the schematic's inner net name")
    found = netlist.find(devices, "sg13_hv_nmos", d="xamp.xcore.xfvf.d2", g="xgn", s="xamp.xcore.gn")
    assert found == [("xamp.xcore.x1", False), ("xamp.xcore.x0", True)]


def test_find_takes_plates_in_either_order(devices):
    for a, b in (("out", "xamp.xcore.fb1"), ("xamp.xcore.fb1", "out")):
        assert netlist.find(devices, "cap_cmim", a=a, b=b) == [("xamp.xcore.x4", a == "out")]
    assert netlist.find(devices, "rsil", a="xamp.xcore.vmid", b="xamp.xcore.fb1") == [("xamp.xcore.x5", True)]


def test_role_of_an_absent_device_fails(devices):
    with pytest.raises(netlist.NetlistError, match="out_p"):
        netlist.role(devices, "out_p")
    with pytest.raises(netlist.NetlistError, match="no role"):
        netlist.role(devices, "nothing")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="can't read"):
        netlist.read_subckts([tmp_path / "missing.spice"])
    (tmp_path / "cut.spice").write_text(".subckt amp a b\nxcore a b core\n.ends\n")
    subckts = netlist.read_subckts([tmp_path / "cut.spice"])
    devices = netlist.flatten(subckts, "amp", ["a", "b"], "xamp")
    assert devices == [("xamp.xcore", "core", ["a", "b"], {})]
    with pytest.raises(netlist.NetlistError, match="no rule"):
        netlist.ngspice_name("xamp.xcore", "core")
    with pytest.raises(netlist.NetlistError, match="no subckt"):
        netlist.flatten(subckts, "nothing", [], "")
