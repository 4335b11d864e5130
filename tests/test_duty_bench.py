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
