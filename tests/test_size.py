"""Compensation sizing with gma RB held"""

from pathlib import Path

import pytest

from model import size
from model import smallsignal as ss

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "model" / "fit"


def test_held_gma_rb_keeps_the_rsil_and_scales_the_pairs():
    typical = ss.load_params(FIT / "typ.toml")
    slow = ss.load_params(FIT / "slow.toml")["level"]
    x = {key: 1e-12 for key in size.BOUNDS if key.endswith("_F")}
    for lev in size.hold_gma_rb(slow, typical):
        q = size.apply(lev, x)
        typ = ss.level_at(typical, lev["vin_V"])
        for which in (1, 2):
            rb = f"RB{which}_ohm"
            held = ss.gma(typ, which) * typ["network"][rb]
            print(f"{lev['vin_V']:.2f} V, gma{which}: RB {q['network'][rb]:.1f} Ohm, "
                  f"x{size.servo_factor(lev, which):.3f}")
            assert q["network"][rb] == lev["network"][rb]
            assert ss.gma(q, which) * q["network"][rb] == pytest.approx(held, rel=1e-12)
            k = size.servo_factor(lev, which)
            assert q[f"gma{which}b"]["gds_S"] == pytest.approx(k * lev[f"gma{which}b"]["gds_S"])
        assert q["network"]["Ca2_F"] == 1e-12


def test_searched_gma_rb_sets_rb_at_each_level():
    lev = ss.load_params(FIT / "fast.toml")["level"][0]
    x = {key: 1e-12 for key in size.BOUNDS if key.endswith("_F")} | {"gaRB1": 0.8, "gaRB2": 0.6}
    q = size.apply(lev, x)
    assert ss.gma(q, 2) * q["network"]["RB2_ohm"] == pytest.approx(0.6)
    assert ss.gma(q, 1) * q["network"]["RB1_ohm"] == pytest.approx(0.8)
    assert q["gma2a"] == lev["gma2a"]
