import numpy as np
import pytest

from bunsync.ripple import deviation_bound, fm_spur_dbc, tone

NS = 1e-9
REF = 250e6


def uneven_grid(stop, steps, seed=3):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.8, steps)))) * stop / steps


@pytest.fixture
def grid():
    return uneven_grid(10.3 * 4 * NS, 40000)


# tone

def test_tone_amplitude_and_phase(grid):
    t = grid
    amplitude, phase = 0.12e-3, 0.9
    v = (0.3 + amplitude * np.cos(2 * np.pi * REF * t + phase)
         + 0.05e-3 * np.cos(2 * np.pi * 2 * REF * t) + 1e-3 * np.sin(2 * np.pi * 5e9 * t))
    result = tone(t, v, REF, 8)
    assert abs(result) == pytest.approx(amplitude, rel=2e-3)
    assert np.angle(result) == pytest.approx(phase, abs=2e-3)


def test_tone_is_peak_not_rms(grid):
    v = 1e-3 * np.cos(2 * np.pi * REF * grid)
    assert abs(tone(grid, v, REF, 6)) == pytest.approx(1e-3, rel=1e-3)


def test_tone_sign_shows(grid):
    v = 1e-3 * np.sin(2 * np.pi * REF * grid)
    up, down = tone(grid, v, REF, 6), tone(grid, -v, REF, 6)
    assert np.angle(up) == pytest.approx(-np.pi / 2, abs=2e-3)
    assert np.angle(down) == pytest.approx(np.pi / 2, abs=2e-3)
    assert abs(up + down) < 1e-3 * abs(up)


def test_tone_ignores_drift_and_early_record(grid):
    t = grid
    v = 2e-3 * np.cos(2 * np.pi * REF * t) + 5e4 * t
    v[t < 2 * 4 * NS] += 10e-3 * np.cos(2 * np.pi * REF * t[t < 2 * 4 * NS])
    assert abs(tone(t, v, REF, 8)) == pytest.approx(2e-3, rel=2e-3)


def test_tone_rejects_other_frequencies(grid):
    v = 1e-3 * np.cos(2 * np.pi * 2 * REF * grid) + 1e-3 * np.cos(2 * np.pi * 20 * REF * grid)
    assert abs(tone(grid, v, REF, 8)) < 1e-6


def test_tone_garbled_input(grid):
    v = np.cos(2 * np.pi * REF * grid)
    with pytest.raises(ValueError, match="periods"):
        tone(grid, v, REF, 11)
    with pytest.raises(ValueError, match="whole"):
        tone(grid, v, REF, 2.5)
    with pytest.raises(ValueError, match="positive"):
        tone(grid, v, 0.0, 2)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tone(grid, bad, REF, 2)
    with pytest.raises(ValueError, match="increasing"):
        tone(grid[::-1], v, REF, 2)
    with pytest.raises(ValueError, match="length"):
        tone(grid, v[:-1], REF, 2)


# spur

def test_budget_point():
    # 0.12 mV at 50 GHz/V is 6 MHz of deviation
    deviation = deviation_bound([50e9], [0.12e-3])
    assert deviation == pytest.approx(6e6)
    assert fm_spur_dbc(deviation, REF) == pytest.approx(-38.42, abs=0.01)


def test_factor_of_two_shows():
    assert fm_spur_dbc(12e6, REF) - fm_spur_dbc(6e6, REF) == pytest.approx(6.02, abs=0.01)


def test_bound_adds_both_paths_whatever_their_sign():
    one = deviation_bound([-50e9, 20e9], [0.1e-3, -0.2e-3j])
    other = deviation_bound([20e9, -50e9], [-0.2e-3j, 0.1e-3])
    assert one == pytest.approx(9e6)
    assert other == pytest.approx(one)


def test_spur_garbled_input():
    with pytest.raises(ValueError):
        fm_spur_dbc(0.0, REF)
    with pytest.raises(ValueError):
        fm_spur_dbc(-6e6, REF)
    with pytest.raises(ValueError, match="narrow-band"):
        fm_spur_dbc(200e6, REF)
    with pytest.raises(ValueError):
        deviation_bound([50e9], [0.1e-3, 0.2e-3])
    with pytest.raises(ValueError):
        deviation_bound([np.nan], [0.1e-3])
