import numpy as np
import pytest
from scipy import signal

from bunsync import ring_noise
from bunsync.waveform import SimulationError

FREQS = np.logspace(4, 8, 9)
POINTS = 48
THETA = 2 * np.pi * np.arange(POINTS) / POINTS


def one_source(a_p, a_n):
    return {"m1": (np.full(POINTS, a_p), np.full(POINTS, a_n))}


# white noise against the closed form

def test_sinusoidal_sensitivity_into_one_output():
    gain, current = 2e13, 3e-12
    result = ring_noise.phase_noise(THETA, gain * np.sin(THETA), gain * np.sin(THETA - np.pi),
                                    one_source(current, 0.0), {}, {}, FREQS, 1e3)
    expected = 3 * gain ** 2 * current ** 2 / 2 / (2 * np.pi * FREQS) ** 2
    assert result["thermal"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert (result["flicker"] == 0).all()


def test_correlated_outputs_add_before_squaring():
    gain, current = 2e13, 3e-12
    isf_p, isf_n = gain * np.sin(THETA), gain * np.sin(THETA - np.pi)
    same = ring_noise.phase_noise(THETA, isf_p, isf_n, one_source(current, current), {}, {}, FREQS, 1e3)
    opposite = ring_noise.phase_noise(THETA, isf_p, isf_n, one_source(current, -current), {}, {}, FREQS, 1e3)

    # the outputs' sensitivities are opposite, so equal injections cancel and opposite ones double
    assert same["thermal"] == pytest.approx(np.zeros(FREQS.size), abs=1e-30)
    expected = 4 * 3 * gain ** 2 * current ** 2 / 2 / (2 * np.pi * FREQS) ** 2
    assert opposite["thermal"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_white_formula_against_a_sampled_oscillator():
    # frequency noise h(t) i(t) of a simulated white current: its PSD is mean(h^2) S_i (single-sided)
    rng = np.random.default_rng(7)
    period, samples_per_cycle, cycles = 1e-9, 16, 16384
    step = period / samples_per_cycle
    psd = 4e-24
    t = np.arange(samples_per_cycle * cycles) * step
    gain = 1e13
    h = gain * (np.cos(2 * np.pi * t / period) + 0.3)
    current = rng.normal(0, np.sqrt(psd / 2 / step), t.size)
    freq, density = signal.welch(h * current, fs=1 / step, nperseg=4096)
    low = (freq > 0) & (freq < 0.1 / period)
    measured = np.mean(density[low])

    model = ring_noise.phase_noise(np.linspace(0, 2 * np.pi, 64, endpoint=False),
                                   gain * (np.cos(np.linspace(0, 2 * np.pi, 64, endpoint=False)) + 0.3),
                                   np.zeros(64), {"m": (np.full(64, np.sqrt(psd)), np.zeros(64))},
                                   {}, {}, np.array([1e6]), 1e3, stages=1)
    assert measured == pytest.approx(model["thermal"][0] * (2 * np.pi * 1e6) ** 2, rel=0.05, abs=0)


# flicker

def test_flicker_sees_the_cycle_average():
    gain, current = 2e13, 5e-10
    isf = gain * (np.sin(THETA) + 0.2)
    result = ring_noise.phase_noise(THETA, isf, np.zeros(POINTS), {}, one_source(current, 0.0), {"m1": 1.0},
                                    FREQS, 1e3)
    expected = 3 * (0.2 * gain * current) ** 2 * (1e3 / FREQS) / (2 * np.pi * FREQS) ** 2
    assert result["flicker"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert (np.diff(np.log10(result["flicker"])) == pytest.approx(-3 * np.diff(np.log10(FREQS)), rel=1e-9, abs=0))


def test_flicker_sign_of_the_sensitivity_does_not_matter_but_its_offset_does():
    current = 5e-10
    up = ring_noise.phase_noise(THETA, 1e13 * (np.sin(THETA) + 0.1), np.zeros(POINTS), {},
                                one_source(current, 0.0), {"m1": 1.0}, FREQS, 1e3)
    down = ring_noise.phase_noise(THETA, -1e13 * (np.sin(THETA) + 0.1), np.zeros(POINTS), {},
                                  one_source(current, 0.0), {"m1": 1.0}, FREQS, 1e3)
    double = ring_noise.phase_noise(THETA, 1e13 * (np.sin(THETA) + 0.2), np.zeros(POINTS), {},
                                    one_source(current, 0.0), {"m1": 1.0}, FREQS, 1e3)
    assert up["flicker"] == pytest.approx(down["flicker"], rel=1e-9, abs=0)
    assert double["flicker"] == pytest.approx(4 * up["flicker"], rel=1e-9, abs=0)


# impulse sensitivity from edges

def test_kick_response_recovers_known_shifts():
    period = 2e-10
    kicks = np.array([1.3, 5.1, 8.7, 12.2]) * period
    shifts = np.array([0.4e-12, -0.3e-12, 0.25e-12, -0.1e-12])
    edges = 0.3e-12 + np.arange(16) * period
    for time, shift in zip(kicks, shifts):
        edges[edges > time] += shift
    found, residual, fitted = ring_noise.kick_response(edges, kicks, period * 1.001)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16
    assert fitted == pytest.approx(period, rel=1e-9, abs=0)


def test_kick_response_fails_on_a_missing_edge():
    period = 2e-10
    edges = np.delete(np.arange(16) * period, 7)
    with pytest.raises(ValueError):
        ring_noise.kick_response(edges, np.array([2.5, 10.5]) * period, period)


def test_kick_response_fails_with_no_clean_edges_after_a_kick():
    period = 2e-10
    edges = np.arange(10) * period
    with pytest.raises(ValueError):
        ring_noise.kick_response(edges, np.array([2.5, 8.6]) * period, period)


def test_isf_fit_recovers_a_known_function():
    theta = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    values = 3 + 2 * np.cos(theta) - np.sin(2 * theta)
    coefficients = ring_noise.fit_isf(theta, values, harmonics=3)
    assert ring_noise.isf_value(coefficients, np.array([0.0, 1.0])) == pytest.approx(
        [5.0, 3 + 2 * np.cos(1.0) - np.sin(2.0)])
    with pytest.raises(ValueError):
        ring_noise.fit_isf(theta[:5], values[:5], harmonics=3)


def test_schedule_covers_the_cycle_at_every_node():
    references = {node: index * 1e-10 / 6 for index, node in enumerate(ring_noise.NODES)}
    times, nodes, signs = ring_noise.kick_schedule(references, 1e-10, 5e-10)
    phases = np.array([(time - references[node]) / 1e-10 % 1 for time, node in zip(times, nodes)])
    assert np.sort(phases) == pytest.approx((np.arange(ring_noise.KICKS) + 0.5) / ring_noise.KICKS, rel=1e-9, abs=0)
    assert (np.diff(times) >= ring_noise.KICK_SPACING * 1e-10 - 1e-22).all()
    assert signs.sum() == 0


# signs of the noise into both outputs

def test_signed_amplitudes_from_magnitudes():
    a_p = np.array([1.0, 2.0, 3.0])
    a_n = np.array([-0.5, -1.0, 0.5])
    p, n = ring_noise.signed_amplitudes(np.abs(a_p), np.abs(a_n), np.abs(a_p + a_n))
    assert p == pytest.approx(a_p, rel=1e-9, abs=0)
    assert n == pytest.approx(a_n, rel=1e-9, abs=0)

    # the larger output is taken positive, in either order
    n, p = ring_noise.signed_amplitudes(np.abs(a_n), np.abs(a_p), np.abs(a_p + a_n))
    assert p == pytest.approx(a_p, rel=1e-9, abs=0)
    assert n == pytest.approx(a_n, rel=1e-9, abs=0)


def test_signed_amplitudes_reject_garbled_input():
    with pytest.raises(ValueError):
        ring_noise.signed_amplitudes([1.0, -2.0], [1.0, 1.0], [2.0, 1.0])
    with pytest.raises(ValueError):
        ring_noise.signed_amplitudes([1.0, np.nan], [1.0, 1.0], [2.0, 1.0])
    with pytest.raises(ValueError):
        ring_noise.signed_amplitudes([1.0], [1.0, 1.0], [2.0, 1.0])


def test_phase_noise_rejects_a_bad_grid():
    with pytest.raises(ValueError):
        ring_noise.phase_noise(THETA, np.zeros(POINTS), np.zeros(POINTS), {}, {}, {}, np.array([0.0, 1e6]), 1e3)
    with pytest.raises(ValueError):
        ring_noise.phase_noise(THETA, np.zeros(5), np.zeros(POINTS), {}, {}, {}, FREQS, 1e3)


# noise tables

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in rows) + "\n")


def test_noise_table_reads_device_totals_and_flicker(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xdut.nin1", "onoise_n.xdut.nin1_1overf",
             "onoise_n.xdut.nin1_id", "onoise_n.xdut.nin1_id", "onoise_spectrum"]
    write_table(tmp_path / "t.txt", names, [[1e3, 1, 3e-10, 2e-10, 1e-11, 0, 4e-10],
                                            [1e5, 1, 5e-11, 2e-11, 1e-11, 0, 6e-11]])
    table = ring_noise.read_noise_table(tmp_path / "t.txt")
    assert list(table) == ["n.xdut.nin1"]
    assert table["n.xdut.nin1"][0] == pytest.approx([3e-10, 5e-11], rel=1e-9, abs=0)
    assert table["n.xdut.nin1"][1] == pytest.approx([2e-10, 2e-11], rel=1e-9, abs=0)


def test_noise_table_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        ring_noise.read_noise_table(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("frequency onoise_n.x.m1 onoise_n.x.m1_1overf\n1e3 nan 2\n")
    with pytest.raises(SimulationError):
        ring_noise.read_noise_table(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("frequency onoise_n.x.m1 onoise_n.x.m1_1overf\n1e3 1e-10\n")
    with pytest.raises(SimulationError):
        ring_noise.read_noise_table(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text("frequency onoise_n.x.m1 onoise_n.x.m1_1overf\n1e3 abc 1\n")
    with pytest.raises(SimulationError):
        ring_noise.read_noise_table(tmp_path / "text.txt")
    (tmp_path / "noflicker.txt").write_text("frequency onoise_n.x.m1\n1e3 1e-10\n")
    with pytest.raises(SimulationError):
        ring_noise.read_noise_table(tmp_path / "noflicker.txt")


def test_ring_phase_noise_fails_on_an_aborted_run(tmp_path, monkeypatch):
    def aborted(deck, name, folder):
        raise SimulationError(f"ngspice aborted {name}")

    monkeypatch.setattr(ring_noise.ngspice, "run", aborted)
    inputs = {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "folder": tmp_path, "vdd": 0.7,
              "corner": "tt"}
    with pytest.raises(SimulationError):
        ring_noise.ring_phase_noise(inputs, 7, 0.33, FREQS)


def test_ring_phase_noise_fails_when_the_run_leaves_no_data(tmp_path, monkeypatch):
    monkeypatch.setattr(ring_noise.ngspice, "run", lambda deck, name, folder: None)
    inputs = {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "folder": tmp_path, "vdd": 0.7,
              "corner": "tt"}
    with pytest.raises(SimulationError):
        ring_noise.ring_phase_noise(inputs, 7, 0.33, FREQS)


# frozen stage operating points

def write_op(path, values):
    names = ["vdd", "hp", "hp#branch", "a$poly$hs#branch_1_0", *values]
    numbers = [0.7, 3e-4, 1e-3, 0.0, *values.values()]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.8e}" for v in numbers) + "\n")


def test_operating_point_reads_node_voltages_only(tmp_path):
    write_op(tmp_path / "op.txt", {"outn": 0.29, "n.xdut.ncla1a#di": -5900.6})
    voltages = ring_noise.read_operating_point(tmp_path / "op.txt")
    assert voltages == {"vdd": 0.7, "outn": pytest.approx(0.29, rel=1e-12), "n.xdut.ncla1a#di": -5900.6}


def test_operating_point_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        ring_noise.read_operating_point(tmp_path / "absent.txt")
    (tmp_path / "text.txt").write_text("vdd outn\n0.7 abc\n")
    with pytest.raises(SimulationError):
        ring_noise.read_operating_point(tmp_path / "text.txt")
    (tmp_path / "short.txt").write_text("vdd outn\n0.7\n")
    with pytest.raises(SimulationError):
        ring_noise.read_operating_point(tmp_path / "short.txt")
    (tmp_path / "header.txt").write_text("vdd outn\n")
    with pytest.raises(SimulationError):
        ring_noise.read_operating_point(tmp_path / "header.txt")


def test_stray_nodes_worst_first_in_either_order():
    assert ring_noise.stray_nodes({"a": 0.0, "b": 0.7, "c": 0.35}, 0.7) == []
    assert ring_noise.stray_nodes({"a": -0.09, "b": 0.79}, 0.7) == []
    low, high = {"low": -5900.0}, {"high": 0.95}
    assert ring_noise.stray_nodes({**low, **high, "ok": 0.3}, 0.7) == ["low", "high"]
    assert ring_noise.stray_nodes({**high, **low, "ok": 0.3}, 0.7) == ["low", "high"]
    assert ring_noise.stray_nodes({"a": -0.11}, 0.7) == ["a"]
    assert ring_noise.stray_nodes({"a": 0.81}, 0.7) == ["a"]
    assert ring_noise.stray_nodes({"a": 0.3, "b": float("nan")}, 0.7) == ["b"]
    with pytest.raises(ValueError):
        ring_noise.stray_nodes({}, 0.7)


def frozen_run(tmp_path, monkeypatch, stray_until):
    """Stands in for ngspice: each run writes every pending point's op, with point 1 off the rails
    under the first stray_until means."""
    runs = []

    def run(deck, name, folder):
        indices = [int(line.split("_")[-2]) for line in deck.splitlines() if line.endswith("_op.txt all")]
        runs.append((name, indices))
        for index in indices:
            bad = index == 1 and len(runs) <= stray_until
            write_op(folder / f"t_{index}_op.txt", {"outn": 0.3, "xdut.clamid1": -5900.0 if bad else 0.63})
        return folder / f"{name}.log"

    monkeypatch.setattr(ring_noise.ngspice, "run", run)
    inputs = {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "vdd": 0.7}
    points = np.full((3, 6), 0.3)
    return runs, lambda: ring_noise._solve_frozen(inputs, points, tmp_path, "t")


def test_frozen_point_off_the_rails_is_solved_again(tmp_path, monkeypatch):
    runs, solve = frozen_run(tmp_path, monkeypatch, 1)
    solve()
    assert runs == [("t_frozen", [0, 1, 2]), ("t_frozen_1", [1])]


def test_frozen_point_off_the_rails_under_every_means_fails(tmp_path, monkeypatch):
    runs, solve = frozen_run(tmp_path, monkeypatch, len(ring_noise.FROZEN_MEANS))
    with pytest.raises(SimulationError, match="bias point 1"):
        solve()
    assert len(runs) == len(ring_noise.FROZEN_MEANS)


def test_frozen_rerun_holds_only_the_stray_points(tmp_path):
    inputs = {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "vdd": 0.7}
    points = np.arange(18, dtype=float).reshape(3, 6) / 100
    deck = ring_noise._frozen_deck(inputs, points, tmp_path, "t", [1], ring_noise.FROZEN_MEANS[1])
    assert ".options noopiter gminsteps=20" in deck
    assert "alter vinp dc = 0.060000" in deck
    assert "alter vinp dc = 0.000000" not in deck
    assert deck.count("noise v(") == 3
    assert "setplot noise1" in deck and "setplot noise5" in deck


def write_stage(folder, tag, devices, count=1):
    names = ["frequency", "inoise_spectrum"]
    for device in devices:
        names += [f"onoise_{device}", f"onoise_{device}_1overf"]
    for index in range(count):
        for output in ("hp", "hn", "hs"):
            rows = [[1e3, 1.0], [1e5, 1.0]]
            for device, (total, flicker) in devices.items():
                rows[0] += [total, flicker]
                rows[1] += [total / 10, flicker / 10]
            write_table(folder / f"{tag}_{index}_{output}.txt", names, rows)


def test_stage_sources_accept_ordinary_noise(tmp_path):
    devices = {f"n.xdut.m{k}": (3e-10, 2.9e-10) for k in range(10)}
    write_stage(tmp_path, "t", devices)
    thermal, flicker, slope = ring_noise._stage_sources(tmp_path, "t", 1)
    white = np.sqrt(3e-10 ** 2 - 2.9e-10 ** 2)
    assert thermal["n.xdut.m0"][0] == pytest.approx([white], rel=1e-6)
    assert flicker["n.xdut.m0"][0] == pytest.approx([2.9e-10], rel=1e-6)


@pytest.mark.parametrize("bad", [(0.2, 4.9e-8), (2e-8, 1.9e-8), (3e-9, 1e-10)])
def test_stage_sources_fail_on_noise_past_the_sane_range(tmp_path, bad):
    devices = {f"n.xdut.m{k}": (3e-10, 2.9e-10) for k in range(10)}
    devices["n.xdut.ncla1a"] = bad
    write_stage(tmp_path, "t", devices)
    with pytest.raises(SimulationError, match="ncla1a"):
        ring_noise._stage_sources(tmp_path, "t", 1)
