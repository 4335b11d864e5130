import numpy as np
import pytest

from bunsync.margin import (
    TooFewEdges,
    bracket,
    count_margin,
    header_at,
    held_frequency,
    needed_bands,
    op_voltages,
    worst,
)
from bunsync.waveform import SimulationError

GHZ = 1e9
NS = 1e-9

# preset frequencies of eight bands, 2.2 to 5.6 GHz
PRESETS = np.array([2.2, 2.6, 3.1, 3.6, 4.2, 4.8, 5.2, 5.6]) * GHZ


def ring(frequency, stop, drift=0.0, seed=3):
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate(([0.0], rng.uniform(0, stop, 20000), [stop])))
    phase = 2 * np.pi * frequency * (t + drift * t**2 / (2 * stop))
    return t, np.sin(phase + 0.4)


# held frequency

def test_held_frequency_of_a_sine():
    t, v = ring(3.7 * GHZ, 3 * NS)
    assert held_frequency(t, v) == pytest.approx(3.7 * GHZ, rel=1e-4)


def test_held_frequency_leaves_out_the_first_periods():
    # one slow period at the start, then 5 GHz
    t = np.linspace(0, 3 * NS, 30001)
    phase = 2 * np.pi * 5 * GHZ * t - np.pi * np.clip(1 - t / (0.3 * NS), 0, 1)
    assert held_frequency(t, np.sin(phase), skip=3) == pytest.approx(5 * GHZ, rel=1e-3)


def test_held_frequency_too_short_gives_an_estimate():
    t, v = ring(2.0 * GHZ, 2.2 * NS)
    with pytest.raises(TooFewEdges) as error:
        held_frequency(t, v, skip=3, periods=3)
    assert error.value.estimate == pytest.approx(2.0 * GHZ, rel=1e-3)


def test_held_frequency_without_edges_has_no_estimate():
    t = np.linspace(0, 2 * NS, 1000)
    with pytest.raises(TooFewEdges) as error:
        held_frequency(t, np.full(t.size, 0.2))
    assert error.value.estimate is None


def test_held_frequency_refuses_a_drifting_ring():
    t, v = ring(3.0 * GHZ, 4 * NS, drift=0.2)
    with pytest.raises(SimulationError, match="drifts"):
        held_frequency(t, v)


# bracket

def test_bracket_finds_the_slower_band():
    assert bracket(PRESETS, 3.0 * GHZ) == 1
    assert bracket(PRESETS, 2.2 * GHZ) == 0
    assert bracket(PRESETS, 5.5 * GHZ) == 6


def test_bracket_outside_the_bands():
    assert bracket(PRESETS, 2.1 * GHZ) is None
    assert bracket(PRESETS, 5.6 * GHZ) is None


def test_bracket_refuses_bands_out_of_order():
    with pytest.raises(ValueError, match="rise"):
        bracket(PRESETS[::-1], 3.0 * GHZ)
    with pytest.raises(ValueError):
        bracket(np.array([2.0, np.nan, 3.0]) * GHZ, 2.5 * GHZ)


# count margin

def test_count_margin_of_the_top_band():
    # band 7 at 5.6 GHz against 5.0 GHz is 32 * 0.12 = 3.84 counts above
    fmax = {5: 9 * GHZ}
    fmin = {6: 2 * GHZ}
    value, parts = count_margin(PRESETS, 5.0 * GHZ, fmax, fmin)
    assert parts["top"] == pytest.approx(3.84, rel=1e-12)
    assert parts["bottom"] == pytest.approx(32 * (1 - 2.2 / 5.0), rel=1e-12)
    assert parts["reach_up"] == pytest.approx(32 * (9 / 5 - 1), rel=1e-12)
    assert parts["reach_down"] == pytest.approx(32 * (1 - 2 / 5), rel=1e-12)
    assert value == pytest.approx(3.84, rel=1e-12)


def test_count_margin_of_the_bottom_band():
    # band 0 at 2.2 GHz against 2.5 GHz is 32 * 0.12 = 3.84 counts below
    value, parts = count_margin(PRESETS, 2.5 * GHZ, {0: 6 * GHZ}, {1: 1 * GHZ})
    assert value == pytest.approx(3.84, rel=1e-12)
    assert min(parts, key=parts.get) == "bottom"


def test_count_margin_reach_sets_it_when_short():
    # band 1's slow end at 2.9 GHz against 3.0 GHz is only 32/30 counts below
    value, parts = count_margin(PRESETS, 3.0 * GHZ, {1: 8 * GHZ}, {2: 2.9 * GHZ})
    assert value == pytest.approx(32 * (1 - 2.9 / 3.0), rel=1e-12)
    value, parts = count_margin(PRESETS, 3.0 * GHZ, {1: 3.1 * GHZ}, {2: 1 * GHZ})
    assert value == pytest.approx(32 * (3.1 / 3.0 - 1), rel=1e-12)


def test_count_margin_is_negative_above_every_band():
    value, parts = count_margin(PRESETS, 6.0 * GHZ)
    assert value == pytest.approx(32 * (5.6 / 6.0 - 1), rel=1e-12)
    assert "reach_up" not in parts


def test_count_margin_needs_the_bracketing_reach():
    with pytest.raises(ValueError, match="bands 1 and 2"):
        count_margin(PRESETS, 3.0 * GHZ, {1: 8 * GHZ}, {3: 1 * GHZ})
    with pytest.raises(ValueError):
        count_margin(PRESETS, 3.0 * GHZ)


def test_needed_bands():
    fast, slow = needed_bands(PRESETS, [2.5 * GHZ, 3.0 * GHZ, 4.0 * GHZ, 5.0 * GHZ, 7.0 * GHZ])
    assert fast == [0, 1, 3, 5]
    assert slow == [1, 2, 4, 6]


# worst and header

def test_worst_in_both_orders():
    assert worst({-40: 1.5, 25: 3.0}) == (1.5, -40)
    assert worst({25: 3.0, -40: 1.5}) == (1.5, -40)
    with pytest.raises(ValueError):
        worst({})


def test_header_at_sets_the_temperature():
    text = "* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n"
    assert header_at(text, -40) == "* ss\n.include models.pm\n.temp -40\n.param vdd=0.665\n"


def test_header_at_needs_one_temp_card():
    with pytest.raises(SimulationError, match="0 .temp"):
        header_at("* tt\n.param vdd=0.7\n", 25)
    with pytest.raises(SimulationError, match="2 .temp"):
        header_at(".temp 25\n.temp 70\n", 25)


# operating point

OP_TEXT = """n.xpreset.nsink1#di = 3.764494e-07
preset = 6.650000e-01
vctrl = 2.121681e-01
vsup#branch = -6.48557e-03
xpreset.gate = 4.607459e-01
xpreset.rail = 6.226742e-01
"""


def test_op_voltages_takes_the_nodes_under_the_prefix():
    found = op_voltages(OP_TEXT, "xpreset.", ("vctrl",))
    assert found == {"vctrl": pytest.approx(0.2121681, rel=1e-12),
                     "xpreset.gate": pytest.approx(0.4607459, rel=1e-12),
                     "xpreset.rail": pytest.approx(0.6226742, rel=1e-12)}


def test_op_voltages_needs_the_named_nodes():
    with pytest.raises(SimulationError, match="vctrl"):
        op_voltages(OP_TEXT.replace("vctrl", "vnode"), "xpreset.", ("vctrl",))
    with pytest.raises(SimulationError, match="under xring."):
        op_voltages(OP_TEXT, "xring.", ("vctrl",))
