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


# ramp levels and timing

def sweep(slope_below, slope_above, knee=0.2):
    vctrl = np.arange(0.15, 0.6001, 0.005)
    vbn = np.where(vctrl < knee, 0.35 + slope_below * (knee - vctrl), 0.35 - slope_above * (vctrl - knee))
    return {"vctrl": vctrl, "vbn": vbn}


def test_ramp_start_keeps_vbn_near_its_level_at_the_low_end(vco):
    # vbn 0.345 V at the low end, 0.385 V at 0.193 V on the steep side
    assert vco.ramp_start(sweep(5.0, 0.5), 0.21) == pytest.approx(0.193, abs=0.6e-3)
    # a shallow sweep is held to RAMP_MARGIN, a very steep one to MIN_MARGIN
    assert vco.ramp_start(sweep(0.5, 0.5), 0.21) == pytest.approx(0.21 - vco.RAMP_MARGIN, abs=0.6e-3)
    assert vco.ramp_start(sweep(200.0, 0.5, knee=0.21), 0.21) == pytest.approx(0.21 - vco.MIN_MARGIN, rel=1e-9)


def test_lower_ramp_steps_to_the_top_and_waits_for_vbn_to_pass_the_preset_point(vco):
    dc = sweep(5.0, 0.5)
    ramp = vco.lower_ramp(dc, 0.193, 0.33, 0.48, 3e-12)
    fall = (0.35 + 5.0 * 0.007) - (0.35 - 0.5 * 0.13)
    assert ramp.points[:2] == [(0.0, 0.193), (vco.SETTLE, 0.193)]
    assert ramp.points[2][1] == 0.48 and ramp.points[-1][1] == 0.48
    # the run ends half a step off its own step grid, within one step after the time vbn needs at VBN_SLEW
    assert 0 <= ramp.end - (vco.SETTLE + vco.JUMP + fall / vco.VBN_SLEW) < ramp.step
    assert ramp.end / ramp.step % 1 == pytest.approx(0.5, abs=1e-6)
    assert ramp.step == 3e-12 and ramp.edges_from == vco.EDGE_START
    source = ramp.source()
    assert source.startswith("pwl(0.0000n 0.1930 ") and source.endswith(f"{ramp.end * 1e9:.4f}n 0.4800)")


def test_lower_ramp_holds_for_a_slow_band_and_waits_for_its_periods(vco):
    dc = sweep(5.0, 0.5)
    dc["id"] = 3e-3 * (0.5 - dc["vctrl"])
    fall = (0.35 + 5.0 * 0.007) - (0.35 - 0.5 * 0.13)
    ramp = vco.lower_ramp(dc, 0.193, 0.33, 0.48, 5e-12, 0.5 * NS, VDD, 50e6)
    hold = vco.EDGE_START + vco.HOLD_PERIODS * 0.5 * NS
    assert ramp.points[1] == (pytest.approx(hold, abs=0.5 * PS), 0.193)
    # the band runs 1.32 times slower at the preset point, by tail current over swing
    lag = vco.LAG_PERIODS * 0.5 * NS * (0.307 / (VDD - 0.193)) / (0.17 / (VDD - 0.33))
    assert 0 <= ramp.end - (hold + vco.JUMP + fall / 50e6 + lag) < ramp.step

    # a fast band keeps SETTLE, and a slower slew gives a longer run
    fast = vco.lower_ramp(dc, 0.193, 0.33, 0.48, 2e-12, 0.05 * NS, VDD, 50e6)
    assert fast.points[1][0] == vco.SETTLE
    assert vco.lower_ramp(dc, 0.193, 0.33, 0.48, 2e-12, 0.05 * NS, VDD, 25e6).end > fast.end + 2 * NS


def test_run_end_lies_half_a_step_off_the_grid(vco):
    assert vco.run_end(5.197e-9, 2e-12) == pytest.approx(5.197e-9, rel=1e-12)
    assert vco.run_end(5.198e-9, 2e-12) == pytest.approx(5.199e-9, rel=1e-12)
    assert vco.run_end(5.1e-9, 3.3e-12) == pytest.approx(5.1002e-9, rel=1e-12)


def test_vbn_slew_to_the_preset_level(vco, tmp_path):
    # vbn at 0.5 V falls at 100 mV/ns from the step at 0.5 ns and stops at 0.25 V
    t = np.arange(0, 4 * NS + PS / 2, 2 * PS)
    vbn = np.clip(0.5 - 100e6 * np.clip(t - 0.5 * NS, 0, None), 0.25, None)
    path = write_run(tmp_path / "lower.txt", t, 5e9 * t, **{"v(vbn)": vbn})
    ramp = vco.Ramp([(0.0, 0.2), (0.5 * NS, 0.2), (0.55 * NS, 0.45), (4 * NS, 0.45)], 2 * PS, vco.EDGE_START)
    assert vco.vbn_slew(path, ramp, 0.3) == pytest.approx(100e6, rel=0.01)
    # a level that vbn never reaches gives the mean over the run, which is slower
    assert vco.vbn_slew(path, ramp, 0.2) == pytest.approx(0.25 / 3.5e-9, rel=0.01)
    flat = write_run(tmp_path / "flat.txt", t, 5e9 * t, **{"v(vbn)": 0.5})
    with pytest.raises(SimulationError):
        vco.vbn_slew(flat, ramp, 0.3)
    with pytest.raises((SimulationError, OSError)):
        vco.vbn_slew(tmp_path / "missing.txt", ramp, 0.3)


def test_upper_ramp_of_a_band_at_one_frequency(vco):
    ramp = vco.upper_ramp(0.33, 0.45, 2e9, lambda level: np.ones_like(np.asarray(level, dtype=float)))
    rate = min(vco.TOP_RATE, vco.TOP_SPACING * 2e9)
    settle = max(vco.SETTLE, vco.TOP_SETTLE_CYCLES / 2e9)
    assert ramp.edges_from == pytest.approx(settle, abs=0.5 * PS)
    assert ramp.step == pytest.approx(min(vco.MAX_STEP, 1 / (vco.STEPS_PER_CYCLE * 2e9)), rel=1e-9)
    end = settle + 0.12 / rate + vco.TOP_LAG + vco.TOP_CYCLES / 2e9
    assert ramp.end == pytest.approx(end, abs=ramp.step)
    times, levels = np.array(ramp.points).T
    assert np.interp(settle + 0.12 / rate, times, levels) == pytest.approx(0.45, abs=1e-4)
    assert (np.diff(times) > 0).all() and (np.diff(levels) >= 0).all()


def test_upper_ramp_slows_with_the_band(vco):
    # the band runs a quarter as fast at the top, so the ramp is four times slower there, down to TOP_MIN_RATE
    def share(level):
        return np.interp(level, [0.33, 0.45], [1.0, 0.25])

    frequency = 3e9
    ramp = vco.upper_ramp(0.33, 0.45, frequency, share)
    times, levels = np.array(ramp.points).T
    rates = np.diff(levels) / np.diff(times)
    first = min(vco.TOP_RATE, vco.TOP_SPACING * frequency * share(0.335))
    assert rates[1] == pytest.approx(first, rel=5e-3)
    assert rates[-2] == pytest.approx(max(vco.TOP_MIN_RATE, vco.TOP_SPACING * frequency * share(0.445)), rel=0.02)
    assert rates[1] > 2 * rates[-2]
    assert ramp.end == pytest.approx(np.interp(0.45, levels, times) + vco.TOP_LAG + vco.TOP_CYCLES / (0.25 * frequency),
                                     abs=ramp.step)


def test_upper_ramp_waits_longer_for_a_slow_amplifier(vco):
    def flat(level):
        return np.ones_like(np.asarray(level, dtype=float))

    base = vco.upper_ramp(0.33, 0.45, 2e9, flat)
    slow = vco.upper_ramp(0.33, 0.45, 2e9, flat, 2 * vco.TOP_LAG)
    assert slow.end - base.end == pytest.approx(vco.TOP_LAG, abs=base.step)


def test_lower_step_follows_the_bands_already_run(vco):
    assert vco.lower_step(7, {}) == vco.STEP
    assert vco.lower_step(6, {7: 10e9}) == vco.STEP
    # periods of 100 and 125 ps: band 5 is expected at 150 ps, band 4 at 175 ps
    for fastest in ({7: 10e9, 6: 8e9}, {6: 8e9, 7: 10e9}):
        assert vco.lower_step(5, fastest) == pytest.approx(150 * PS / vco.STEPS_PER_CYCLE, rel=1e-9)
        assert vco.lower_step(4, fastest) == pytest.approx(175 * PS / vco.STEPS_PER_CYCLE, rel=1e-9)
    # never finer than STEP nor coarser than MAX_STEP
    assert vco.lower_step(5, {7: 30e9, 6: 29e9}) == vco.STEP
    assert vco.lower_step(0, {2: 1e9, 1: 0.5e9}) == pytest.approx(vco.MAX_STEP, rel=1e-9)


def test_shortest_period_on_the_line_of_the_bands_above(vco):
    assert vco.shortest_period(7, {}) is None
    assert vco.shortest_period(6, {7: 10e9}) is None
    for fastest in ({7: 10e9, 6: 8e9}, {6: 8e9, 7: 10e9}):
        assert vco.shortest_period(5, fastest) == pytest.approx(150 * PS, rel=1e-9)


def test_refinements_fall_to_the_bench_step(vco):
    assert vco.refinements(vco.STEP) == [vco.STEP, vco.LAST_STEP]
    steps = vco.refinements(5e-12)
    assert steps[0] == 5e-12 and steps[-2] == vco.STEP and steps[-1] == vco.LAST_STEP
    assert steps == sorted(steps, reverse=True) and len(set(steps)) == len(steps)


def test_joined_runs_keep_the_upper_run_from_its_first_period(vco):
    lower = (np.array([0.20, 0.25, 0.30, 0.3185, 0.34]), np.array([5.0, 4.5, 4.0, 3.81, 3.6]))
    upper = (np.array([0.32, 0.36, 0.40]), np.array([3.82, 3.4, 3.0]))
    # the lower run's period 1.5 mV under the upper run's first is dropped, since it reads slower
    vctrl, freq = vco.joined(lower, upper)
    np.testing.assert_array_equal(vctrl, [0.20, 0.25, 0.30, 0.32, 0.36, 0.40])
    np.testing.assert_array_equal(freq, [5.0, 4.5, 4.0, 3.82, 3.4, 3.0])
    with pytest.raises(SimulationError):
        vco.joined(lower, (np.array([]), np.array([])))


def test_joined_runs_leave_out_the_upper_runs_first_periods_where_the_lower_run_reaches(vco):
    lower = (np.array([0.20, 0.22, 0.24, 0.26, 0.28, 0.30]), np.array([6.0, 5.8, 5.6, 5.4, 5.2, 5.0]))
    # the upper run's first three periods still settle and read slow
    upper = (np.array([0.221, 0.222, 0.224, 0.227, 0.24, 0.32]), np.array([5.70, 5.72, 5.73, 5.70, 5.59, 4.8]))
    vctrl, freq = vco.joined(lower, upper)
    assert vco.JOIN_SKIP == 3
    np.testing.assert_array_equal(vctrl, [0.20, 0.22, 0.227, 0.24, 0.32])
    np.testing.assert_array_equal(freq, [6.0, 5.8, 5.70, 5.59, 4.8])
    assert (np.diff(freq) < 0).all()


def test_operating_point_means(vco):
    assert vco.operating_point_lines((), None) == ""
    assert vco.operating_point_lines(("noopiter",), None) == ".options noopiter\n"
    lines = vco.operating_point_lines(("noopiter", "nodeset"), (0.24, 0.32))
    assert lines == ".options noopiter\n.nodeset v(vbp)=0.24000 v(vbn)=0.32000\n"
    with pytest.raises(ValueError):
        vco.operating_point_lines(("nodeset",), None)
    with pytest.raises(ValueError):
        vco.operating_point_lines(("rshunt",), None)


def test_run_ring_tries_the_next_means_only_when_the_operating_point_fails(vco, tmp_path, monkeypatch):
    tried = []

    def fake_run(deck, name, folder):
        tried.append(deck)
        if deck != "noopiter":
            (tmp_path / f"{name}.log").write_text(log)
            raise SimulationError("ngspice exited 1")
        return tmp_path / f"{name}.log"

    monkeypatch.setattr(vco.ngspice, "run", fake_run)
    deck_at = lambda means, step: " ".join(means)  # noqa: E731

    log = "Error: The operating point could not be simulated successfully.\n"
    vco.run_ring(deck_at, "upper_b1", tmp_path, [vco.STEP])
    assert tried == ["", "noopiter"]

    # any other failure is raised at once
    tried.clear()
    log = "Error: no such vector v(outp)\n"
    with pytest.raises(SimulationError):
        vco.run_ring(deck_at, "upper_b1", tmp_path, [vco.STEP])
    assert tried == [""]


def test_ring_deck_runs_at_its_step(vco, tmp_path):
    inputs = {"vdd": VDD, "folder": tmp_path, "header": "h", "netlist": "n"}
    deck = vco.ring_deck(inputs, 3, "pwl(0.000n 0.2000 1.000n 0.3000)", 1e-9, 3.5e-12, "upper_b3")
    assert "tran 3.5p 1.0000n 0 3.5p\n" in deck
    assert "noopiter" not in deck and ".nodeset" not in deck
    held = vco.ring_deck(inputs, 3, "0.2", 1e-9, 2e-12, "power", ("noopiter", "nodeset"), (0.2, 0.4))
    assert ".options noopiter\n.nodeset v(vbp)=0.20000 v(vbn)=0.40000\n.ic " in held
    assert "vctrl vctrl 0 pwl(0.000n 0.2000 1.000n 0.3000)\n" in deck
    assert str(tmp_path / "upper_b3.txt") in deck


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
    frequency = np.where(t < 1.5 * NS, 10e9, 12e9)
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
    ramp = vco.Ramp([(0.0, 0.17), (12 * NS, 0.45)], 2 * PS, 0.5 * NS)
    floor = vco.gain_floor(vco.run_periods(path, ramp, dc), 0.2, preset, "band 0")
    # the gain below `flat` is a twentieth of the gain at preset, under the quarter asked for
    assert floor == pytest.approx(flat, abs=0.011)

    # a ramp that stops short of the preset point cannot give its gain there
    keep = t <= 7 * NS
    short = write_run(tmp_path / "short.txt", t[keep], phase[keep],
                      **{"v(vctrl)": vctrl[keep], "v(vbn)": 0.6 - 0.5 * vctrl[keep]})
    ramp = vco.Ramp([(0.0, 0.17), (7 * NS, 0.3)], 2 * PS, 0.5 * NS)
    with pytest.raises(SimulationError):
        vco.gain_floor(vco.run_periods(short, ramp, dc), 0.2, preset, "band 0")

    # a run that ended before its stop time is refused
    with pytest.raises(SimulationError):
        vco.run_periods(short, vco.Ramp([(0.0, 0.17), (12 * NS, 0.45)], 2 * PS, 0.5 * NS), dc)


def test_speed_is_tail_current_over_swing(vco):
    dc = {"vctrl": np.array([0.2, 0.3, 0.4]), "id": np.array([1.2e-3, 0.6e-3, 0.2e-3])}
    assert vco.speed(dc, 0.3, VDD) == pytest.approx(0.6e-3 / 0.4, rel=1e-12)
    share = vco.speed_share(dc, VDD, 0.3)
    assert share(0.3) == pytest.approx(1.0, rel=1e-12)
    assert share(0.4) == pytest.approx((0.2e-3 / 0.3) / (0.6e-3 / 0.4), rel=1e-12)
    assert share(0.2) > 1 > share(0.35)
