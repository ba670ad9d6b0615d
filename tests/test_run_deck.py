"""Decks with devices named by role"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import run_deck  # noqa: E402
from model import netlist  # noqa: E402

FLAT = ROOT / "tests" / "cases" / "netlist_flat.spice"


@pytest.fixture()
def devices():
    return netlist.flatten(netlist.read_subckts([FLAT]), "amp", ["vdd", "vss", "xgn", "out"], "xamp")


def test_expand_names_sums_and_lists_the_fingers(devices):
    print("expanding each form of placeholder")
    text = "alter {{ca1}} capacitance = 1e-18\nlet i = {{out_n[ids]}}\nsave {{each out_n[ids]}}\n"
    got = run_deck.expand(text, devices).splitlines()
    assert got[0] == "alter c.xamp.xcore.x4.c1 capacitance = 1e-18"
    assert got[1] == ("let i = (@n.xamp.xcore.x3.nsg13_hv_nmos[ids] + "
                      "@n.xamp.xcore.x2.nsg13_hv_nmos[ids])")
    assert got[2] == "save @n.xamp.xcore.x3.nsg13_hv_nmos[ids] @n.xamp.xcore.x2.nsg13_hv_nmos[ids]"


def test_expand_refuses_an_absent_role_and_a_bare_each(devices):
    with pytest.raises(run_deck.DeckError, match="out_p"):
        run_deck.expand("let i = {{out_p[ids]}}", devices)
    with pytest.raises(run_deck.DeckError, match="needs a"):
        run_deck.expand("save {{each out_n}}", devices)


def test_header_parameters_win_over_the_deck_defaults(devices, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param cload=2p\n")
    template = "* title\n.param cload=10p\n.param lev=1.65\n.include spice/pelad_amp.spice\n.end\n"
    deck = run_deck.write_deck(template, header, tmp_path / "cells.spice", devices).splitlines()
    print("\n".join(deck))
    assert deck[0] == "* title"
    assert ".param cload=10p" not in deck and ".param lev=1.65" in deck
    assert deck[-3:] == [".param vdd=3.3", ".param cload=2p", ".end"]
    assert f".include {ROOT / 'spice/pelad_amp.spice'}" in deck


def test_failed_run_is_an_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\n.control\nmeas op x find v(nothing)\n.endc\n.end\n")
    with pytest.raises(run_deck.DeckError, match="ngspice"):
        run_deck.run(deck, tmp_path, 1)


def test_figures_keep_prints_and_measures_only():
    out = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 13
iq_out_min_ma = 1.0028045417e+00
iq_out_a            =  1.114701e-03 from=  1.000000e-08 to=  2.000459e-08
level 0.65: Ca1 4.99772E-13 F, Ca2 3.0447E-12 F
Warning: vector iq is not available
"""
    assert run_deck.figures(out) == [
        "iq_out_min_ma = 1.0028045417e+00",
        "iq_out_a            =  1.114701e-03 from=  1.000000e-08 to=  2.000459e-08"]
