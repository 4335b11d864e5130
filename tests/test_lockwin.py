import numpy as np
import pytest

from bunsync import lockwin

PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = 4 * NS


def square(t, intervals, vdd=VDD, edge=10 * PS):
    """A trace high over each (rise, fall) interval, with linear edges centred on the times."""
    v = np.zeros(t.size)
    for rise, fall in intervals:
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge + 0.5, (fall - t) / edge + 0.5), 0, 1) * vdd)
    return v


def detector_traces(widths, kinds):
    t = np.arange(0, (len(widths) + 1) * PERIOD, 1 * PS)
    up, dn = [], []
    for index, (width, kind) in enumerate(zip(widths, kinds)):
        cycle = lockwin.Cycle(kind, width, (index + 0.5) * PERIOD)
        rise_fall_up, rise_fall_dn = lockwin.pulse_times(cycle, 20 * PS, 45 * PS)
        up.append(rise_fall_up)
        dn.append(rise_fall_dn)
    return t, square(t, up), square(t, dn)


# pulse plan

def test_plan_orders_the_cycles():
    cycles = lockwin.plan(1 * NS, PERIOD, 60 * PS, [200 * PS, 225 * PS], 45 * PS, 30 * PS, steady=2)
    assert [cycle.kind for cycle in cycles] == ["overlap", "overlap", "up", "dn", "up", "dn", "overlap", "overlap"]
    assert cycles[0].edge == pytest.approx(5 * NS)
    assert cycles[2].width == pytest.approx(200 * PS)
    assert cycles[-1].width == pytest.approx(30 * PS)


def test_plan_rejects_shrinking_widths():
    with pytest.raises(ValueError):
        lockwin.plan(1 * NS, PERIOD, 60 * PS, [225 * PS, 200 * PS], 45 * PS, 30 * PS)
    with pytest.raises(ValueError):
        lockwin.plan(1 * NS, PERIOD, 60 * PS, [40 * PS, 200 * PS], 45 * PS, 30 * PS)


def test_pulse_shapes_follow_the_detector():
    up, dn = lockwin.pulse_times(lockwin.Cycle("up", 300 * PS, 10 * NS), 20 * PS, 45 * PS)
    assert up == pytest.approx((10.02 * NS, 10.32 * NS))
    assert dn == pytest.approx((10.275 * NS, 10.32 * NS))

    up, dn = lockwin.pulse_times(lockwin.Cycle("dn", 300 * PS, 10 * NS), 20 * PS, 45 * PS)
    assert up == pytest.approx((10.02 * NS, 10.065 * NS))
    assert dn == pytest.approx((9.765 * NS, 10.065 * NS))

    with pytest.raises(ValueError):
        lockwin.pulse_times(lockwin.Cycle("both", 300 * PS, 10 * NS), 20 * PS, 45 * PS)


def test_pwl_rejects_overlapping_pulses():
    assert lockwin.pwl([(1 * NS, 2 * NS)], VDD, 20 * PS, 3 * NS).startswith("0.000000e+00 0 9.900000e-10 0")
    with pytest.raises(ValueError):
        lockwin.pwl([(1 * NS, 2 * NS), (1.5 * NS, 2.5 * NS)], VDD, 20 * PS, 3 * NS)
    with pytest.raises(ValueError):
        lockwin.pwl([(1 * NS, 2 * NS)], VDD, 20 * PS, 1.5 * NS)


# widths at the pins

def test_widths_at_pins_take_the_wider_output():
    widths = [300 * PS, 450 * PS, 45 * PS]
    t, up, dn = detector_traces(widths, ["up", "dn", "overlap"])
    centres = (np.arange(3) + 0.5) * PERIOD
    found = lockwin.widths_at_pins(t, up, dn, centres, 1.5 * NS, VDD)
    np.testing.assert_allclose(found, widths, atol=1 * PS)

    # the same pulses on the other output give the same widths
    found = lockwin.widths_at_pins(t, dn, up, centres, 1.5 * NS, VDD)
    np.testing.assert_allclose(found, widths, atol=1 * PS)


def test_widths_at_pins_fail_without_a_pulse():
    t, up, dn = detector_traces([300 * PS, 300 * PS], ["up", "up"])
    with pytest.raises(ValueError):
        lockwin.widths_at_pins(t, np.zeros(t.size), dn, [0.5 * PERIOD], 1.5 * NS, VDD)
    with pytest.raises(ValueError):
        lockwin.widths_at_pins(t, up, dn, [0.1 * PERIOD], 1.5 * NS, VDD)


# readings

def test_readings_high_low_and_off_rail():
    t = np.arange(0, 12 * NS, 10 * PS)
    inwin = np.where(t < 4 * NS, VDD, 0.0)
    inwin[(t > 8 * NS) & (t < 9 * NS)] = VDD / 2
    spans = [(1 * NS, 3.5 * NS), (5 * NS, 7.5 * NS), (7.5 * NS, 11 * NS)]
    assert lockwin.readings(t, inwin, spans, VDD) == [True, False, None]


def test_readings_need_the_span_in_the_data():
    t = np.arange(0, 4 * NS, 10 * PS)
    with pytest.raises(ValueError):
        lockwin.readings(t, np.full(t.size, VDD), [(3 * NS, 5 * NS)], VDD)
    with pytest.raises(ValueError):
        lockwin.readings(t, np.full(t.size - 1, VDD), [(1 * NS, 2 * NS)], VDD)


# window

def test_window_between_last_high_and_first_low():
    widths = np.arange(200, 751, 25) * PS
    inside = [bool(width < 412 * PS) for width in widths]
    edge, misses = lockwin.window(widths, inside)
    assert edge == pytest.approx(412.5 * PS)
    assert misses == []

    edge, _ = lockwin.window(widths, [bool(width < 612 * PS) for width in widths])
    assert edge == pytest.approx(612.5 * PS)


def test_window_counts_disagreeing_readings():
    widths = np.arange(200, 751, 25) * PS
    inside = [bool(width < 412 * PS) for width in widths]
    inside[-1] = True
    inside[1] = None
    edge, misses = lockwin.window(widths, inside)
    assert edge == pytest.approx(412.5 * PS)
    assert misses == [1, widths.size - 1]


def test_window_outside_the_sweep_fails():
    widths = np.arange(200, 751, 25) * PS
    with pytest.raises(ValueError):
        lockwin.window(widths, [True] * widths.size)
    with pytest.raises(ValueError):
        lockwin.window(widths, [False] * widths.size)
    with pytest.raises(ValueError):
        lockwin.window(widths[:-1], [True] * widths.size)
    with pytest.raises(ValueError):
        lockwin.window(widths[::-1], [True] * widths.size)
