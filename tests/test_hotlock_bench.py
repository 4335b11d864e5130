import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def hotlock():
    spec = importlib.util.spec_from_file_location("hotlock_bench", ROOT / "benches" / "hotlock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_times_follow_the_sequencer_from_a_reference_edge(hotlock, monkeypatch):
    monkeypatch.chdir(ROOT)
    period = 4e-9
    edge, enable, release, stop = hotlock.times(8, 48, period)
    # the first reference edge at or after the settling time, on the reference's own grid
    assert edge >= hotlock.SETTLE_TIME and edge - hotlock.SETTLE_TIME < period
    assert edge / period == pytest.approx(round(edge / period), rel=1e-12)
    assert enable - edge == pytest.approx(50e-12, rel=1e-9)
    assert release - enable == pytest.approx(8 * period, rel=1e-12)
    assert stop - release == pytest.approx(48.5 * period, rel=1e-12)


def test_times_grow_with_the_acquisition_and_the_run(hotlock, monkeypatch):
    monkeypatch.chdir(ROOT)
    _, _, release_short, stop_short = hotlock.times(4, 20, 4e-9)
    _, _, release_long, stop_long = hotlock.times(8, 116, 4e-9)
    assert release_long - release_short == pytest.approx(16e-9, rel=1e-9)
    assert stop_long - release_long == pytest.approx(116.5 * 4e-9, rel=1e-12)
    assert stop_short < stop_long


def test_picoseconds_mark_cycles_without_a_feedback_edge(hotlock):
    assert hotlock.picoseconds([12.4e-12, math.nan, -3.6e-12]) == "12, none, -4"
