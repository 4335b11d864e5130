import numpy as np
import pytest

from bunsync.duty import (balance, cycle_duties, cycle_means, cycles, duty_cycle, filter_response, filter_time,
                          extended, ripple, steady_start, sweep_fault, switching_point, window)
from bunsync.flatten import device_paths, draw_offsets, flatten, offset_lookup, read_subcircuits

PS = 1e-12
PERIOD = 200 * PS


def square(duty, cycles_count=12, edge=10 * PS, delay=37 * PS, step=1 * PS, high_first=False):
    """A clock from 0 to 1 with linear edges, high for the given fraction, its first rise at delay."""
    t = np.arange(0, cycles_count * PERIOD, step)
    rises = delay + PERIOD * np.arange(-1, cycles_count + 1)
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - duty * PERIOD) / edge + 0.5, 0, 1)
    if not high_first:
        v = np.where(t < delay - PERIOD / 2, 0.0, v)
    return t, v


# duty from a known waveform

@pytest.mark.parametrize("known", [0.3, 0.5, 0.62])
def test_duty_of_known_clock(known):
    t, v = square(known)
    assert duty_cycle(t, v, 0.5, 8) == pytest.approx(100 * known, abs=0.01)


def test_duty_tells_high_from_low():
    t, v = square(0.4)
    assert duty_cycle(t, v, 0.5, 4) == pytest.approx(40, abs=0.01)
    assert duty_cycle(t, 1 - v, 0.5, 4) == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("high_first", [False, True])
def test_duty_either_starting_level(high_first):
    t, v = square(0.45, delay=150 * PS, high_first=high_first)
    assert v[0] == (1.0 if high_first else 0.0)
    rises, falls = cycles(t, v, 0.5)
    assert np.all(falls > rises[:-1]) and np.all(falls < rises[1:])
    assert duty_cycle(t, v, 0.5, 6) == pytest.approx(45, abs=0.01)


def test_duty_reads_the_last_cycles():
    t, v = square(0.5)
    late = t > 6 * PERIOD
    v = np.where(late, square(0.55)[1], v)
    assert duty_cycle(t, v, 0.5, 4) == pytest.approx(55, abs=0.01)
    assert cycle_duties(t, v, 0.5)[0] == pytest.approx(50, abs=0.01)


def test_duty_rejects_a_glitch():
    t, v = square(0.5)
    glitch = (t > 3 * PERIOD + 60 * PS) & (t < 3 * PERIOD + 70 * PS)
    v = np.where(glitch, 0.0, v)
    with pytest.raises(ValueError, match="median"):
        duty_cycle(t, v, 0.5, 8)


@pytest.mark.parametrize("bad", ["flat", "short", "nan", "mismatched"])
def test_duty_rejects_garbled_input(bad):
    t, v = square(0.5)
    if bad == "flat":
        v = np.zeros_like(v)
    elif bad == "short":
        t, v = t[:150], v[:150]
    elif bad == "nan":
        v = v.copy()
        v[500] = np.nan
    else:
        v = v[:-3]
    with pytest.raises(ValueError):
        duty_cycle(t, v, 0.5, 4)


def test_duty_wants_enough_cycles():
    t, v = square(0.5, cycles_count=3)
    with pytest.raises(ValueError, match="whole cycles"):
        duty_cycle(t, v, 0.5, 5)


# cycle means

@pytest.mark.parametrize("skip, settle", [(0, 100 * PS), (1, 100 * PS), (2, 100 * PS), (1, 500 * PS)])
def test_steady_start_leaves_out_the_first_rises_after_settle(skip, settle):
    t, v = square(0.5)
    rises = 37 * PS + PERIOD * np.arange(12)
    after = rises[rises >= settle]
    assert steady_start(t, v, 0.5, settle, skip) == pytest.approx(after[skip], abs=0.1 * PS)


def test_steady_start_reads_a_short_run_from_settle():
    t, v = square(0.5, cycles_count=4)
    assert steady_start(t, v, 0.5, 300 * PS, 1) == 300 * PS
    assert steady_start(t, v, 0.5, 300 * PS, 0) == pytest.approx(437 * PS, abs=0.1 * PS)
    assert steady_start(t, v, 0.5, 100 * PS, 1) == pytest.approx(437 * PS, abs=0.1 * PS)


def test_a_flat_run_is_read_from_settle_and_then_fails():
    t, v = square(0.5)
    v = np.zeros_like(v)
    start = steady_start(t, v, 0.5, 100 * PS, 1)
    assert start == 100 * PS
    with pytest.raises(ValueError, match="at least 2"):
        cycles(t, v, 0.5, start)


@pytest.mark.parametrize("bad", ["short", "nan", "negative"])
def test_steady_start_rejects_garbled_input(bad):
    t, v = square(0.5)
    skip = 1
    if bad == "short":
        v = v[:-3]
    elif bad == "nan":
        v = v.copy()
        v[500] = np.nan
    else:
        skip = -1
    with pytest.raises(ValueError):
        steady_start(t, v, 0.5, 100 * PS, skip)


def test_cycle_means_of_known_clock():
    t, v = square(0.3, edge=20 * PS)
    rises, _ = cycles(t, v, 0.5)
    np.testing.assert_allclose(cycle_means(t, 0.7 * v, rises), 0.7 * 0.3, atol=1e-6)


def test_cycle_means_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 2.0])
    np.testing.assert_allclose(cycle_means(t, v, [0.5, 1.5]), [1.75])


def test_cycle_means_reject_edges_outside():
    t, v = square(0.5)
    with pytest.raises(ValueError, match="leave the trace"):
        cycle_means(t, v, [t[0], t[-1] + PERIOD])


def test_ripple_of_square_wave():
    t, v = square(0.5, edge=1 * PS, step=0.25 * PS)
    rises, _ = cycles(t, v, 0.5)
    times, running = ripple(t, v, rises[2], rises[3])
    # a 50 % clock from 0 to 1 integrates to a triangle of a quarter period peak to peak
    assert running.max() - running.min() == pytest.approx(PERIOD / 4, rel=0.02)
    assert np.trapezoid(running, times) == pytest.approx(0, abs=1e-3 * PERIOD ** 2)
    assert times[np.argmax(running)] == pytest.approx(rises[2] + PERIOD / 2, abs=2 * PS)


# switching points

@pytest.mark.parametrize("sign", [1, -1])
def test_switching_point_either_direction(sign):
    x = np.linspace(-0.1, 0.1, 201)
    y = 0.35 + sign * np.tanh((x - 0.023) * 200) * 0.35
    assert switching_point(x, y, 0.35) == pytest.approx(0.023, abs=1e-4)


def test_switching_point_rejects_no_crossing_and_many():
    x = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(ValueError, match="0 times"):
        switching_point(x, np.full_like(x, 0.7), 0.35)
    with pytest.raises(ValueError, match="3 times"):
        switching_point(x, 0.35 + 0.3 * np.sin(40 * x), 0.35)


def test_switching_point_rejects_unsorted_sweep():
    x = np.linspace(0.1, -0.1, 201)
    with pytest.raises(ValueError):
        switching_point(x, x, 0.0)


# flattening with offsets

CELLS = """
.subckt pair inp inn out vdd vss
Nin1 out inp tail vss nmos_slvt l=20n nfin=4 $ comment
Nin2 vdd inn tail vss nmos_slvt l=20n
+ nfin=16
Cw_tail tail vss {0.15f*cap_scale}
.ends pair
.subckt top a b y vdd vss
Xone a b y vdd vss pair
Xtwo b a y vdd vss pair
.ends top
"""


def test_flatten_names_and_nodes():
    lines = flatten(read_subcircuits(CELLS), "xtop in1 in2 out vdd 0 top")
    assert "n.xtop.xone.nin1 out in1 xtop.xone.tail 0 nmos_slvt l=20n nfin=4 delvtrand=0.000000e+00" in lines
    assert "c.xtop.xtwo.cw_tail xtop.xtwo.tail 0 {0.15f*cap_scale}" in lines
    assert len(lines) == 6


def test_offsets_scale_with_fins():
    subcircuits = read_subcircuits(CELLS)
    devices = device_paths(subcircuits, ["xtop in1 in2 out vdd 0 top"])
    assert [fins for _, fins in devices] == [4, 16, 4, 16]
    many = [draw_offsets(devices, seed) for seed in range(2000)]
    four = np.std([table["xtop.xone.nin1"] for table in many])
    sixteen = np.std([table["xtop.xone.nin2"] for table in many])
    assert four == pytest.approx(0.010, rel=0.06)
    assert sixteen == pytest.approx(0.005, rel=0.06)


def test_offsets_are_fixed_by_seed():
    devices = device_paths(read_subcircuits(CELLS), ["xtop in1 in2 out vdd 0 top"])
    assert draw_offsets(devices, 7) == draw_offsets(devices, 7)
    assert draw_offsets(devices, 7) != draw_offsets(devices, 8)


def test_offset_lookup_renames_and_zeroes():
    table = {"xtop.xone.nin1": 0.01, "xtop.xone.nin2": -0.02, "xring.nin1": 0.03}
    lookup = offset_lookup(table, {"xcopy": "xtop"}, zero_under=("xring",))
    assert lookup("xcopy.xone.nin2", 16) == -0.02
    assert lookup("xring.nin1", 4) == 0.0
    with pytest.raises(ValueError, match="no offset"):
        lookup("xother.nin1", 4)


@pytest.mark.parametrize("text, match", [
    (".subckt pair a b\nNin1 a b a a nmos_slvt l=20n\n.ends pair\n", "without nfin"),
    (".subckt pair a b\nLone a b 1n\n.ends pair\n", "does not handle"),
    (".subckt pair a b\nNin1 a b a a nmos_slvt nfin=2\n", "no .ends"),
])
def test_flatten_rejects_garbled_netlists(text, match):
    with pytest.raises(ValueError, match=match):
        flatten(read_subcircuits(text), "xone p q pair")


def test_flatten_rejects_wrong_port_count():
    with pytest.raises(ValueError, match="ports"):
        flatten(read_subcircuits(CELLS), "xtop in1 in2 out vdd top")


# periodic filter output

NS = 1e-9


def square_filter_low(duty, tau):
    """Output of an ideal filter at the rising edge of a 0-to-1 clock, in periodic steady state."""
    high, low = np.exp(-duty * PERIOD / tau), np.exp(-(1 - duty) * PERIOD / tau)
    return low * (1 - high) / (1 - low * high)


@pytest.mark.parametrize("duty, tau", [(0.5, 3 * NS), (0.3, 3 * NS), (0.3, 0.15 * NS), (0.7, 0.6 * NS)])
def test_filter_response_of_square_wave(duty, tau):
    t, v = square(duty, edge=0.5 * PS, step=0.1 * PS)
    rises, falls = cycles(t, v, 0.5)
    times, y = filter_response(t, v, rises[3], rises[4], tau)
    expected = square_filter_low(duty, tau)
    assert y[0] == pytest.approx(expected, abs=1e-3)
    assert y[-1] == pytest.approx(y[0], abs=1e-9)
    # highest at the falling edge, and the mean is the clock's
    assert times[np.argmax(y)] == pytest.approx(falls[3], abs=1 * PS)
    assert np.trapezoid(y, times) / PERIOD == pytest.approx(duty, abs=1e-3)


def test_filter_response_tells_duty_and_time_constant_apart():
    t, v = square(0.3, edge=0.5 * PS, step=0.1 * PS)
    rises, _ = cycles(t, v, 0.5)
    slow = filter_response(t, v, rises[2], rises[3], 3 * NS)[1]
    fast = filter_response(t, v, rises[2], rises[3], 1.5 * NS)[1]
    assert np.ptp(fast) / np.ptp(slow) == pytest.approx(2, rel=0.02)
    flipped = filter_response(t, 1 - v, rises[2], rises[3], 3 * NS)[1]
    assert flipped[0] == pytest.approx(1 - slow[0], abs=1e-9)


def test_filter_response_rejects_a_cycle_outside():
    t, v = square(0.5)
    with pytest.raises(ValueError, match="inside the trace"):
        filter_response(t, v, t[-1] - PERIOD / 2, t[-1] + PERIOD / 2, 3 * NS)


@pytest.mark.parametrize("tau", [1.2 * NS, 3 * NS])
def test_filter_time_recovers_time_constant_with_drift(tau):
    t, v = square(0.45, edge=2 * PS, step=0.5 * PS)
    rises, _ = cycles(t, v, 0.5)
    times, y = filter_response(t, v, rises[3], rises[4], tau)
    # a filter still settling adds a slow drift
    trace = np.interp(t, times, y, period=PERIOD) + 0.004 * (t - t[0]) / PERIOD
    assert filter_time(t, v, trace, rises[3], rises[4], 3 * NS) == pytest.approx(tau, rel=0.01)


def test_filter_time_rejects_an_unrelated_output():
    t, v = square(0.45, edge=2 * PS, step=0.5 * PS)
    rises, _ = cycles(t, v, 0.5)
    noise = np.random.default_rng(3).standard_normal(t.size) * 0.01
    with pytest.raises(ValueError):
        filter_time(t, v, noise, rises[3], rises[4], 3 * NS)


# window of cycles

def test_window_of_known_cycles():
    rises = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    periods = np.full(5, 1.0 * NS)
    periods[-1] = 3.0 * NS
    duties = np.array([90.0, 50.0, 50.0, 40.0, 60.0])
    trim = 0.3 + 0.001 * np.arange(5)
    result = window(rises, periods, duties, {"trim": trim}, 3)
    assert result["duty"] == pytest.approx((50 + 40 + 180) / 5)
    assert result["frequency"] == pytest.approx(1 / (5 / 3 * NS))
    assert result["trim"] == pytest.approx(0.303)
    assert result["trim_rate"] == pytest.approx(1e6)
    falling = window(rises, periods, duties, {"trim": trim[::-1]}, 3)
    assert falling["trim_rate"] == pytest.approx(-1e6)


def test_window_of_one_cycle_without_rates():
    rises = np.array([0.0, 1.0, 3.0]) * NS
    periods = np.array([1.0, 2.0, 2.5]) * NS
    duties = np.array([50.0, 45.0, 48.0])
    result = window(rises, periods, duties, {"trim": np.array([0.30, 0.31, 0.33])}, 1, rates=False)
    assert result["duty"] == pytest.approx(48.0, rel=1e-12)
    assert result["frequency"] == pytest.approx(1 / (2.5 * NS), rel=1e-12)
    assert result["trim"] == pytest.approx(0.33, rel=1e-12)
    assert "trim_rate" not in result
    two = window(rises, periods, duties, {"trim": np.array([0.30, 0.31, 0.33])}, 2, rates=False)
    assert two["duty"] == pytest.approx((45 * 2 + 48 * 2.5) / 4.5, rel=1e-12)
    with pytest.raises(ValueError, match="at least 2 for a rate"):
        window(rises, periods, duties, {}, 1)
    with pytest.raises(ValueError, match="at least 1"):
        window(rises, periods, duties, {}, 0, rates=False)


@pytest.mark.parametrize("count, means, match", [
    (6, {}, "whole cycles"),
    (1, {}, "at least 2"),
    (3, {"trim": [0.1, 0.2]}, "cycle means"),
    (3, {"trim": [0.1, 0.2, np.nan, 0.1, 0.1]}, "NaN"),
])
def test_window_rejects_bad_input(count, means, match):
    rises = np.arange(5) * NS
    with pytest.raises(ValueError, match=match):
        window(rises, np.full(5, NS), np.full(5, 50.0), means, count)


# balance of the corrector

def test_balance_of_straight_lines():
    trims = np.linspace(0.1, 0.6, 101)
    curve = (trims, 0.05 * (trims - 0.35))
    # difference falls 0.9 V per volt of trim and is 10 mV at 0.3 V
    found = balance(0.3, 0.010, -0.9, 0.0, curve)
    expected = 0.3 + (0.010 + 0.05 * 0.05) / 0.95
    assert found == pytest.approx(expected, abs=1e-6)
    # an offset in the need moves the balance the other way from a higher difference
    assert balance(0.3, 0.010, -0.9, 0.002, curve) < found < balance(0.3, 0.012, -0.9, 0.0, curve)


def test_balance_wants_one_crossing():
    trims = np.linspace(0.1, 0.6, 101)
    with pytest.raises(ValueError, match="0 balance points"):
        balance(0.3, 1.0, -0.9, 0.0, (trims, 0.05 * (trims - 0.35)))
    with pytest.raises(ValueError, match="increasing"):
        balance(0.3, 0.01, -0.9, 0.0, (trims[::-1], trims))


# dc sweep of the corrector

SWEEP_X = np.linspace(-0.15, 0.15, 301)
TRUE_TRIM = 0.005 + 0.58 / (1 + np.exp(-SWEEP_X / 0.01))


def test_sweep_fault_passes_a_true_curve():
    assert sweep_fault(SWEEP_X, TRUE_TRIM, -0.05, 0.715) is None
    assert sweep_fault(SWEEP_X, np.full(301, 0.665), -0.05, 0.715, rising=False) is None


@pytest.mark.parametrize("trace, match", [
    (np.full(301, -1.9429574844e38), "outside"),
    (TRUE_TRIM + 0.2, "outside"),
    # a false branch that falls 0.5 V per volt and then jumps onto the true curve
    (np.where(SWEEP_X < 0, 0.39 - 0.5 * SWEEP_X, TRUE_TRIM), "does not rise from -0.15"),
    (np.where(SWEEP_X > 0.1, TRUE_TRIM[200], TRUE_TRIM), "does not rise from 0.1 to 0.101"),
])
def test_sweep_fault_names_a_false_curve(trace, match):
    assert match in sweep_fault(SWEEP_X, trace, -0.05, 0.715)


def test_sweep_fault_reads_the_rails_both_ways():
    low = TRUE_TRIM - 0.01
    assert "outside" in sweep_fault(SWEEP_X, low, 0.0, 0.715)
    assert sweep_fault(SWEEP_X, low, -0.01, 0.715) is None
    assert "outside" in sweep_fault(SWEEP_X, TRUE_TRIM, -0.05, 0.5)


@pytest.mark.parametrize("x, y, match", [
    (SWEEP_X, TRUE_TRIM[:-1], "differ in length"),
    (SWEEP_X[::-1], TRUE_TRIM, "increasing"),
    (SWEEP_X, np.where(SWEEP_X > 0, np.nan, TRUE_TRIM), "NaN"),
])
def test_sweep_fault_rejects_garbled_input(x, y, match):
    with pytest.raises(ValueError, match=match):
        sweep_fault(x, y, -0.05, 0.715)


# clock means along the nominal table

TABLE_TRIMS = np.array([0.19, 0.24, 0.28, 0.32, 0.35, 0.39])
TABLE_VALUES = np.array([0.40, 0.37, 0.345, 0.32, 0.30, 0.27])


@pytest.mark.parametrize("at, expected", [
    (0.28, 0.345),
    (0.30, 0.3325),
    (0.15, 0.40 + 0.6 * 0.04),
    (0.43, 0.27 - 0.75 * 0.04),
])
def test_extended_inside_and_beyond_the_table(at, expected):
    assert extended(TABLE_TRIMS, TABLE_VALUES, at) == pytest.approx(expected, abs=1e-9)


def test_extended_follows_each_end_segment_not_the_other():
    # the two ends fall at unequal slopes, so a swapped end moves the value by 6 mV
    low = extended(TABLE_TRIMS, TABLE_VALUES, 0.09)
    high = extended(TABLE_TRIMS, TABLE_VALUES, 0.49)
    assert low == pytest.approx(0.46, abs=1e-9)
    assert high == pytest.approx(0.195, abs=1e-9)


@pytest.mark.parametrize("x, y, match", [
    (TABLE_TRIMS, TABLE_VALUES[:-1], "differ in length"),
    (TABLE_TRIMS[::-1], TABLE_VALUES, "increasing"),
    (TABLE_TRIMS[:1], TABLE_VALUES[:1], "at least 2"),
])
def test_extended_rejects_garbled_tables(x, y, match):
    with pytest.raises(ValueError, match=match):
        extended(x, y, 0.3)
