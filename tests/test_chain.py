import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bunsync.chain import (
    counts_exactly,
    cycle_counts,
    detector_checks,
    first_miscount,
    frequency_at,
    highest_passing,
    input_cycles,
    levels,
)

PS = 1e-12
NS = 1e-9
VDD = 0.7


def divided(in_edges, ratio, delay, skip=()):
    """Output edges of an ideal divider with a fixed delay; edges listed in skip are swallowed."""
    out, count = [], 0
    for index, edge in enumerate(in_edges):
        if index in skip:
            continue
        if count % ratio == 0:
            out.append(edge + delay)
        count += 1
    return np.array(out)


def chirp_edges(f0, f1, cycles):
    # phase(t) = f0*t + rate*t^2/2, solved for each whole cycle
    duration = cycles / ((f0 + f1) / 2)
    rate = (f1 - f0) / duration
    n = np.arange(cycles + 1)
    return (-f0 + np.sqrt(f0 ** 2 + 2 * rate * n)) / rate


# counting

def test_counts_of_steady_divider():
    in_edges = np.arange(200) * 100 * PS
    out = divided(in_edges, 10, 130 * PS)[:-1]
    np.testing.assert_array_equal(cycle_counts(in_edges, out), 10)
    np.testing.assert_allclose(np.diff(input_cycles(in_edges, out)), 10, atol=1e-9)


def test_counts_catch_a_factor_of_two():
    in_edges = np.arange(200) * 100 * PS
    out = divided(in_edges, 5, 130 * PS)[:-1]
    ok, counts = counts_exactly(in_edges, out, 10, 4)
    assert not ok
    np.testing.assert_array_equal(counts, 5)


def test_swallowed_input_edge_is_a_miscount():
    in_edges = np.arange(200) * 100 * PS
    out = divided(in_edges, 10, 130 * PS, skip={55})[:-1]
    ok, counts = counts_exactly(in_edges, out, 10, 8)
    assert not ok
    assert list(counts).count(11) == 1 and list(counts).count(10) == 7


def test_too_few_output_periods_is_a_miscount():
    in_edges = np.arange(200) * 100 * PS
    out = divided(in_edges, 10, 130 * PS)[:3]
    ok, counts = counts_exactly(in_edges, out, 10, 4)
    assert not ok and counts.size == 0


def test_delay_in_a_chirp_is_no_miscount():
    # a fixed delay spans more input phase as the chirp speeds up; edge counting would drift
    in_edges = chirp_edges(10e9, 20e9, 400)
    out = divided(in_edges, 10, 150 * PS)
    out = out[out < in_edges[-1]]
    assert first_miscount(in_edges, out, 10, in_edges[-1]) is None


def test_first_miscount_finds_the_first():
    in_edges = chirp_edges(10e9, 20e9, 400)
    out = divided(in_edges, 10, 150 * PS, skip={215, 333})
    out = out[out < in_edges[-1]]
    assert first_miscount(in_edges, out, 10, in_edges[-1]) == 21


def test_stalled_output_is_a_miscount():
    in_edges = np.arange(200) * 100 * PS
    out = divided(in_edges, 10, 130 * PS)[:12]
    assert first_miscount(in_edges, out, 10, in_edges[-1]) == 11
    assert first_miscount(in_edges, out, 10, out[-1] + 1000 * PS) is None


def test_counting_rejects_garbled_edges():
    in_edges = np.arange(50) * 100 * PS
    with pytest.raises(ValueError):
        cycle_counts(in_edges[::-1], [1 * NS, 2 * NS])
    with pytest.raises(ValueError):
        cycle_counts(np.where(in_edges > 2 * NS, np.nan, in_edges), [1 * NS, 2 * NS])
    with pytest.raises(ValueError, match="outside"):
        cycle_counts(in_edges, [1 * NS, 9 * NS])
    with pytest.raises(ValueError):
        first_miscount(in_edges, [], 10, 4 * NS)
    with pytest.raises(ValueError, match="ratio"):
        counts_exactly(in_edges, [1 * NS, 2 * NS], 0, 1)


# sweep limits and frequency

def test_highest_passing_stops_at_the_first_failure():
    frequencies = [10e9, 11e9, 12e9, 13e9]
    assert highest_passing(frequencies, [True, True, False, True]) == 11e9
    assert highest_passing(frequencies, [True, False, True, True]) == 10e9
    assert highest_passing(frequencies, [True] * 4) == 13e9
    assert highest_passing(frequencies, [False, True, True, True]) is None


def test_highest_passing_rejects_bad_input():
    with pytest.raises(ValueError):
        highest_passing([10e9, 9e9], [True, True])
    with pytest.raises(ValueError):
        highest_passing([10e9, 11e9], [True])


def test_frequency_at():
    in_edges = np.arange(100) / 12.5e9
    assert frequency_at(in_edges, 3 * NS)[0] == pytest.approx(12.5e9, rel=1e-9)
    rising = chirp_edges(10e9, 20e9, 400)
    early, late = frequency_at(rising, [rising[0], rising[-1]])
    assert early == pytest.approx(10e9, rel=0.01)
    assert late == pytest.approx(20e9, rel=0.01)
    with pytest.raises(ValueError):
        frequency_at(in_edges, 20 * NS)


# detector

def pulses(t, rises, falls):
    high = np.zeros_like(t, dtype=bool)
    for rise, fall in zip(rises, falls):
        high |= (t >= rise) & (t < fall)
    return np.where(high, VDD, 0.0)


@pytest.fixture
def fast_fb():
    # dn set by fb_clk at 1 ns, reset with up by the reference edge at 4 ns, set again at 4.3 ns
    t = np.linspace(0, 6 * NS, 6001)
    up = pulses(t, [4 * NS], [4.06 * NS])
    dn = pulses(t, [1 * NS, 4.3 * NS], [4.06 * NS, 7 * NS])
    return t, up, dn


def test_detector_right_sign(fast_fb):
    t, up, dn = fast_fb
    verdicts, up_share, dn_share = detector_checks(t, up, dn, [4 * NS], [1 * NS], VDD)
    assert verdicts.tolist() == [True]
    assert up_share[0] == pytest.approx(0.03, abs=0.005)
    assert dn_share[0] == pytest.approx(0.88, abs=0.005)


def test_detector_swapped_outputs_fail(fast_fb):
    t, up, dn = fast_fb
    verdicts, _, _ = detector_checks(t, dn, up, [4 * NS], [1 * NS], VDD)
    assert verdicts.tolist() == [False]


def test_detector_that_misses_fb_after_reset_fails(fast_fb):
    t, up, _ = fast_fb
    dn = pulses(t, [1 * NS], [4.06 * NS])
    verdicts, _, _ = detector_checks(t, up, dn, [4 * NS], [1 * NS], VDD)
    assert verdicts.tolist() == [False]


def test_detector_rejects_bad_windows(fast_fb):
    t, up, dn = fast_fb
    with pytest.raises(ValueError, match="outside"):
        detector_checks(t, up, dn, [5.5 * NS], [1 * NS], VDD)
    with pytest.raises(ValueError):
        detector_checks(t, up, dn, [4 * NS], [1 * NS, 1 * NS], VDD)
    with pytest.raises(ValueError):
        detector_checks(t, up[:-1], dn, [4 * NS], [1 * NS], VDD)


# ring levels

def test_levels_of_a_sine():
    t = np.linspace(0, 2 * NS, 20001)
    v = 0.45 + 0.15 * np.sin(2 * np.pi * 10e9 * t)
    high, low = levels(t, v, 0.1 * NS, 1.9 * NS)
    assert high == pytest.approx(0.60, abs=1e-4)
    assert low == pytest.approx(0.30, abs=1e-4)


def test_levels_need_cycles():
    t = np.linspace(0, 2 * NS, 2001)
    with pytest.raises(ValueError):
        levels(t, np.full_like(t, 0.4), 0, 2 * NS)
    with pytest.raises(ValueError):
        levels(t, np.where(t > NS, np.nan, 0.4), 0, 2 * NS)


# the bench's chirp

@pytest.fixture(scope="module")
def bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "chain.py"
    spec = importlib.util.spec_from_file_location("chain_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reference_edges_on_a_chirp(bench):
    # reach 10 GHz: edges from 3 ns (three fb_clk periods) to 1.1 ns before the end, 4 ns apart
    assert bench.reference_window(10e9, 12.1 * NS) == pytest.approx((3 * NS, 11 * NS), rel=1e-12)
    assert bench.reference_edges(10e9, 12.1 * NS) == 3
    assert bench.reference_edges(10e9, 12.0 * NS) == 2
    assert bench.reference_edges(10e9, 4.0 * NS) == 0


def test_chirp_is_cut_to_its_last_reference_edge(bench):
    for reach in (7.7e9, 8.5e9, 11.65e9, 17.5e9):
        top = bench.CHIRP_TOP * reach
        full = bench.LEAD_CYCLES / reach + bench.CHIRP_CYCLES / ((reach + top) / 2) + bench.TOP_CYCLES / top
        chirp = bench.chirp_from(reach)
        assert chirp.stop <= full
        assert bench.reference_edges(reach, chirp.stop) == bench.reference_edges(reach, full)
        # one cycle less would lose an edge, unless the chirp is already whole
        shorter = chirp.stop - 1 / ((reach + top) / 2)
        assert chirp.stop == pytest.approx(full, rel=1e-12) or \
            bench.reference_edges(reach, shorter) < bench.reference_edges(reach, full)
        # the chirp still runs from the reach to twice it
        assert chirp.f0 == reach
        assert chirp.f0 + chirp.rate * (chirp.t1 - chirp.t0) == pytest.approx(top, rel=1e-12)
    # at 11.65 GHz the 130-cycle chirp ended 9.80 ns in, and two edges need only 7.57 ns
    assert bench.chirp_from(11.65e9).stop == pytest.approx(7.57 * NS, abs=0.01 * NS)
