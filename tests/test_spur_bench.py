import importlib.util
from pathlib import Path

import pytest

from bunsync.waveform import SimulationError

PRESET = 0.32
KVCO = -34e9


@pytest.fixture()
def spur():
    path = Path(__file__).resolve().parent.parent / "benches" / "spur.py"
    spec = importlib.util.spec_from_file_location("spur_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def straight_ring(module, monkeypatch, target_vctrl):
    """Ring runs of a band whose frequency falls in a straight line through 5.0 GHz at target_vctrl."""
    runs = []

    def point(band, vctrl):
        return {"band": band, "vctrl": vctrl, "frequency": module.TARGET + KVCO * (vctrl - target_vctrl),
                "vbp": vctrl + 0.01, "vbn": 0.6 - vctrl}

    def ring_points(inputs, levels, points):
        runs.extend(vctrl for _, vctrl in points)
        return [point(band, vctrl) for band, vctrl in points]

    monkeypatch.setattr(module, "ring_points", ring_points)
    return point(7, PRESET), runs


@pytest.mark.parametrize("target_vctrl, extra", [(PRESET - 0.052, [PRESET - 0.05, PRESET - 0.075]),
                                                 (PRESET + 0.06, [PRESET + 0.05, PRESET + 0.075]),
                                                 (PRESET - 0.01, [])])
def test_gains_step_towards_the_target_until_it_is_bracketed(spur, monkeypatch, target_vctrl, extra):
    first, runs = straight_ring(spur, monkeypatch, target_vctrl)
    locked = spur.gains({}, {}, 7, PRESET, first)
    assert locked["vctrl"] == pytest.approx(target_vctrl, rel=1e-9)
    assert locked["kvctrl"] == pytest.approx(KVCO, rel=1e-6)
    assert locked["kvbp"] == pytest.approx(KVCO, rel=1e-6)
    assert runs == pytest.approx([PRESET - 0.025, PRESET + 0.025] + extra, rel=1e-12)


@pytest.mark.parametrize("target_vctrl", [PRESET - 0.11, PRESET + 0.11])
def test_gains_beyond_the_reach_fail(spur, monkeypatch, target_vctrl):
    first, runs = straight_ring(spur, monkeypatch, target_vctrl)
    with pytest.raises(SimulationError):
        spur.gains({}, {}, 7, PRESET, first)
    assert len(runs) == 2 + spur.FIT_REACH - 1
