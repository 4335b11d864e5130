import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bunsync.waveform import SimulationError

NS = 1e-9
VDD = 0.7


@pytest.fixture(scope="module")
def excursion():
    path = Path(__file__).resolve().parent.parent / "benches" / "excursion.py"
    spec = importlib.util.spec_from_file_location("excursion_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring(amplitude_early, amplitude_late, frequency=5e9, stop=3 * NS):
    """A differential ring output whose amplitude steps at 2 ns, sampled every 1 ps."""
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    amplitude = np.where(time < 2 * NS, amplitude_early, amplitude_late)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


# swing in the last two windows

def test_swings_read_peak_to_peak_in_each_window(excursion):
    time, diff = ring(0.2, 0.15)
    earlier, last = excursion.swings(time, diff, 3 * NS)
    assert earlier == pytest.approx(0.4, rel=1e-3)
    assert last == pytest.approx(0.3, rel=1e-3)


def test_swings_keep_the_windows_in_order(excursion):
    # a growing swing reads low first, so a swapped pair would read as falling
    time, diff = ring(0.1, 0.25)
    earlier, last = excursion.swings(time, diff, 3 * NS)
    assert earlier < last
    assert last == pytest.approx(0.5, rel=1e-3)


def test_swings_fail_without_points_in_a_window(excursion):
    time, diff = ring(0.2, 0.2, stop=1.5 * NS)
    with pytest.raises(SimulationError, match="no time points"):
        excursion.swings(time, diff, 3 * NS)


# settled or not

def test_settled_allows_a_small_move_in_either_direction(excursion):
    assert excursion.settled(0.300, 0.300 * (1 + 0.9 * excursion.SETTLED))
    assert excursion.settled(0.300, 0.300 * (1 - 0.9 * excursion.SETTLED))
    assert not excursion.settled(0.300, 0.300 * (1 - 1.1 * excursion.SETTLED))
    assert not excursion.settled(0.300, 0.300 * (1 + 1.1 * excursion.SETTLED))


def test_settled_takes_a_stopped_ring_as_settled_while_it_still_falls(excursion):
    assert excursion.settled(0.02, 0.5 * excursion.STOPPED)
    assert not excursion.settled(0.05, 2 * excursion.STOPPED)


# the divider path's converter against the ring

def converter(time, diff, skip=()):
    """A clock that rises a quarter period after each rising zero crossing of diff but the ones in skip."""
    rises = np.flatnonzero((diff[:-1] < 0) & (diff[1:] >= 0))
    clock = np.zeros_like(time)
    high = 0.25 / 5e9
    for index, rise in enumerate(rises):
        if index in skip:
            continue
        start = time[rise] + high
        clock[(time >= start) & (time < start + high)] = VDD
    return clock


def test_converter_misses_count_ring_cycles_with_no_clock_edge(excursion):
    time, diff = ring(0.2, 0.2)
    first = int(np.searchsorted(time, 2 * NS))
    rises_before = int(np.count_nonzero((diff[:first - 1] < 0) & (diff[1:first] >= 0)))
    clock = converter(time, diff, skip={rises_before + 1, rises_before + 3})
    misses, cycles = excursion.converter_misses(time, diff, clock, VDD, 2 * NS)
    assert cycles == 4
    assert misses == 2


def test_converter_misses_need_two_ring_cycles(excursion):
    time = np.arange(0.0, 3 * NS, 1e-12)
    diff = np.full_like(time, 0.1)
    assert excursion.converter_misses(time, diff, np.zeros_like(time), VDD, 2 * NS) == (None, 0)


def test_deck_holds_the_sink_on_and_the_source_off(excursion, tmp_path):
    inputs = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    text = excursion.deck(inputs, 5, 0.3, {"vbp": 0.25, "vbn": 0.28, "xbias.rep": 0.3}, 3 * NS, "band5")
    assert "xcp2 up upb dn dnb vbp vbn vbp vddb 0 cp" in text
    lines = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("vup") or
             line.startswith("vdn")}
    assert lines == {"vup": "0", "vupb": "{vdd}", "vdn": "{vdd}", "vdnb": "0"}
    assert "v(vbp)=0.25000" in text and "v(xbias.rep)=0.30000" in text
    assert "vb0 b0 0 0.7" in text and "vb1 b1 0 0" in text and "vb2 b2 0 0.7" in text
