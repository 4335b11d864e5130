import dataclasses
import math

import control
import numpy as np
import pytest

from bunsync.model import (BandTable, LargeSignalLoop, LinearLoop, LoopParameters, UnstableLoop,
                           dbc_per_hz, integrate_psd, rms_jitter)

BOLTZMANN = 1.380649e-23


def nominal(**changes):
    values = dict(f_ref=250e6, n=20, icp1=-40e-6, icp2=-40e-6, c1=40e-12, c2=2.5e-12, r=1300,
                  kv=-35e9, kp=-35e9)
    values.update(changes)
    return LoopParameters(**values)


def continuous_closed_loop(p):
    s = control.tf("s")
    open_loop = p.kv * p.icp1 / (p.n * p.c1) / s**2 + p.kp * p.icp2 * p.r / (p.n * s * (1 + s * p.tau))
    return control.feedback(open_loop, 1)


def continuous_bandwidth(system):
    freqs = np.logspace(4, 9, 20000)
    magnitude = np.abs(system(2j * np.pi * freqs))
    peak = int(np.argmax(magnitude))
    return freqs[peak + int(np.argmax(magnitude[peak:] < 1 / math.sqrt(2)))], 20 * np.log10(magnitude.max())


# linear face

def test_bandwidth_matches_continuous_loop_at_low_ratio():
    # about 1 MHz against a 250 MHz reference, where sampling hardly matters
    p = nominal(icp1=-2e-6, icp2=-2e-6)
    loop = LinearLoop(p)
    bandwidth, peaking = continuous_bandwidth(continuous_closed_loop(p))
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=0.01)
    assert loop.peaking_db() == pytest.approx(peaking, abs=0.05)


def test_sampling_shows_at_high_ratio():
    p = nominal(icp1=-60e-6, icp2=-60e-6)
    bandwidth, _ = continuous_bandwidth(continuous_closed_loop(p))
    assert abs(LinearLoop(p).bandwidth() / bandwidth - 1) > 0.02


def test_tracks_at_low_frequency():
    loop = LinearLoop(nominal())
    assert abs(loop.closed_loop([1e3])[0]) == pytest.approx(1, abs=1e-4)


def test_zeta_and_natural_frequency_closed_forms():
    p = nominal(icp1=-2e-6, icp2=-2e-6, c2=0.01e-12)
    loop = LinearLoop(p)
    omega_n = math.sqrt(35e9 * 2e-6 / (20 * 40e-12))
    assert loop.omega_n() == pytest.approx(omega_n, rel=1e-12)
    assert loop.zeta() == pytest.approx(35e9 * 2e-6 * 1300 / (2 * 20 * omega_n), rel=1e-12)

    # second-order closed loop: 2·zeta·omega_n is the sum of the pole rates
    poles = np.linalg.eigvals(loop.a)
    slow = np.log(poles[np.argsort(-np.abs(poles))[:2]]) * p.f_ref
    assert -slow.real.sum() == pytest.approx(2 * loop.zeta() * omega_n, rel=0.02)
    assert abs(np.prod(slow)) == pytest.approx(omega_n**2, rel=0.02)


def test_doubling_pump_current_raises_natural_frequency_by_root_two():
    low = LinearLoop(nominal(icp1=-20e-6, icp2=-20e-6))
    high = LinearLoop(nominal(icp1=-40e-6, icp2=-40e-6))
    assert high.omega_n() / low.omega_n() == pytest.approx(math.sqrt(2))
    assert high.zeta() / low.zeta() == pytest.approx(math.sqrt(2))


def test_swapped_pump_polarity_is_unstable():
    assert LinearLoop(nominal()).stable
    for changes in ({"icp2": 40e-6}, {"icp1": 40e-6}, {"icp1": 40e-6, "icp2": 40e-6}):
        loop = LinearLoop(nominal(**changes))
        assert not loop.stable
        with pytest.raises(UnstableLoop):
            loop.peaking_db()
        with pytest.raises(UnstableLoop):
            loop.bandwidth()


def test_low_loop_resistor_peaks():
    assert LinearLoop(nominal()).peaking_db() < 2
    assert LinearLoop(nominal(r=325)).peaking_db() > 5


# noise

def test_integration_gives_kt_over_c_of_an_rc_filter():
    r, c, temp = 10e3, 1e-12, 300.0
    freqs = np.logspace(0, 15, 3001)
    psd = 4 * BOLTZMANN * temp * r / (1 + (2 * np.pi * freqs * r * c) ** 2)
    assert integrate_psd(freqs, psd, freqs[0], freqs[-1]) == pytest.approx(BOLTZMANN * temp / c, rel=1e-3)


def test_integration_of_a_power_law_on_a_coarse_grid():
    freqs = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    psd = 1e-10 * (1e4 / freqs) ** 2
    exact = 1e-10 * 1e8 * (1 / 1e4 - 1 / 1e8)
    assert integrate_psd(freqs, psd, 1e4, 1e8) == pytest.approx(exact, rel=1e-9)
    assert integrate_psd(freqs, psd, 3e4, 5e7) == pytest.approx(1e-10 * 1e8 * (1 / 3e4 - 1 / 5e7), rel=1e-9)


def test_jitter_of_a_flat_phase_noise():
    freqs = np.logspace(4, 8, 50)
    s_phi = np.full(freqs.size, 2e-14)
    expected = math.sqrt(2e-14 * (1e8 - 1e4)) / (2 * math.pi * 5e9)
    assert rms_jitter(freqs, s_phi, 5e9) == pytest.approx(expected, rel=1e-9)
    assert dbc_per_hz(2e-15) == pytest.approx(-150)


def test_integration_band_outside_grid_fails():
    freqs = np.logspace(5, 8, 10)
    with pytest.raises(ValueError):
        integrate_psd(freqs, np.ones(10), 1e4, 1e8)


def test_noise_shaping_by_kind():
    loop = LinearLoop(nominal())
    freqs = np.logspace(3, 8, 400)
    flat = np.ones(freqs.size)
    out = loop.output_noise(freqs, {"ref": ("reference", flat), "ring": ("vco", flat),
                                    "bias": ("frequency", flat)})
    # reference: N² in band, rejected far out; ring: rejected in band, passed far out
    assert out["ref"][0] == pytest.approx(400, rel=1e-3)
    assert out["ref"][-1] < 40
    assert out["ring"][0] < 1e-6
    assert out["ring"][-1] == pytest.approx(1, rel=0.3)
    assert out["bias"][-1] == pytest.approx(out["ring"][-1] / freqs[-1] ** 2, rel=1e-9)


def test_unshaped_noise_passes_the_loop_unchanged():
    # outside the loop: neither tracked nor rejected, at every offset
    loop = LinearLoop(nominal())
    freqs = np.logspace(3, 8, 50)
    psd = 1e-14 * (1 + freqs / 1e6)
    out = loop.output_noise(freqs, {"out": ("unshaped", psd), "ref": ("reference", psd)})
    np.testing.assert_array_equal(out["out"], psd)
    assert out["ref"][0] == pytest.approx(400 * psd[0], rel=1e-3)
    with pytest.raises(ValueError):
        loop.output_noise(freqs, {"out": ("unshaped", -psd)})


def test_loop_resistor_noise_against_its_closed_form():
    # white current noise into vbp, far above the loop: phase = 2π·kp·R·i/(jω), C2 negligible
    p = nominal(c2=0.001e-12)
    loop = LinearLoop(p)
    freqs = np.array([80e6, 100e6, 120e6])
    out = loop.output_noise(freqs, {"r": ("current_vbp", np.full(3, 1e-24))})["r"]
    rejection = np.abs(1 - loop.closed_loop(freqs)) ** 2
    expected = (p.kp * p.r) ** 2 * 1e-24 / freqs**2 * rejection
    assert out == pytest.approx(expected, rel=1e-6)


def test_garbled_noise_sources_fail():
    loop = LinearLoop(nominal())
    freqs = np.logspace(4, 8, 10)
    for sources in ({"x": ("vco", np.ones(9))}, {"x": ("ring", np.ones(10))}, {"x": np.ones(10)},
                    {"x": ("vco", -np.ones(10))}, {"x": ("vco", np.full(10, np.nan))}):
        with pytest.raises(ValueError):
            loop.output_noise(freqs, sources)
    with pytest.raises(ValueError):
        loop.output_noise(np.logspace(4, 9, 10), {"x": ("vco", np.ones(10))})


# parameters

def test_missing_or_garbled_parameters_fail():
    good = dataclasses.asdict(nominal())
    assert LoopParameters.from_mapping(good) == nominal()
    for name in ("icp1", "r", "kp"):
        values = dict(good)
        del values[name]
        with pytest.raises(ValueError):
            LoopParameters.from_mapping(values)
    for name, value in (("r", "1k"), ("c1", None), ("kv", float("nan")), ("c2", -1e-12), ("n", 12.5),
                        ("icp2", 0.0), ("r", 0.0), ("mismatch", 1.5), ("reset_overlap", 3e-9), ("n", True)):
        with pytest.raises(ValueError):
            LoopParameters(**dict(good, **{name: value}))
    with pytest.raises(ValueError):
        LoopParameters.from_mapping(dict(good, extra=1.0))


def test_step_response_is_the_sum_of_the_closed_loop_impulse_response():
    loop = LinearLoop(nominal())
    response = loop.step_response(400)
    assert response[0] == 0
    assert response[-1] == pytest.approx(1, abs=1e-6)
    # the increments are the impulse response, whose transform is the closed loop
    impulse = np.diff(response, prepend=0.0)
    freqs = np.array([1e6, 5e6, 20e6])
    z = np.exp(2j * np.pi * freqs / 250e6)
    transform = np.array([np.sum(impulse * value ** -np.arange(impulse.size)) for value in z])
    np.testing.assert_allclose(transform, loop.closed_loop(freqs), rtol=1e-6)
    # a pump of the wrong sign never settles
    swapped = LinearLoop(nominal(icp1=40e-6, icp2=40e-6)).step_response(400)
    assert abs(swapped[-1] - 1) > 1
    for cycles in (0, -3, 2.5):
        with pytest.raises(ValueError):
            loop.step_response(cycles)


# large-signal face

def table(kv=-35e9):
    vctrl = np.linspace(0.25, 0.45, 81)
    return BandTable(vctrl, [5e9 + kv * (vctrl - 0.35), 4e9 + kv * (vctrl - 0.35)])


def linear_trajectory(loop, error, cycles):
    state = np.array([0.0, 0.0, error])
    errors = []
    for _ in range(cycles):
        errors.append(state[2])
        state = loop.a @ state
    return np.array(errors)


def test_large_signal_matches_linear_face_for_a_small_step():
    p = nominal()
    result = LargeSignalLoop(p, table(), 0).run(40, 0.35, 100e-12)
    expected = linear_trajectory(LinearLoop(p), 100e-12, 40)
    assert np.max(np.abs(result["error"] - expected)) < 2e-12
    assert result["frequency"][-1] == pytest.approx(5e9, rel=1e-3)


def test_large_signal_leading_step_corrects_the_other_way():
    result = LargeSignalLoop(nominal(), table(), 0).run(30, 0.35, -100e-12)
    assert result["error"][0] == pytest.approx(-100e-12, abs=2e-12)
    assert result["vctrl"][3] > 0.35
    assert abs(result["error"][-1]) < 10e-12


def test_large_signal_pulls_in_from_a_frequency_error():
    # band 1 runs at 4 GHz at 0.35 V and reaches 5 GHz near 0.321 V
    result = LargeSignalLoop(nominal(), table(), 1).run(300, 0.35, 0.0)
    assert result["frequency"][-1] == pytest.approx(5e9, rel=1e-3)
    assert result["vctrl"][-1] == pytest.approx(0.35 - 1e9 / 35e9, abs=2e-3)


def test_large_signal_stops_at_the_vctrl_limit():
    # band 1 can't reach 5 GHz above 0.34 V, so vctrl rests on the limit and only pump 2's
    # share of every cycle holds the frequency, far outside the lock window
    loop = LargeSignalLoop(nominal(), table(), 1, vctrl_limits=(0.34, 0.45))
    result = loop.run(100, 0.35, 0.0)
    assert result["vctrl"].min() == pytest.approx(0.34)
    assert np.abs(result["error"][-10:]).min() > 0.01 / 250e6


def test_large_signal_with_swapped_pump_runs_away():
    result = LargeSignalLoop(nominal(icp1=40e-6, icp2=40e-6), table(), 0).run(30, 0.35, 50e-12)
    assert abs(result["vctrl"][-1] - 0.35) > 0.05


def test_band_table_checks_and_inverse():
    band_table = table()
    assert band_table.vctrl_at(0, 5e9) == pytest.approx(0.35)
    assert band_table.slope(0, 0.35) == pytest.approx(-35e9)
    with pytest.raises(ValueError):
        band_table.vctrl_at(1, 9e9)
    with pytest.raises(ValueError):
        band_table.frequency(2, 0.35)
    with pytest.raises(ValueError):
        BandTable([0.3, 0.2], [[1e9, 2e9]])
    with pytest.raises(ValueError):
        BandTable([0.2, 0.3], [[1e9, -2e9]])
    with pytest.raises(ValueError):
        BandTable([0.2, 0.3], [1e9, 2e9])
