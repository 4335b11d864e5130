import numpy as np
import pytest

from bunsync.modeswitch import (RATIOS, Case, Edges, chain, classes, counts, edges, judge, landing_state, plan,
                                pulses, schedule, steady_pulse)

PS = 1e-12
VDD = 0.7
PERIOD = 200 * PS
DELAY = 90 * PS
STEP = 2 * PS


def square(marks, stop, rise=10 * PS):
    """fb_clk from (time, level) marks, with linear edges, sampled every STEP."""
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    level = 0.0
    for time, target in marks:
        ramp = np.clip((t - time) / rise, 0, 1)
        v = np.where(t >= time, level + (target - level) * ramp, v)
        level = target
    return t, v * VDD


def divider(pattern, cycles):
    """Marks of a divider whose periods follow `pattern`, each as (count, high cycles)."""
    marks, position = [], 3
    for count, high in pattern:
        start = position * PERIOD + DELAY
        marks += [(start, 1.0), (start + high * PERIOD, 0.0)]
        position += count
    stop = (position + cycles) * PERIOD
    return marks, stop


def clean(count):
    return (count, count // 2)


def case(pattern, change_period, offset=3.4, tail=4, minimum=300 * PS):
    marks, stop = divider(pattern, tail)
    t, v = square(marks, stop)
    found = edges(t, v, VDD)
    in_edges = np.arange(0, stop / PERIOD + 1) * PERIOD
    change = found.rise[change_period] + offset * PERIOD
    return found, in_edges, change, stop


# edges and pulses

def test_edges_and_pulses_of_a_known_signal():
    marks, stop = divider([clean(10)] * 3, 2)
    t, v = square(marks, stop)
    found = edges(t, v, VDD)
    np.testing.assert_allclose(found.rise, 3 * PERIOD + DELAY + np.arange(3) * 10 * PERIOD + 5 * PS, atol=0.2 * PS)
    np.testing.assert_allclose(found.fall - found.rise, 5 * PERIOD, atol=0.2 * PS)
    assert found.partial.size == 0
    widths = pulses(found, 0, stop)
    assert [level for _, _, level in widths] == [1, 0, 1, 0, 1]
    np.testing.assert_allclose([width for _, width, _ in widths], 5 * PERIOD, atol=0.2 * PS)


def test_counts_catch_a_factor_of_two():
    marks, stop = divider([clean(20)] * 3, 2)
    t, v = square(marks, stop)
    found = edges(t, v, VDD)
    in_edges = np.arange(0, stop / PERIOD + 1) * PERIOD
    np.testing.assert_allclose(counts(in_edges, found.rise), 20, atol=0.01)
    assert not np.allclose(counts(in_edges, found.rise), 10, atol=0.25)


def test_unequal_pulses_are_told_apart_in_both_orders():
    for high in (3, 7):
        marks, stop = divider([(10, high)] * 3, 2)
        t, v = square(marks, stop)
        found = edges(t, v, VDD)
        shortest = steady_pulse(found, [(found.rise[0], found.rise[1])], 10, np.arange(0, 60) * PERIOD)
        assert shortest == pytest.approx(3 * PERIOD, abs=0.2 * PS)


def test_a_glitch_that_misses_the_other_rail_is_partial():
    t, v = square([(1e-9, 1.0), (2e-9, 0.5), (2.03e-9, 1.0), (3e-9, 0.0)], 4e-9)
    found = edges(t, v, VDD)
    assert found.rise.size == 1 and found.fall.size == 1
    assert found.partial.size == 1
    assert 2.0e-9 < found.partial[0] < 2.04e-9


# judging a change

def test_a_clean_change_passes():
    pattern = [clean(10), clean(10), clean(10), clean(20), clean(20), clean(20)]
    found, in_edges, change, stop = case(pattern, 2)
    verdict = judge(found, in_edges, change, 10, 20, 300 * PS, 0, stop)
    assert verdict.ok, verdict.errors
    assert verdict.transition == 10 and not verdict.late
    assert verdict.counts == [10, 10, 10, 20, 20]


def test_a_count_between_in_the_landing_period_passes():
    pattern = [clean(10), clean(10), clean(16), clean(20), clean(20), clean(20)]
    found, in_edges, change, stop = case(pattern, 2)
    verdict = judge(found, in_edges, change, 10, 20, 300 * PS, 0, stop)
    assert verdict.ok, verdict.errors
    assert verdict.transition == 16


def test_a_late_change_passes_and_is_flagged():
    pattern = [clean(12), clean(12), clean(12), clean(16), clean(16), clean(16)]
    found, in_edges, change, stop = case(pattern, 1, offset=11.4)
    verdict = judge(found, in_edges, change, 12, 16, 300 * PS, 0, stop)
    assert verdict.ok, verdict.errors
    assert verdict.late


def test_a_runt_is_caught():
    marks, stop = divider([clean(10), clean(10), clean(20), clean(20)], 4)
    runt = marks[2][0] + 60 * PS
    marks = marks[:3] + [(runt, 0.0), (runt + 80 * PS, 1.0)] + marks[3:]
    t, v = square(marks, stop)
    found = edges(t, v, VDD)
    in_edges = np.arange(0, stop / PERIOD + 1) * PERIOD
    verdict = judge(found, in_edges, found.rise[1] + 2.4 * PERIOD, 10, 20, 300 * PS, 0, stop, settled=1)
    assert not verdict.ok
    assert any("pulse" in error for error in verdict.errors)


def test_a_lost_edge_is_caught():
    # a period of 30 holds a swallowed edge
    pattern = [clean(10), clean(10), (30, 5), clean(20), clean(20)]
    found, in_edges, change, stop = case(pattern, 2)
    verdict = judge(found, in_edges, change, 10, 20, 300 * PS, 0, stop)
    assert not verdict.ok
    assert any("outside 10 to 20" in error for error in verdict.errors)


def test_an_extra_edge_is_caught():
    pattern = [clean(16), clean(16), (6, 3), clean(12), clean(12)]
    found, in_edges, change, stop = case(pattern, 1, offset=3.4)
    verdict = judge(found, in_edges, change, 16, 12, 300 * PS, 0, stop, settled=1)
    assert not verdict.ok


def test_the_new_ratio_must_follow():
    pattern = [clean(10), clean(10), clean(10), clean(12), clean(20), clean(20)]
    found, in_edges, change, stop = case(pattern, 2)
    verdict = judge(found, in_edges, change, 10, 20, 300 * PS, 0, stop)
    assert not verdict.ok


def test_a_period_off_the_input_grid_is_caught():
    marks, stop = divider([clean(10)] * 4 + [clean(20)] * 2, 4)
    marks[6] = (marks[6][0] + 0.5 * PERIOD, 1.0)
    t, v = square(marks, stop)
    found = edges(t, v, VDD)
    in_edges = np.arange(0, stop / PERIOD + 1) * PERIOD
    verdict = judge(found, in_edges, found.rise[1] + 3.4 * PERIOD, 10, 20, 300 * PS, 0, stop)
    assert any("input cycles" in error for error in verdict.errors)


def test_landing_state():
    rise = np.array([1e-9, 3e-9])
    in_edges = np.arange(0, 40) * PERIOD
    state, offset = landing_state(in_edges, rise, 3e-9 + 5.5 * PERIOD, lead=0.2)
    assert state == 5
    assert offset == pytest.approx(5.5 * PERIOD)


# bad input

def test_a_missing_or_garbled_waveform_fails():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        edges(t, np.full(t.size, 0.35), VDD)
    with pytest.raises(ValueError):
        edges(t, np.full(t.size, np.nan), VDD)
    with pytest.raises(ValueError):
        edges(t[:-1], np.zeros(t.size), VDD)
    with pytest.raises(ValueError):
        edges([], [], VDD)


def test_too_few_edges_fail():
    found = Edges(np.array([1e-9]), np.array([2e-9]), np.array([]))
    with pytest.raises(ValueError):
        judge(found, np.arange(0, 40) * PERIOD, 1.5e-9, 10, 20, 300 * PS, 0, 8e-9)


def test_two_edges_of_one_kind_in_a_row_fail():
    found = Edges(np.array([1e-9, 2e-9]), np.array([3e-9]), np.array([]))
    with pytest.raises(ValueError):
        pulses(found, 0, 4e-9)


# planning the changes

def test_classes_of_each_count():
    assert classes(10) == (2, 3, 4, 6, 9)
    assert classes(12) == (2, 5, 6, 8, 11)
    assert classes(16) == (4, 9, 10, 12, 15)
    assert classes(20) == (6, 13, 14, 16, 19)
    for ratio in RATIOS:
        late = [cycle for cycle in classes(ratio) if Case(ratio, 10 if ratio != 10 else 20, cycle).late]
        assert late == [ratio - 6, ratio - 4, ratio - 1]
    with pytest.raises(ValueError):
        classes(14)


def test_plan_holds_every_ordered_pair_at_the_lock_instant_and_every_class():
    cases = plan()
    assert sorted((case.old, case.new) for case in cases if case.lock) == sorted(
        (old, new) for old in RATIOS for new in RATIOS if new != old)
    for old in RATIOS:
        found = sorted(case.cycle for case in cases if case.old == old and not case.lock)
        assert found == sorted(classes(old))
        assert len([case for case in cases if case.new == old]) == len([case for case in cases if case.old == old])
    assert sum(case.late for case in cases) == 3 * len(RATIOS)


def test_chain_is_one_run_in_both_orders():
    for cases in (plan(), list(reversed(plan()))):
        trail = chain(cases, 20)
        assert len(trail) == len(cases) and trail[0].old == 20 and trail[-1].new == 20
        assert all(earlier.new == later.old for earlier, later in zip(trail, trail[1:]))
        assert sorted(map(id, trail)) == sorted(map(id, cases))


def test_chain_refuses_cases_that_do_not_close():
    with pytest.raises(ValueError):
        chain([Case(20, 10), Case(10, 12)], 20)
    with pytest.raises(ValueError):
        chain([Case(10, 12), Case(12, 10)], 20)
    with pytest.raises(ValueError):
        chain([Case(20, 10), Case(10, 20), Case(12, 16), Case(16, 12)], 20)
    with pytest.raises(ValueError):
        chain([Case(10, 10)], 10)


def test_schedule_places_each_change_in_the_count_after_the_last():
    period = 200 * PS
    cases = [Case(20, 10), Case(10, 12, 4), Case(12, 20, 2)]
    stop = schedule(cases, 1e-9, period, 20, 30 * PS, 2)
    assert cases[0].time == pytest.approx(1e-9 + 20 * period + 30 * PS, rel=1e-12)
    # the lock change is taken at once, so the next count is at 10
    assert cases[1].time == pytest.approx(1e-9 + 40 * period + 4.5 * period, rel=1e-12)
    # 4 is in the last three divn clocks of 10, so it waits a count
    assert cases[2].time == pytest.approx(1e-9 + 60 * period + 2.5 * period, rel=1e-12)
    assert stop == pytest.approx(1e-9 + 72 * period + 22 * period, rel=1e-12)
