import numpy as np
import pytest

from bunsync.measure import (
    NotLocked,
    band_overlaps,
    bands_to_run,
    count_margins,
    crossings,
    cycle_periods,
    edge_errors,
    lock_cycle,
    mean_frequency,
    mean_power,
    model_error_pct,
    nearest_band,
    static_phase_error,
    trajectory_error_pct,
    usable_range,
)
from bunsync.model import BandTable, LargeSignalLoop, LoopParameters

PS = 1e-12
NS = 1e-9
REF_PERIOD = 4 * NS
N_DIV = 16
OUT_PERIOD = REF_PERIOD / N_DIV


def uneven_grid(stop, steps, seed=1):
    # random steps, so no crossing lands on a sample
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.8, steps)))) * stop / steps


@pytest.fixture
def sine():
    frequency = 3.1e9
    phase = 0.7
    t = uneven_grid(10 * NS, 6000)
    return t, np.sin(2 * np.pi * frequency * t + phase), frequency, phase


# crossings and frequency

def test_crossings_of_sine(sine):
    t, v, frequency, phase = sine
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    first_rise = (1 - phase / (2 * np.pi)) / frequency
    np.testing.assert_allclose(rise, first_rise + np.arange(rise.size) / frequency, atol=0.05 * PS)
    np.testing.assert_allclose(fall, first_rise - 0.5 / frequency + np.arange(fall.size) / frequency, atol=0.05 * PS)
    assert rise.size == 31


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(crossings(t, v, 0.25), [0.25, 2.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, edge="fall"), [1.75])


def test_crossings_edge_name():
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, edge="up")


def test_mean_frequency(sine):
    t, v, frequency, _ = sine
    assert mean_frequency(t, v, 0.0) == pytest.approx(frequency, rel=1e-6, abs=0)
    assert mean_frequency(t, v, 0.0, start=2 * NS, stop=3 * NS) == pytest.approx(frequency, rel=1e-5, abs=0)


def test_mean_frequency_needs_two_edges(sine):
    t, v, _, _ = sine
    with pytest.raises(ValueError, match="crossing"):
        mean_frequency(t, v, 0.0, start=1 * NS, stop=1.2 * NS)
    with pytest.raises(ValueError, match="outside"):
        mean_frequency(t, v, 0.0, start=1 * NS, stop=11 * NS)


# phase error and cycle periods

def test_edge_errors_sign():
    ref = np.arange(8) * REF_PERIOD + 1 * NS
    times, lag = edge_errors(ref, ref + 7 * PS, REF_PERIOD)
    _, lead = edge_errors(ref, ref - 7 * PS, REF_PERIOD)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(lag, 7 * PS, rtol=1e-6)
    np.testing.assert_allclose(lead, -7 * PS, rtol=1e-6)


def test_edge_errors_nearest_and_missing():
    ref = np.array([0.0, 4.0, 8.0, 12.0]) * NS
    fb = np.array([-1.0, 0.5, 3.0, 14.5]) * NS
    _, errors = edge_errors(ref, fb, REF_PERIOD)
    np.testing.assert_allclose(errors[:2] / NS, [0.5, -1.0])
    assert np.isnan(errors[2]) and np.isnan(errors[3])


def test_cycle_periods():
    ref = np.array([0.0, 4.0, 8.0, 12.0]) * NS
    out = np.concatenate((np.arange(0.1, 4.0, 0.25), np.arange(4.05, 8.0, 0.5), [9.0])) * NS
    periods = cycle_periods(out, ref)
    assert periods.size == 3
    np.testing.assert_allclose(periods[:2] / NS, [0.25, 0.5])
    assert np.isnan(periods[2])


# lock

def test_lock_of_settling_loop():
    cycle = np.arange(60)
    errors = 200 * PS * np.exp(-cycle / 10)
    exact = np.full(60, OUT_PERIOD)
    slow = OUT_PERIOD * (1 + 0.01 * np.exp(-cycle / 10))
    # phase inside 40 ps from cycle 17, frequency inside 0.1 % from cycle 24
    assert lock_cycle(errors, exact, REF_PERIOD, N_DIV) == 17
    assert lock_cycle(np.zeros(60), slow, REF_PERIOD, N_DIV) == 24
    assert lock_cycle(errors, slow, REF_PERIOD, N_DIV) == 24
    assert lock_cycle(-errors, slow, REF_PERIOD, N_DIV) == 24


def test_lock_needs_full_hold():
    errors = np.full(40, 100 * PS)
    errors[-16:] = 0.0
    periods = np.full(40, OUT_PERIOD)
    assert lock_cycle(errors, periods, REF_PERIOD, N_DIV) == 24
    errors[-16] = np.nan
    with pytest.raises(NotLocked):
        lock_cycle(errors, periods, REF_PERIOD, N_DIV)


@pytest.mark.parametrize("shape", ["square", "sine"])
def test_limit_cycle_never_locks(shape):
    cycle = np.arange(200)
    if shape == "square":
        errors = 60 * PS * np.where(cycle % 8 < 4, 1.0, -1.0)
    else:
        errors = 60 * PS * np.sin(2 * np.pi * cycle / 12)
    periods = np.full(200, OUT_PERIOD)
    with pytest.raises(NotLocked, match="60 ps"):
        lock_cycle(errors, periods, REF_PERIOD, N_DIV)


def test_drift_after_good_run_never_locks():
    errors = np.concatenate((np.full(10, 90 * PS), np.zeros(30), np.linspace(5, 100, 10) * PS))
    periods = np.full(50, OUT_PERIOD)
    with pytest.raises(NotLocked, match="longest good run 34"):
        lock_cycle(errors, periods, REF_PERIOD, N_DIV)


def test_static_phase_error():
    errors = np.concatenate((np.full(20, 300 * PS), np.tile([-4.0, -6.0], 8) * PS))
    assert static_phase_error(errors) == pytest.approx(5 * PS, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        static_phase_error(errors[-15:])
    errors[-3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        static_phase_error(errors)


# model against transistors

def decaying_step(step=300 * PS, cycles=11, constant=3.0):
    return step * np.exp(-np.arange(cycles) / constant)


def test_trajectory_error_of_known_difference():
    measured = decaying_step()
    modelled = measured.copy()
    modelled[4] += 15 * PS
    modelled[7] -= 6 * PS
    assert trajectory_error_pct(measured, modelled) == pytest.approx(5.0, rel=1e-6, abs=0)
    assert trajectory_error_pct(modelled, measured, step=300 * PS) == pytest.approx(5.0, rel=1e-6, abs=0)


def test_trajectory_error_catches_factor_of_two_and_sign():
    measured = decaying_step()
    assert trajectory_error_pct(measured, 2 * measured) == pytest.approx(100.0, rel=1e-6, abs=0)
    assert trajectory_error_pct(measured, measured / 2) == pytest.approx(50.0, rel=1e-6, abs=0)
    assert trajectory_error_pct(measured, -measured) == pytest.approx(200.0, rel=1e-6, abs=0)


def test_model_error_starts_from_the_run_state():
    measured = decaying_step()
    calls = []

    def simulate(cycles, vctrl0, error0):
        calls.append((cycles, vctrl0, error0))
        return decaying_step(error0, cycles, 3.3)

    figure = model_error_pct(measured, simulate, 0.3312)
    assert calls == [(11, 0.3312, pytest.approx(300 * PS, rel=1e-6, abs=0))]
    expected = np.max(np.abs(decaying_step(constant=3.3) - measured)) / (300 * PS) * 100
    assert figure == pytest.approx(expected, rel=1e-6, abs=0)
    assert 2 < figure < 5


def band_table():
    vctrl = np.linspace(0.29, 0.41, 13)
    return BandTable(vctrl, [5e9 - 33e9 * (vctrl - 0.35)])


def loop_parameters(kp=-30e9):
    return LoopParameters(f_ref=250e6, n=20, icp1=-32e-6, icp2=-32e-6, c1=40e-12, c2=2.5e-12, r=1400,
                          kv=-33e9, kp=kp)


def test_model_error_ignores_a_hand_over_error_in_vctrl():
    # the transistors stand in as a loop with a 10 % stronger proportional path; a run
    # released 2 mV away from the preset point must leave the figure nearly where it was
    transistors = LargeSignalLoop(loop_parameters(kp=-33e9), band_table(), 0)
    model = LargeSignalLoop(loop_parameters(), band_table(), 0)

    def simulate(cycles, vctrl0, error0):
        return model.run(cycles, vctrl0, error0)["error"]

    figures = []
    for vctrl in (0.35, 0.352):
        run = transistors.run(11, vctrl, 300 * PS)["error"]
        figures.append(model_error_pct(run, simulate, vctrl))
    assert 1 < figures[0] < 15
    assert figures[1] == pytest.approx(figures[0], abs=2.5)

    # a model started from the preset point in place of the run's own vctrl moves by tens of
    # percent, the failure that the comparison must not have
    run = transistors.run(11, 0.352, 300 * PS)["error"]
    assert model_error_pct(run, simulate, 0.35) > figures[0] + 30


def released_off_frequency(cycles=80):
    # released 0.3 % fast with fb_clk 100 ps behind, as a settling run leaves the acquisition:
    # the error crosses zero within two cycles and its excursion beyond passes the step
    params = LoopParameters(f_ref=250e6, n=20, icp1=-107e-6, icp2=-107e-6, c1=200e-12, c2=11.2e-12, r=447,
                            kv=-33e9, kp=-25e9)
    model = LargeSignalLoop(params, band_table(), 0)
    return model.run(cycles, 0.347, 100 * PS)["error"]


@pytest.mark.parametrize("scale, above", [(1.3, True), (0.7, True), (1.05, False), (0.95, False)])
def test_settling_comparison_sees_the_overshoot(scale, above):
    modelled = released_off_frequency()
    run = modelled.copy()
    run[11:] *= scale
    assert abs(run[11:]).max() > abs(run[0])
    assert (trajectory_error_pct(run, modelled) > 20) == above
    assert (trajectory_error_pct(modelled, run, step=run[0]) > 20) == above

    # ten cycles after release see none of it
    assert trajectory_error_pct(run[:11], modelled[:11]) == pytest.approx(0.0, rel=1e-6, abs=0)


@pytest.mark.parametrize(
    "call",
    [
        lambda: trajectory_error_pct([300e-12, np.nan, 100e-12], [300e-12, 200e-12, 100e-12]),
        lambda: trajectory_error_pct([300e-12, 200e-12], [300e-12, 200e-12, 100e-12]),
        lambda: trajectory_error_pct([300e-12], [300e-12]),
        lambda: trajectory_error_pct([0.0, 1e-12, 2e-12], [0.0, 1e-12, 2e-12]),
        lambda: trajectory_error_pct([3e-10, 2e-10], [3e-10, 2e-10], step=np.inf),
        lambda: model_error_pct([3e-10, 2e-10, 1e-10], lambda c, v, e: np.zeros(c - 1), 0.33),
        lambda: model_error_pct([3e-10, 2e-10, 1e-10], lambda c, v, e: np.full(c, np.nan), 0.33),
        lambda: model_error_pct([3e-10, 2e-10, 1e-10], lambda c, v, e: np.zeros(c), np.nan),
    ],
)
def test_model_error_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


# power

def test_mean_power_of_step_on_uneven_grid():
    # dense before the step, sparse after, so a plain sample mean lands near 1 mA
    t = np.concatenate((np.linspace(0, 5, 501), [5.000001], np.linspace(5.5, 10, 10))) * NS
    i = np.where(t <= 5 * NS, -1e-3, -3e-3)
    assert mean_power(t, i, 0.7, 0.0, 10 * NS) == pytest.approx(1.4e-3, rel=1e-5, abs=0)
    assert mean_power(t, i, 0.7, 6 * NS, 10 * NS) == pytest.approx(2.1e-3, rel=1e-6, abs=0)


def test_mean_power_interpolates_window_ends():
    t = uneven_grid(10 * NS, 37)
    i = -2e-3 * t / NS
    assert mean_power(t, i, 0.7, 1.3 * NS, 7.7 * NS) == pytest.approx(0.7 * 2e-3 * 4.5, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="outside"):
        mean_power(t, i, 0.7, -1 * NS, 5 * NS)


# vco bands

def test_band_overlaps_both_orders():
    np.testing.assert_allclose(
        band_overlaps([2.0e9, 2.8e9, 3.9e9], [3.0e9, 4.1e9, 5.3e9]), [100 * 0.2 / 2.8, 100 * 0.2 / 3.9]
    )
    np.testing.assert_allclose(
        band_overlaps([2.0e9, 2.8e9, 3.9e9], [2.9e9, 4.3e9, 5.3e9]), [100 * 0.1 / 2.8, 100 * 0.4 / 3.9]
    )
    assert band_overlaps([2.0e9, 2.8e9], [2.6e9, 3.5e9])[0] < 0


def test_band_overlaps_need_order():
    with pytest.raises(ValueError, match="order"):
        band_overlaps([2.8e9, 2.0e9], [4.0e9, 3.0e9])


def test_usable_range_widest_span():
    vctrl = np.linspace(0.1, 0.6, 11)
    i_ref = 20e-6
    i_up = np.full(11, i_ref)
    i_dn = np.full(11, -i_ref)
    i_up[[0, 4, 10]] = 25e-6
    i_dn[7] = -20.8e-6
    # usable points 1-3 and 5-6 and 8-9, the first span being widest
    assert usable_range(vctrl, i_up, i_dn, i_ref) == pytest.approx((0.15, 0.25), rel=1e-6, abs=0)
    assert usable_range(vctrl, i_up[::-1], i_dn[::-1], i_ref) == pytest.approx((0.45, 0.55), rel=1e-6, abs=0)


def test_usable_range_none():
    with pytest.raises(ValueError, match="no control voltage"):
        usable_range([0.1, 0.2], [30e-6, 30e-6], [20e-6, 20e-6], 20e-6)


def test_count_margins():
    up, down = count_margins([2.5e9, 3.4e9, 4.5e9], [2.0e9, 2.2e9, 3.0e9], [3.8e9, 4.9e9, 5.5e9])
    np.testing.assert_allclose(up[:2], [5.1903114, 2.4836601], rtol=1e-6)
    np.testing.assert_allclose(down[1:], [6.1333333, 5.8823529], rtol=1e-6)
    assert np.isnan(up[2]) and np.isnan(down[0])


# band search

BAND_GHZ = [2.51, 2.75, 3.04, 3.40, 3.84, 4.41, 5.17, 6.21]


def search(table, target, first=(5, 6)):
    run = {}
    bands = first
    while bands:
        run.update((band, table[band]) for band in bands)
        bands = bands_to_run(run, target, len(table))
    return nearest_band(run, target), sorted(run)


@pytest.mark.parametrize("target", [2.0, 2.6, 3.3, 4.0, 4.8, 5.0, 5.9, 7.0])
@pytest.mark.parametrize("scale", [0.8, 1.0, 1.3])
def test_band_search_matches_full_table(target, scale):
    table = [value * scale for value in BAND_GHZ]
    band, run = search(table, target)
    assert band == int(np.argmin([abs(value - target) for value in table]))
    assert run == list(range(run[0], run[-1] + 1))


def test_band_search_runs_few_bands():
    # target between bands 5 and 6: the first pair brackets it
    assert search(BAND_GHZ, 5.0) == (6, [5, 6])
    assert search(BAND_GHZ, 4.5) == (5, [5, 6])
    # below band 5 the search walks down two at a time
    assert search(BAND_GHZ, 3.9) == (4, [3, 4, 5, 6])
    assert search(BAND_GHZ, 5.8) == (7, [5, 6, 7])


def test_nearest_band_both_orders():
    assert nearest_band({3: 4.90, 4: 5.20}, 5.0) == 3
    assert nearest_band({3: 4.80, 4: 5.05}, 5.0) == 4
    assert nearest_band({3: 4.90, 4: 5.10}, 5.0) == 3


@pytest.mark.parametrize(
    "run",
    [{}, {5: 4.4, 7: 6.2}, {5: 5.2, 6: 4.4}, {5: 4.4, 6: 4.4}, {5: np.nan, 6: 5.2}, {7: 6.2, 8: 7.0}],
)
def test_band_search_bad_runs_raise(run):
    with pytest.raises(ValueError):
        bands_to_run(run, 5.0, 8)


# bad inputs

@pytest.mark.parametrize(
    "call",
    [
        lambda: crossings([0, 1, 2], [0, 1], 0.5),
        lambda: crossings([0], [0], 0.5),
        lambda: crossings([0, 1, 2], [0, np.nan, 1], 0.5),
        lambda: crossings([0, 2, 1], [0, 1, 0], 0.5),
        lambda: mean_power([0, 1, 2], [1, 1], 0.7, 0, 1),
        lambda: lock_cycle([0, 0, 0], [1, 1], 4e-9, 16),
        lambda: band_overlaps([1e9], [2e9]),
        lambda: usable_range([0.1, 0.2], [1, 1], [1], 1),
        lambda: count_margins([1e9, 2e9], [1e9, np.nan], [2e9, 3e9]),
    ],
)
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
