"""ngspice batch runs"""

import pytest

from model import ngspice


def test_a_good_deck_runs_and_keeps_its_log(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    done = ngspice.run(deck, tmp_path, 1)
    assert "v(b) = 1.000000e+00" in done.stdout
    assert (tmp_path / "divider.log").read_text().startswith(done.stdout)


def test_a_failed_measure_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\n.control\nmeas op x find v(nothing)\n.endc\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match="broken.log"):
        ngspice.run(deck, tmp_path, 1)


@pytest.mark.parametrize("line, bad", [
    ("Error: no such vector v(x)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("tran simulation(s) aborted", True),
    ("Note: no convergence in gmin stepping", True),
    ("Warning: vector iq is not available", False),
    ("errors_ok = 0", False),
])
def test_the_log_patterns(line, bad):
    assert bool(ngspice.FAILED.search(f"Circuit: x\n{line}\n")) == bad
