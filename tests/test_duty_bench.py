import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import duty as bench  # noqa: E402

TRIMS = np.linspace(0.19, 0.51, 9)
FLAT_NEED = (np.linspace(0.0, 0.7, 71), np.zeros(71))


def clock_pair(trim):
    """Clock means that fall 0.47 V per volt of trim above 0.35 V and half that below it."""
    below = np.minimum(trim - 0.35, 0.0)
    above = np.maximum(trim - 0.35, 0.0)
    clock = 0.35 - 0.47 * above - 0.235 * below
    return clock, 0.70 - clock


def nominal(table=True):
    clock, complement = clock_pair(TRIMS)
    lines = {"clock": (0.35, 0.35, -0.47), "complement": (0.35, 0.35, 0.47), "duty": (0.35, 50.0, -66.0)}
    rows = {"trim": TRIMS, "clock": clock, "complement": complement, "duty": 50 - 66 * (clock - 0.35) / 0.47}
    return bench.Balance(lines, rows if table else None, gain=0.6e9)


def window_at(trim, offset):
    """A seed whose clocks sit `offset` above the nominal's at the same trim, in difference."""
    clock, complement = clock_pair(trim)
    return {"trim": trim, "clock": clock + offset / 2, "complement": complement - offset / 2, "duty": 50.0}


@pytest.mark.parametrize("start, offset", [(0.30, -0.1), (0.40, 0.05), (0.25, -0.12)])
def test_prediction_follows_the_table_below_mid_supply(start, offset):
    # the balance lies where the seed's difference is zero, below 0.35 V for a negative offset
    truth = 0.35 + offset / 0.94 if offset > 0 else 0.35 + offset / 0.47
    trim, means, _ = nominal().held_next(window_at(start, offset), FLAT_NEED)
    assert trim == pytest.approx(truth, abs=1e-3)
    assert means[0] - means[1] == pytest.approx(0.0, abs=1e-3)


def test_straight_lines_miss_where_the_slope_halves():
    trim, _, _ = nominal(table=False).held_next(window_at(0.30, -0.1), FLAT_NEED)
    assert abs(trim - (0.35 - 0.1 / 0.47)) > 0.05


def test_own_slopes_replace_the_table():
    slopes = {"clock": -0.47, "complement": 0.47, "duty": -66.0}
    trim, _, _ = nominal().held_next(window_at(0.30, -0.1), FLAT_NEED, slopes)
    # the difference at 0.30 V is 23.5 mV less the offset, and falls 0.94 V per volt
    assert trim == pytest.approx(0.30 + (0.0235 - 0.1) / 0.94, abs=1e-4)


@pytest.mark.parametrize("name, kind", [
    ("search_band0", "search"), ("nominal_2.5g_kick", "nominal"), ("s3_5p0g_held", "held"),
    ("s3_5p0g_loop1", "loop_first"), ("s3_5p0g_ringoff_loop2", "loop_again"), ("s12_2p5g_loop4", "loop_again"),
])
def test_kind_of_books_each_run(name, kind):
    assert bench.kind_of(name) == kind


# dc sweeps, upward and again downward

SWEEP = np.linspace(-0.15, 0.15, 31)


def trim_curve(x):
    return 0.005 + 0.58 / (1 + np.exp(-x / 0.01))


def out_curve(x):
    return np.where(x > 0.02, 0.665, 0.0)


class FakeRunner:
    """Writes what each named dc deck would give, and fails those listed as failing."""

    def __init__(self, folder, upward, downward):
        self.folder = folder
        self.vdd = 0.665
        self.inputs = {}
        self.decks = {"up": upward, "down": downward}
        self.names = []

    def write(self, name, x, out, trim, label):
        rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(x, out, trim))
        (self.folder / f"{name}.dat").write_text(f"v-sweep v(out_{label}) v(trim_{label})\n{rows}\n")

    def simulate(self, deck, name, kind):
        self.names.append(name)
        label = name.split("_")[1]
        way = "down" if name.endswith("_down") else "up"
        form = self.decks[way].get(label, "true")
        if form == "fails":
            raise bench.SimulationError(f"ngspice exited 1 on {name}.sp")
        x = SWEEP if way == "up" else -SWEEP
        trim = np.full(x.size, -1.9429574844e38) if form == "false" else trim_curve(x)
        self.write(name, SWEEP, out_curve(x), trim, label)

    def simulate_all(self, jobs, kind):
        for name, deck in jobs:
            self.simulate(deck, name, kind)


@pytest.fixture
def no_decks(monkeypatch):
    monkeypatch.setattr(bench, "dc_deck", lambda *args, **kwargs: "")


@pytest.mark.parametrize("form", ["false", "fails"])
def test_dc_sweep_runs_a_false_or_failed_deck_downward(tmp_path, no_decks, form):
    runner = FakeRunner(tmp_path, {"s8": form}, {})
    sweeps = bench.dc_sweeps(runner, {}, [("s1", None), ("s8", None)], {})
    assert "dc_s8_down" in runner.names and "dc_s1_down" not in runner.names
    assert list(runner.downward) == ["s8"]
    # read back with x rising and each value at its own x
    for label in ("s1", "s8"):
        assert np.allclose(sweeps[label]["v-sweep"], SWEEP)
        assert np.allclose(sweeps[label][f"v(trim_{label})"], trim_curve(SWEEP))
        assert bench.duty.switching_point(sweeps[label]["v-sweep"], sweeps[label][f"v(out_{label})"], 0.3325) > 0


@pytest.mark.parametrize("downward", ["false", "fails"])
def test_dc_sweep_false_either_way_stops_the_bench(tmp_path, no_decks, downward):
    runner = FakeRunner(tmp_path, {"s8": "false"}, {"s8": downward})
    with pytest.raises(bench.SimulationError, match="s8"):
        bench.dc_sweeps(runner, {}, [("s1", None), ("s8", None)], {})


# ring frequency in the search

class RingRunner:
    """Gives each search run the periods listed for its stop time, and counts the runs."""

    def __init__(self, periods):
        self.vdd = 0.7
        self.rings = {}
        self.periods = periods
        self.stops = []

    def loop(self, name, netlist, point, stop, **kwargs):
        self.stops.append(stop)
        periods = np.array(self.periods[len(self.stops) - 1])
        return None, {"period": periods}, {"time": np.array([0.0, stop])}


LEVELS = {"vctrl": np.array([0.05, 0.6]), "vbp": np.array([0.1, 0.5]), "vbn": np.array([0.6, 0.2])}


def test_ring_frequency_reads_the_last_periods_and_keeps_the_run():
    runner = RingRunner([[230e-12, 210e-12, 200e-12, 300e-12]])
    point, frequency, _, name = bench.ring_frequency(runner, "", LEVELS, 6, 0.336, "search_5.0g_0")
    assert frequency == pytest.approx(1 / 250e-12, rel=1e-12)
    assert point["vbp"] == pytest.approx(0.1 + 0.4 * (0.336 - 0.05) / 0.55, rel=1e-12)
    again = bench.ring_frequency(runner, "", LEVELS, 6, 0.336, "search_band6")
    assert again[3] == name == "search_5.0g_0" and len(runner.stops) == 1


def test_a_slow_ring_is_run_again_for_longer():
    runner = RingRunner([[900e-12], [900e-12, 800e-12, 810e-12, 790e-12]])
    _, frequency, _, _ = bench.ring_frequency(runner, "", LEVELS, 0, 0.32, "search_band0")
    assert runner.stops == [bench.SEARCH_STOP, bench.SEARCH_LONGER * bench.SEARCH_STOP]
    assert frequency == pytest.approx(1 / 800e-12, rel=1e-12)


def test_a_ring_that_hardly_runs_stops_the_bench():
    runner = RingRunner([[], [900e-12]])
    with pytest.raises(bench.SimulationError, match="hardly runs"):
        bench.ring_frequency(runner, "", LEVELS, 0, 0.32, "search_band0")


class TunedRunner(RingRunner):
    """A ring whose frequency rises with the band and falls as vctrl rises."""

    def __init__(self):
        super().__init__([])
        self.points = []

    def loop(self, name, netlist, point, stop, **kwargs):
        self.points.append((point["band"], point["vctrl"]))
        frequency = (1 + 0.1 * point["band"]) * (5e9 - 20e9 * (point["vctrl"] - 0.3))
        return None, {"period": np.full(4, 1 / frequency)}, {"time": np.array([0.0, stop])}


def test_search_starts_from_the_given_vctrl_and_steps_it_both_ways():
    runner = TunedRunner()
    slowest = bench.ring_frequency(runner, "", LEVELS, 0, 0.3, "search_band0")[1]
    fastest = bench.ring_frequency(runner, "", LEVELS, 7, 0.3, "search_band7")[1]
    point, frequency, _, first = bench.search(runner, "", LEVELS, 0.3, 4.0e9, fastest, slowest)
    assert first == "search_band0" and point["band"] == 0
    assert frequency == pytest.approx(4.0e9, rel=0.01) and point["vctrl"] > 0.3
    point, frequency, _, first = bench.search(runner, "", LEVELS, 0.3, 8.8e9, fastest, slowest)
    assert point["band"] == 7 and first == "search_band7"
    assert frequency == pytest.approx(8.8e9, rel=0.01) and point["vctrl"] < 0.3
    point, frequency, _, first = bench.search(runner, "", LEVELS, 0.3, 7.8e9, fastest, slowest)
    assert point["band"] == 6 and first == "search_7.8g_0"
    assert runner.points[:3] == [(0, 0.3), (7, 0.3), (0, 0.32)]


def kicked_ring(tmp_path, periods, settle=0.3e-9, step=1e-12):
    """A search run's wrdata file: clk_out rising at the end of each period listed, from settle on."""
    rises = settle + 20e-12 + np.concatenate(([0.0], np.cumsum(periods)))
    t = np.arange(0, rises[-1] + 0.3e-9, step)
    clock = np.zeros_like(t)
    for rise, period in zip(rises, list(periods) + [periods[-1]]):
        clock[(t >= rise) & (t < rise + period / 2)] = 0.7
    names = ["v(clk_out)", "v(xdcc.clkb)", "v(trim)", "v(xdcc.avgp)", "v(xdcc.avgn)"]
    values = [clock, 0.7 - clock, np.full_like(t, 0.35), np.full_like(t, 0.36), np.full_like(t, 0.34)]
    path = tmp_path / "search.dat"
    columns = []
    for value in values:
        columns += [t, value]
    np.savetxt(path, np.column_stack(columns))
    return path, names, t[-1]


def test_a_kicked_run_leaves_out_its_start_up_cycle(tmp_path, monkeypatch):
    path, names, stop = kicked_ring(tmp_path, [430e-12, 603e-12, 608e-12])
    monkeypatch.setattr(bench, "read_wrdata", lambda path, stop: fake_wrdata(path, names))
    _, rows = bench.read_cycles(path, 0.7, stop, bench.SEARCH_SETTLE, kicked=True)
    assert rows["period"] == pytest.approx([603e-12, 608e-12], abs=2e-12)
    with pytest.raises(ValueError, match="median"):
        bench.read_cycles(path, 0.7, stop, bench.SEARCH_SETTLE)


def test_a_kicked_run_still_judges_every_cycle_it_reads(tmp_path, monkeypatch):
    path, names, stop = kicked_ring(tmp_path, [430e-12, 603e-12, 300e-12, 608e-12])
    monkeypatch.setattr(bench, "read_wrdata", lambda path, stop: fake_wrdata(path, names))
    with pytest.raises(ValueError, match="median"):
        bench.read_cycles(path, 0.7, stop, bench.SEARCH_SETTLE, kicked=True)


def test_a_short_kicked_run_is_read_whole_and_run_again(tmp_path, monkeypatch):
    path, names, stop = kicked_ring(tmp_path, [600e-12])
    monkeypatch.setattr(bench, "read_wrdata", lambda path, stop: fake_wrdata(path, names))
    _, rows = bench.read_cycles(path, 0.7, stop, bench.SEARCH_SETTLE, kicked=True)
    assert rows["period"].size == 1 < bench.SEARCH_READ


def fake_wrdata(path, names):
    table = np.loadtxt(path)
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


# snapshots and the averages' ripple at a start

def clock_run(cycles, period=200e-12, high=0.45, step=1e-12):
    """clk_out and its complement as square waves with edges every `period`, rising at 0.25 period."""
    t = np.arange(0, (cycles + 0.4) * period, step)
    phase = ((t - 0.25 * period) / period) % 1
    clock = np.where((phase < high) & (t >= 0.25 * period), 0.7, 0.0)
    data = {"time": t, "v(clk_out)": clock, "v(xdcc.clkb)": 0.7 - clock}
    rises = 0.25 * period + np.arange(cycles) * period
    rows = {"rise": rises, "period": np.full(cycles, period)}
    return data, rows


def test_snapshot_halfway_through_either_phase():
    for cycles in (1, 2, 3):
        data, rows = clock_run(cycles)
        k = max(cycles - 2, 0)
        low = bench.snapshot(data, rows, 0.7)
        high = bench.snapshot(data, rows, 0.7, high=True)
        assert low == pytest.approx(rows["rise"][k] + (0.45 + 0.275) * 200e-12, abs=2e-12)
        assert high == pytest.approx(rows["rise"][k] + 0.225 * 200e-12, abs=2e-12)


def test_start_ripple_is_the_same_phase_in_the_last_cycle_or_the_one_before():
    data, rows = clock_run(2)
    moment = bench.snapshot(data, rows, 0.7)
    before = bench.start_ripple(data, rows, 3e-9, moment)
    within = bench.start_ripple(data, rows, 3e-9, moment + rows["period"][0])
    assert before == pytest.approx(within, rel=1e-9)
    # the filter output is lowest near the end of the low phase, highest near the end of the high one
    late_low = bench.start_ripple(data, rows, 3e-9, rows["rise"][1] - 5e-12)
    late_high = bench.start_ripple(data, rows, 3e-9, rows["rise"][1] + 0.44 * 200e-12)
    assert late_low[0] < 0 < late_high[0] and late_low[1] > 0 > late_high[1]
