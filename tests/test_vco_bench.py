import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bunsync.waveform import SimulationError

NS = 1e-9
PS = 1e-12
VDD = 0.7


@pytest.fixture(scope="module")
def vco():
    path = Path(__file__).resolve().parent.parent / "benches" / "vco.py"
    spec = importlib.util.spec_from_file_location("vco_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(path, t, phase, **columns):
    names = ["time", "v(outp)", "v(outn)"] + list(columns)
    rows = [t, 0.4 + 0.1 * np.sin(2 * np.pi * phase), 0.4 - 0.1 * np.sin(2 * np.pi * phase)]
    rows += [np.broadcast_to(value, t.shape) for value in columns.values()]
    body = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(rows))
    path.write_text(" ".join(names) + "\n" + body + "\n")
    return path


# ramp timing

def test_ramp_times(vco):
    fast, end = vco.ramp_times(0.2, 0.2 + 6 * NS * vco.FAST_RATE, 0.2 + 6 * NS * vco.FAST_RATE + 4 * NS * vco.SLOW_RATE)
    assert fast == pytest.approx(vco.SETTLE + 6 * NS, abs=0.5 * PS)
    assert end == pytest.approx(vco.SETTLE + 10 * NS, abs=0.5 * PS)


def test_ramp_deck_ends_after_the_hold(vco, tmp_path):
    inputs = {"vdd": VDD, "folder": tmp_path, "header": "h", "netlist": "n"}
    fast, ramp = vco.ramp_times(0.175, 0.39, 0.48)
    deck = vco.ramp_deck(inputs, 3, 0.175, 0.48, 0.39)
    assert f"{fast * 1e9:.3f}n 0.3900 {ramp * 1e9:.3f}n 0.4800)" in deck
    assert f"tran 2p {(ramp + vco.HOLD) * 1e9:.3f}n 0 2p" in deck
    held = vco.ramp_deck(inputs, 6, 0.3391, 0.3391, name="power")
    assert "vctrl vctrl 0 0.3391\n" in held
    assert f"{vco.POWER_STOP * 1e9:.3f}n" in held


# reach

def test_reach_of_a_steady_ring(vco, tmp_path):
    t = np.arange(0, vco.REACH_STOP + PS / 2, 2 * PS)
    # twice as fast before the settling time, which must not count
    frequency = np.where(t < vco.REACH_SETTLE, 22e9, 11e9)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(t))))
    path = write_run(tmp_path / "reach.txt", t, phase, **{"v(vctrl)": vco.REACH_FLOOR})
    reach, vctrl = vco.reach(path)
    assert reach == pytest.approx(11e9, rel=2e-3)
    assert vctrl == pytest.approx(vco.REACH_FLOOR)


def test_reach_takes_the_fastest_three_periods(vco, tmp_path):
    t = np.arange(0, vco.REACH_STOP + PS / 2, 2 * PS)
    frequency = np.where(t < 2.5 * NS, 10e9, 12e9)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(t))))
    path = write_run(tmp_path / "reach.txt", t, phase, **{"v(vctrl)": vco.REACH_FLOOR})
    assert vco.reach(path)[0] == pytest.approx(12e9, rel=2e-3)


def test_reach_of_a_run_that_ended_early(vco, tmp_path):
    t = np.arange(0, vco.REACH_STOP / 2, 2 * PS)
    path = write_run(tmp_path / "reach.txt", t, 11e9 * t, **{"v(vctrl)": vco.REACH_FLOOR})
    with pytest.raises(SimulationError):
        vco.reach(path)
    with pytest.raises((SimulationError, OSError)):
        vco.reach(tmp_path / "missing.txt")


# power at 5 ghz

def test_power_of_a_held_run(vco, tmp_path):
    t = np.arange(0, vco.POWER_STOP + PS / 2, 2 * PS)
    path = write_run(tmp_path / "power.txt", t, 5e9 * t, **{"i(vring)": -2e-3, "i(vbiassup)": -0.5e-3})
    ring, bias, frequency = vco.power_at(path, VDD)
    assert ring == pytest.approx(1.4e-3, rel=1e-6)
    assert bias == pytest.approx(0.35e-3, rel=1e-6)
    assert frequency == pytest.approx(5e9, rel=1e-3)


def test_power_needs_periods(vco, tmp_path):
    t = np.arange(0, vco.POWER_STOP + PS / 2, 2 * PS)
    path = write_run(tmp_path / "power.txt", t, 0.5e9 * t, **{"i(vring)": -2e-3, "i(vbiassup)": -0.5e-3})
    with pytest.raises(SimulationError):
        vco.power_at(path, VDD)


# curve interpolation

def test_frequency_between_sparse_periods(vco):
    # f falls with a bend, points 30 mV apart as at the top of the slow bands
    def truth(v):
        return 1e9 * (6 - 40 * (v - 0.2) ** 2)

    points = np.arange(0.2, 0.4501, 0.03)
    curve = {"vctrl": points, "freq": truth(points)}
    middle = points[:-1] + 0.015
    assert np.allclose(vco.frequency(curve, points), truth(points))
    assert np.max(np.abs(vco.frequency(curve, middle) / truth(middle) - 1)) < 2e-3
    assert vco.slope(curve, 0.335) == pytest.approx(80 * (0.335 - 0.2) * 1e9, rel=0.02)


# gain floor

def test_gain_floor_finds_the_flat_stretch(vco, tmp_path):
    # no lag: vbn follows vctrl through the same straight line as at dc
    dc = {"vctrl": np.arange(0.15, 0.6001, 0.005)}
    dc["vbn"] = 0.6 - 0.5 * dc["vctrl"]
    flat, preset = 0.25, 0.34

    def f_of(v):
        return 8e9 - 20e9 * np.clip(v - flat, 0, None) - 1e9 * (v - 0.15)

    t = np.arange(0, 12 * NS + PS / 2, 2 * PS)
    vctrl = np.interp(t, [0, 1 * NS, 12 * NS], [0.17, 0.17, 0.45])
    phase = np.concatenate(([0.0], np.cumsum(f_of(vctrl)[:-1] * np.diff(t))))
    path = write_run(tmp_path / "ramp.txt", t, phase, **{"v(vctrl)": vctrl, "v(vbn)": 0.6 - 0.5 * vctrl})
    floor = vco.gain_floor(path, 12 * NS, dc, 0.2, preset)
    # the gain below `flat` is a twentieth of the gain at preset, under the quarter asked for
    assert floor == pytest.approx(flat, abs=0.011)

    # a ramp that stops short of the preset point cannot give its gain there
    keep = t <= 7 * NS
    short = write_run(tmp_path / "short.txt", t[keep], phase[keep],
                      **{"v(vctrl)": vctrl[keep], "v(vbn)": 0.6 - 0.5 * vctrl[keep]})
    with pytest.raises(SimulationError):
        vco.gain_floor(short, 7 * NS, dc, 0.2, preset)
