import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from duty_settling import initial, rewrite  # noqa: E402
from bunsync.waveform import SimulationError  # noqa: E402

DECK = """duty bench, output path on its ring
.ic v(xvco.n1p)=0.620179 v(trim)=0.166906 v(xdcc.avgp)=0.360987
.ic v(xdcc.avgn)=0.329793
.control
tran 4.000e-12 2.240000e-09 0 4.000e-12
wrdata s12_2p5g_loop3.dat v(clk_out) v(trim)
.endc
"""


def test_rewrite_moves_the_start_and_the_run():
    text = rewrite(DECK, "s12_check", 100e-9, 1e-12, {"trim": 0.335, "xdcc.avgn": 0.3456})
    assert initial(text, "trim") == pytest.approx(0.335)
    assert initial(text, "xdcc.avgn") == pytest.approx(0.3456)
    assert initial(text, "xdcc.avgp") == pytest.approx(0.360987)
    assert initial(text, "xvco.n1p") == pytest.approx(0.620179)
    assert "tran 1.000e-12 1.000000e-07 0 1.000e-12" in text
    assert "wrdata s12_check.dat v(clk_out) v(trim)" in text


def test_rewrite_drops_the_dump_of_every_node():
    deck = DECK.replace("v(clk_out) v(trim)\n", "v(clk_out) v(trim)\nwrdata s12_2p5g_loop3_all.dat v(ringp) v(ringn)\n")
    text = rewrite(deck, "s12_check", 100e-9, 1e-12, {})
    assert "_all.dat" not in text
    assert "wrdata s12_check.dat v(clk_out) v(trim)" in text


def test_rewrite_keeps_the_start_when_none_is_given():
    text = rewrite(DECK, "s12_check", 2.24e-9, 4e-12, {})
    assert initial(text, "trim") == pytest.approx(0.166906)


@pytest.mark.parametrize("broken, match", [
    (DECK.replace("tran 4.000e-12 2.240000e-09 0 4.000e-12\n", ""), "tran"),
    (DECK.replace("wrdata", "print"), "wrdata"),
])
def test_rewrite_rejects_a_deck_without_its_run(broken, match):
    with pytest.raises(SimulationError, match=match):
        rewrite(broken, "s12_check", 100e-9, 1e-12, {})


def test_initial_wants_the_node():
    with pytest.raises(SimulationError, match="xdcc.clkb"):
        initial(DECK, "xdcc.clkb")
