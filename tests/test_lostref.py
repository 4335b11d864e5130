import shutil

import numpy as np
import pytest

from bunsync import lostref

PERIOD = 4e-9

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog missing")


def stopped_edges(offset, lock_cycles=14, after=8):
    rises, falls, fb = lostref.locked_edges(lock_cycles, PERIOD, offset, 8e-9)
    fb = np.concatenate((fb, fb[-1] + PERIOD * np.arange(1, after + 1)))
    return rises, falls, fb


# edges around the stop

@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_pairs_the_nearest_fb_edge_on_either_side(offset):
    rises, _, fb = stopped_edges(offset)
    last, paired = lostref.last_reference(rises, fb, PERIOD)
    assert last == rises[-1]
    assert fb[paired] == pytest.approx(rises[-1] + offset)


def test_no_fb_edge_near_the_last_reference_edge_fails():
    rises, _, fb = stopped_edges(0.0)
    with pytest.raises(ValueError, match="half a period"):
        lostref.last_reference(rises, fb[fb < rises[-1] - PERIOD], PERIOD)


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_trip_edge_counts_from_the_paired_edge(offset):
    rises, _, fb = stopped_edges(offset)
    _, paired = lostref.last_reference(rises, fb, PERIOD)
    assert lostref.trip_edge(rises, fb, fb[paired + 3], PERIOD) == 4
    assert lostref.trip_edge(rises, fb, fb[paired + 1], PERIOD) == 2


def test_trip_off_an_edge_or_before_the_stop_fails():
    rises, _, fb = stopped_edges(0.0)
    with pytest.raises(ValueError, match="fb_clk edges within"):
        lostref.trip_edge(rises, fb, rises[-1] + 1.5 * PERIOD, PERIOD)
    with pytest.raises(ValueError, match="before the last reference edge"):
        lostref.trip_edge(rises, fb, rises[-2], PERIOD)


# reference monitor in Icarus

def test_trip_time_reads_one_line():
    assert lostref.trip_time("lost_at_ps = 68003.0000\n$finish called\n") == pytest.approx(68.003e-9)


@pytest.mark.parametrize("text", ["", "lost_at_ps = \n", "lost_at_ps = soon\n",
                                  "lost_at_ps = 1.0\nlost_at_ps = 2.0\n", "lost at ps = 1.0\n"],
                         ids=["empty", "no-number", "garbled", "twice", "misspelt"])
def test_garbled_trip_fails(text):
    with pytest.raises(ValueError):
        lostref.trip_time(text)


def test_testbench_needs_edges():
    rises, falls, fb = stopped_edges(0.0)
    with pytest.raises(ValueError):
        lostref.replay_testbench(rises, falls, [], 20e-9)
    with pytest.raises(ValueError):
        lostref.replay_testbench(rises[::-1], falls, fb, 20e-9)


@needs_icarus
@pytest.mark.parametrize("offset", [3e-12, -3e-12, 250e-12])
def test_refmon_trips_on_the_fourth_edge(tmp_path, offset):
    rises, falls, fb = stopped_edges(offset)
    trip = lostref.refmon_trip(rises, falls, fb, 20e-9, tmp_path)
    assert lostref.trip_edge(rises, fb, trip, PERIOD) == 4


@needs_icarus
def test_running_reference_never_trips(tmp_path):
    rises, falls, fb = lostref.locked_edges(30, PERIOD, 3e-12, 8e-9)
    with pytest.raises(ValueError, match="one lost_at_ps line, found 0"):
        lostref.refmon_trip(rises, falls, fb, 20e-9, tmp_path)


# holdover

def test_drift_of_a_ramp_with_dense_steps():
    # dense samples near clock edges must not tilt the fit
    time = np.sort(np.concatenate((np.linspace(0, 2e-6, 400), np.linspace(1.0e-6, 1.01e-6, 5000))))
    value = 0.34 - 70e-6 / 1e-6 * time + 1e-6 * np.sin(2 * np.pi * time / 0.1e-6)
    slope, rms = lostref.drift(time, value, 0.1e-6, 2e-6)
    assert slope == pytest.approx(-70.0, rel=0.02)
    assert rms == pytest.approx(1e-6 / np.sqrt(2), rel=0.1)
    slope, _ = lostref.drift(time, 0.34 + 35e-6 / 1e-6 * time, 0.1e-6, 2e-6)
    assert slope == pytest.approx(35.0, rel=1e-6)


def test_drift_window_outside_or_sparse_fails():
    time = np.linspace(0, 2e-6, 100)
    value = 0.34 + 0 * time
    with pytest.raises(ValueError, match="outside"):
        lostref.drift(time, value, 0.1e-6, 2.5e-6)
    with pytest.raises(ValueError, match="samples"):
        lostref.drift(time, value, 0.1e-6, 0.2e-6)
    with pytest.raises(ValueError):
        lostref.drift(time, value[:-1], 0.1e-6, 2e-6)
    with pytest.raises(ValueError):
        lostref.drift(time, np.where(time > 1e-6, np.nan, value), 0.1e-6, 2e-6)


def test_frequency_change_keeps_the_sign_of_kvco():
    assert lostref.frequency_change(4e-3, -33.85e9, 5e9) == pytest.approx(-0.02708)
    assert lostref.frequency_change(-4e-3, -33.85e9, 5e9) == pytest.approx(0.02708)
    with pytest.raises(ValueError):
        lostref.frequency_change(4e-3, -33.85e9, 0.0)


def test_value_outside_the_record_fails():
    with pytest.raises(ValueError):
        lostref.value_at([0.0, 1.0], [0.0, 1.0], 1.5)
    assert lostref.value_at([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)


def test_zero_charge_offset_of_a_straight_line():
    slope = -107e-6
    offsets = [300e-12, -300e-12]
    charges = [slope * (offset + 4.5e-12) for offset in offsets]
    assert lostref.zero_charge_offset(offsets, charges) == pytest.approx(-4.5e-12)


def test_zero_charge_offset_needs_both_sides_and_the_right_sign():
    with pytest.raises(ValueError, match="behind and one ahead"):
        lostref.zero_charge_offset([-300e-12, 300e-12], [3e-14, -3e-14])
    with pytest.raises(ValueError, match="does not fall"):
        lostref.zero_charge_offset([300e-12, -300e-12], [3e-14, -3e-14])
    with pytest.raises(ValueError):
        lostref.zero_charge_offset([300e-12], [3e-14])


# relock when the reference returns

def return_record(bad=12, flag_after=30):
    before = PERIOD * np.arange(1, 11)
    after = PERIOD * np.arange(511, 600)
    times = np.concatenate((before, after))
    errors = np.zeros(times.size)
    errors[10:10 + bad] = 100e-12
    frequencies = np.full(times.size - 1, 5e9)
    flag = times[10 + bad + flag_after]
    return times, errors, frequencies, after[0], flag


def test_return_relock_counts_from_the_first_returning_edge():
    times, errors, frequencies, returned, flag = return_record()
    assert lostref.return_relock(times, errors, frequencies, 20, returned, flag, PERIOD) == (12, 30)
    assert lostref.return_relock(times, errors, frequencies, 20, returned, None, PERIOD) == (12, None)


def test_return_relock_fails_without_lock_or_return():
    times, errors, frequencies, returned, flag = return_record()
    with pytest.raises(Exception, match="no lock"):
        lostref.return_relock(times, np.full(times.size, 100e-12), frequencies, 20, returned, flag, PERIOD)
    with pytest.raises(ValueError, match="no reference edge"):
        lostref.return_relock(times, errors, frequencies, 20, times[-1] + PERIOD, flag, PERIOD)
    with pytest.raises(ValueError, match="before the reference returned"):
        lostref.return_relock(times, errors, frequencies, 20, returned, times[5], PERIOD)
    with pytest.raises(ValueError, match="never stopped"):
        lostref.return_relock(times, errors, frequencies, 20, times[0], flag, PERIOD)
