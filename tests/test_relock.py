import math

import numpy as np
import pytest

from bunsync.measure import NotLocked
from bunsync.model import BandTable, LoopParameters
from bunsync.relock import (band_span, band_table, crossing_cycles, curve_guesses, cycles_to_lock, drift_scale,
                            edge_index, extend_curve, in_band_relock, load_corner, lock_window, preset_guesses,
                            pumped_span, ratio_guesses, ring_window, run_figures, save_corner, scaled_table,
                            stale_scale, table_grid, worst_figures)

PERIOD = 4e-9
N = 20
F_OUT = N / PERIOD


def trajectory(cycles=120, error0=400e-12, excess0=0.02, tau=10.0):
    k = np.arange(cycles + 1)
    errors = error0 * np.exp(-k / tau)
    frequencies = F_OUT * (1 + excess0 * np.exp(-k[:-1] / tau))
    return errors, frequencies


# lock count

def test_lock_count_known_trajectory():
    # error within 40 ps from cycle 24 on, frequency within 0.1 % from cycle 30 on
    errors, frequencies = trajectory()
    assert cycles_to_lock(errors, frequencies, N, 0, PERIOD) == 30
    assert cycles_to_lock(errors, frequencies, N, 5, PERIOD) == 25


def test_lock_count_phase_sets_it():
    errors, frequencies = trajectory(error0=3e-9, excess0=0.002)
    # 3 ns decays below 40 ps at cycle 44, the frequency is good from cycle 7
    assert cycles_to_lock(errors, frequencies, N, 0, PERIOD) == 44


def test_lock_count_either_sign():
    errors, frequencies = trajectory()
    assert cycles_to_lock(-errors, F_OUT * 2 - frequencies, N, 0, PERIOD) == 30


def test_lock_count_uses_the_mode():
    errors, frequencies = trajectory()
    # the same ring at N = 10 is 100 % fast
    with pytest.raises(NotLocked):
        cycles_to_lock(errors, frequencies, 10, 0, PERIOD)


def test_lock_count_needs_the_good_cycles_to_hold():
    errors, frequencies = trajectory()
    errors[100] = 50e-12
    assert cycles_to_lock(errors, frequencies, N, 0, PERIOD) == 101
    errors[110] = -50e-12
    with pytest.raises(NotLocked):
        cycles_to_lock(errors, frequencies, N, 0, PERIOD)


def test_lock_count_never_locks():
    errors, frequencies = trajectory(tau=1e6)
    with pytest.raises(NotLocked):
        cycles_to_lock(errors, frequencies, N, 0, PERIOD)


def test_lock_count_missing_edges_are_not_locked():
    errors, frequencies = trajectory()
    errors[60:] = np.nan
    with pytest.raises(NotLocked):
        cycles_to_lock(errors, frequencies, N, 0, PERIOD)


def test_lock_count_garbled_input():
    errors, frequencies = trajectory()
    with pytest.raises(ValueError):
        cycles_to_lock(errors, frequencies[:-1], N, 0, PERIOD)
    with pytest.raises(ValueError):
        cycles_to_lock(errors, frequencies, 20.5, 0, PERIOD)
    with pytest.raises(ValueError):
        cycles_to_lock(errors, frequencies, N, frequencies.size, PERIOD)
    with pytest.raises(ValueError):
        cycles_to_lock(errors, frequencies, N, 0, -PERIOD)
    with pytest.raises(ValueError):
        cycles_to_lock(["a"] * 5, frequencies[:4], N, 0, PERIOD)


def test_edge_index():
    times = np.arange(1, 11) * PERIOD
    assert edge_index(times, 3 * PERIOD) == 2
    assert edge_index(times, 3.5 * PERIOD) == 2
    with pytest.raises(ValueError):
        edge_index(times, 0.5 * PERIOD)


# figures of a record

def relock_record(edges=200, change=66, written=60 * PERIOD + 1.3e-9):
    """A cold start at N = 20 released at edge 2, then a write to N = 10 whose change reaches
    div_sel at edge `change`. Each run meets Locked 30 cycles after its own start."""
    times = PERIOD * np.arange(1, edges + 1)
    errors = np.full(edges, np.nan)
    frequencies = np.full(edges - 1, F_OUT)
    first_errors, first_frequencies = trajectory(cycles=change - 2)
    errors[2:change + 1], frequencies[2:change] = first_errors, first_frequencies
    second_errors, second_frequencies = trajectory(cycles=edges - 1 - change)
    errors[change:], frequencies[change:] = second_errors, second_frequencies / 2
    runs = [{"kind": "cold_start", "from": None, "to": 20, "written": None, "start": times[2],
             "flag": times[2 + 30 + 41] + 1e-9},
            {"kind": "in_band", "from": 20, "to": 10, "written": times[0] + written, "start": times[change],
             "flag": times[change + 30 + 9] + 0.5e-9}]
    return {"ref_times": times.tolist(), "errors": [None if np.isnan(value) else value for value in errors],
            "frequencies": frequencies.tolist(), "runs": runs}


def test_crossing_cycles():
    times = np.arange(1, 41) * PERIOD
    assert crossing_cycles(times, 10.3 * PERIOD, 16 * PERIOD) == 6
    assert crossing_cycles(times, 10 * PERIOD, 16 * PERIOD) == 6
    assert crossing_cycles(times, 10.99 * PERIOD, 16 * PERIOD) == 6
    assert crossing_cycles(times, 11 * PERIOD, 16 * PERIOD) == 5
    assert crossing_cycles(times, 16 * PERIOD, 16 * PERIOD) == 0


def test_crossing_cycles_garbled():
    times = np.arange(1, 41) * PERIOD
    with pytest.raises(ValueError):
        crossing_cycles(times, 16 * PERIOD, 10.3 * PERIOD)
    with pytest.raises(ValueError):
        crossing_cycles(times, None, 16 * PERIOD)
    with pytest.raises(ValueError):
        crossing_cycles(times, 0.5 * PERIOD, 16 * PERIOD)
    with pytest.raises(ValueError):
        crossing_cycles(times, float("nan"), 16 * PERIOD)


def test_relock_counts_from_the_write():
    cold, change = run_figures(relock_record(), PERIOD)
    assert cold["name"] == "cold_start_cycles" and cold["crossing"] is None
    assert cold["cycles"] == 30 and cold["latency"] == 41
    assert change["name"] == "relock_in_band_cycles"
    assert change["crossing"] == 6
    assert change["cycles"] == 36
    assert change["latency"] == 9


def test_relock_crossing_follows_the_write():
    _, change = run_figures(relock_record(written=63 * PERIOD), PERIOD)
    assert change["crossing"] == 3 and change["cycles"] == 33
    _, change = run_figures(relock_record(change=80, written=60 * PERIOD), PERIOD)
    assert change["crossing"] == 20 and change["cycles"] == 50


def test_relock_that_never_locks_has_no_figure():
    record = relock_record()
    record["errors"][150:] = [1e-9] * (len(record["errors"]) - 150)
    cold, change = run_figures(record, PERIOD)
    assert cold["cycles"] == 30
    assert "cycles" not in change and "latency" not in change
    assert "failure" in change


def test_relock_record_garbled():
    record = relock_record()
    del record["runs"][1]["written"]
    with pytest.raises(ValueError):
        run_figures(record, PERIOD)
    record = relock_record()
    record["runs"][1]["written"] = record["runs"][1]["start"] + PERIOD
    with pytest.raises(ValueError):
        run_figures(record, PERIOD)
    record = relock_record()
    record["runs"][1]["kind"] = "relock"
    with pytest.raises(ValueError):
        run_figures(record, PERIOD)
    record = relock_record()
    record["errors"][5] = "late"
    with pytest.raises(ValueError):
        run_figures(record, PERIOD)
    record = relock_record()
    record["runs"] = []
    with pytest.raises(ValueError):
        run_figures(record, PERIOD)
    with pytest.raises(KeyError):
        run_figures({"ref_times": relock_record()["ref_times"]}, PERIOD)


def test_worst_figures_both_orders():
    results = [{"name": "relock_in_band_cycles", "cycles": 36}, {"name": "relock_in_band_cycles", "cycles": 92},
               {"name": "relock_search_cycles", "cycles": 210}, {"name": "relock_in_band_cycles", "failure": "none"}]
    expected = {"relock_in_band_cycles": (92, 2), "relock_search_cycles": (210, 1)}
    assert worst_figures(results) == expected
    assert worst_figures(results[::-1]) == expected
    assert worst_figures([]) == {}


# band table

def ring(band, vctrl):
    # a ring whose node load falls by one unit a band code, gm falling with vctrl
    return 2e9 * (0.6 - vctrl) / 0.3 / (1 + 0.12 * (7 - band))


def test_table_grid():
    grid = table_grid(0.2, 0.34, 0.45)
    assert grid[0] == 0.2 and grid[2] == 0.34 and grid[-1] == 0.45
    assert np.all(np.diff(grid) > 0)
    # each inner point a share of the way to its own end, unequal sides in both orders
    assert grid[2] - grid[1] == pytest.approx(0.4 * 0.14, rel=1e-9)
    assert grid[3] - grid[2] == pytest.approx(0.4 * 0.11, rel=1e-9)
    other = table_grid(0.2, 0.25, 0.45)
    assert other[2] - other[1] == pytest.approx(0.4 * 0.05, rel=1e-9)
    assert other[3] - other[2] == pytest.approx(0.4 * 0.2, rel=1e-9)
    with pytest.raises(ValueError):
        table_grid(0.2, 0.5, 0.45)


def test_band_table_rebuilds_every_band():
    grid = table_grid(0.2, 0.34, 0.45)
    presets = np.array([ring(band, grid[2]) for band in range(8)])
    curves = {band: ring(band, grid) for band in (0, 4, 7)}
    table = band_table(grid, curves, presets, 2)
    expected = np.array([ring(band, grid) for band in range(8)])
    assert np.allclose(table.freq, expected, rtol=1e-9)


def test_band_table_follows_each_measured_preset():
    grid = table_grid(0.2, 0.34, 0.45)
    presets = np.array([ring(band, grid[2]) for band in range(8)])
    presets[5] *= 1.03
    curves = {band: ring(band, grid) for band in (0, 4, 7)}
    table = band_table(grid, curves, presets, 2)
    assert table.frequency(5, grid[2]) == pytest.approx(presets[5], rel=1e-12, abs=0)
    assert np.allclose(table.freq[5], 1.03 * ring(5, grid), rtol=1e-9)
    assert np.allclose(table.freq[6], ring(6, grid), rtol=1e-9)


def test_band_table_garbled():
    grid = table_grid(0.2, 0.34, 0.45)
    presets = np.array([ring(band, grid[2]) for band in range(8)])
    curves = {band: ring(band, grid) for band in (0, 4, 7)}
    with pytest.raises(ValueError):
        band_table(grid, {0: curves[0], 7: curves[7]}, presets, 2)
    with pytest.raises(ValueError):
        band_table(grid, {**curves, 4: curves[4][:-1]}, presets, 2)
    with pytest.raises(ValueError):
        band_table(grid, {**curves, 4: curves[4][::-1]}, presets, 2)
    with pytest.raises(ValueError):
        band_table(grid, curves, presets[::-1], 2)
    with pytest.raises(ValueError):
        band_table(grid, curves, presets, 7)


def synthetic_table():
    grid = table_grid(0.2, 0.34, 0.45)
    return BandTable(grid, np.array([ring(band, grid) for band in range(8)]))


def test_drift_moves_one_band():
    table = synthetic_table()
    scale = drift_scale(table, 0.34, 4)
    # band 3 now runs where band 4 did, so a search would end on band 3
    assert scale == pytest.approx(1.48 / 1.36, rel=1e-6, abs=0)
    assert scaled_table(table, scale).frequency(4, 0.34) == pytest.approx(table.frequency(4, 0.34) * 1.48 / 1.36, rel=1e-6, abs=0)
    assert scaled_table(table, 1 / scale).frequency(4, 0.34) == pytest.approx(table.frequency(3, 0.34), rel=1e-6, abs=0)
    assert drift_scale(table, 0.34, 0) == pytest.approx(1.72 / 1.84, rel=1e-6, abs=0)


def test_stale_scale_leaves_the_band():
    table = synthetic_table()
    limits = (0.2, 0.45)
    target = table.frequency(6, 0.34)
    scale = stale_scale(table, 6, target, limits)
    low, high = band_span(scaled_table(table, scale), 6, limits)
    assert not low <= target <= high
    assert max(low / target, target / high) == pytest.approx(1.03, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        stale_scale(table, 6, target, limits, margin=100)


def test_corner_file(tmp_path):
    table = synthetic_table()
    params = LoopParameters(f_ref=250e6, n=20, icp1=-1e-4, icp2=-1e-4, c1=2e-10, c2=1.1e-11, r=530,
                            kv=-3e10, kp=-2.5e10, reset_overlap=5e-11)
    path = tmp_path / "corner.json"
    save_corner(path, table, params, preset_level=0.336, limits=[0.2, 0.45])
    loaded, loaded_params, values = load_corner(path)
    assert np.array_equal(loaded.freq, table.freq)
    assert loaded_params == params
    assert values == {"preset_level": 0.336, "limits": [0.2, 0.45]}
    path.write_text("{")
    with pytest.raises(ValueError):
        load_corner(path)
    with pytest.raises(FileNotFoundError):
        load_corner(tmp_path / "none.json")
    assert math.isfinite(values["preset_level"])


# preset count trials

def trial_module():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "relock_trial.py"
    spec = importlib.util.spec_from_file_location("relock_trial", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trial_sets_the_sequencer_counts(tmp_path):
    from pathlib import Path

    rtl = Path(__file__).resolve().parents[1] / "rtl"
    counts = {"PRESET_CYCLES": 4, "QUIET_CYCLES": 3, "ALIGN_CYCLES": 6}
    sources = trial_module().sequencer_sources(tmp_path / "trial", counts, rtl)
    assert sorted(source.name for source in sources) == sorted(source.name for source in rtl.glob("*.sv"))
    text = (tmp_path / "trial" / "rtl" / "bunsync_seq.sv").read_text()
    assert "parameter int PRESET_CYCLES = 4," in text
    assert "parameter int QUIET_CYCLES  = 3," in text
    assert "parameter int ALIGN_CYCLES  = 6," in text
    restored = (text.replace("PRESET_CYCLES = 4,", "PRESET_CYCLES = 10,")
                .replace("QUIET_CYCLES  = 3,", "QUIET_CYCLES  = 2,").replace("ALIGN_CYCLES  = 6,", "ALIGN_CYCLES  = 8,"))
    assert restored == (rtl / "bunsync_seq.sv").read_text()
    assert (tmp_path / "trial" / "rtl" / "bunsync_ctrl.sv").read_text() == (rtl / "bunsync_ctrl.sv").read_text()


def test_trial_without_the_count_fails(tmp_path):
    rtl = tmp_path / "rtl_source"
    rtl.mkdir()
    (rtl / "bunsync_seq.sv").write_text("module bunsync_seq #(parameter int WINDOW = 32) ();\nendmodule\n")
    with pytest.raises(ValueError, match="PRESET_CYCLES"):
        trial_module().sequencer_sources(tmp_path / "trial", {"PRESET_CYCLES": 4}, rtl)
    (rtl / "bunsync_seq.sv").unlink()
    (rtl / "other.sv").write_text("module other;\nendmodule\n")
    with pytest.raises(ValueError, match="no bunsync_seq.sv"):
        trial_module().sequencer_sources(tmp_path / "trial2", {"PRESET_CYCLES": 4}, rtl)


def model_output(ratio=1.0):
    from bunsync.model import LinearLoop

    lines = ["model: linear sampled loop", "icp1_ua = -105.0", "icp2_ua = -104.9", "c1_pf = 200.0"]
    for n, kv, kp in ((10, -17.75, -12.43), (12, -21.30, -15.05), (16, -26.91, -19.20), (20, -34.26, -25.09)):
        params = LoopParameters(f_ref=250e6, n=n, icp1=-105e-6 * ratio, icp2=-104.9e-6 * ratio, c1=200e-12,
                                c2=11.2e-12, r=520.0, kv=kv * 1e9, kp=kp * 1e9)
        loop = LinearLoop(params)
        lines += [f"kv_n{n}_ghz_per_v = {kv:.2f}", f"kp_loop_n{n}_ghz_per_v = {kp:.2f}", "r_n{0}_kohm = 0.5200".format(n),
                  f"c2_n{n}_pf = 11.200", f"zeta_n{n} = {loop.zeta():.4f}",
                  f"bandwidth_mhz = {loop.bandwidth() / 1e6:.3f}", f"peaking_db = {loop.peaking_db():.3f}"]
    return "\n".join(lines) + "\n"


def test_model_loops_take_the_pump_scale_from_zeta():
    module = trial_module()
    # pumps 1.2 times the printed 5.0 ghz currents give zeta sqrt(1.2) times higher
    loops = module.model_loops(model_output(ratio=1.2))
    assert sorted(loops) == [10, 12, 16, 20]
    assert loops[20].params.icp1 == pytest.approx(-105e-6 * 1.2, rel=1e-3, abs=0)
    plain = module.model_loops(model_output())
    assert loops[10].zeta() / plain[10].zeta() == pytest.approx(math.sqrt(1.2), rel=1e-3, abs=0)


def test_model_loops_garbled():
    module = trial_module()
    text = model_output()
    with pytest.raises(ValueError, match="kv_n16"):
        module.model_loops(text.replace("kv_n16_ghz_per_v", "kv_16"))
    with pytest.raises(ValueError, match="N = 10"):
        module.model_loops(text.replace("peaking_db", "peak_db", 1))
    # a zeta that the other figures cannot give back its bandwidth and peaking
    bad = text.replace("c2_n20_pf = 11.200", "c2_n20_pf = 2.000")
    with pytest.raises(ValueError, match="N = 20"):
        module.model_loops(bad)
    with pytest.raises(ValueError, match="icp1_ua"):
        module.model_loops("")


# ring run windows

def test_ring_window_in_cycles_of_the_guess():
    settle, stop = ring_window(2e9, settle_cycles=3, cycles=3)
    assert settle == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert stop == pytest.approx(3.0e-9, abs=1e-12)
    # a fast ring still gets the shortest start-up
    settle, stop = ring_window(20e9, settle_cycles=3, cycles=3)
    assert settle == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert stop == pytest.approx(0.65e-9, abs=1e-12)
    # the stop time is a whole number of picoseconds
    assert ring_window(3.3e9)[1] * 1e12 == pytest.approx(round(ring_window(3.3e9)[1] * 1e12), abs=1e-6)


def test_ring_window_garbled():
    for guess in (0.0, -1e9, float("nan"), "fast"):
        with pytest.raises((ValueError, TypeError)):
            ring_window(guess)
    with pytest.raises(ValueError):
        ring_window(1e9, cycles=1)


def test_curve_guesses_follow_the_current():
    guesses = curve_guesses(4e9, [2e-3, 1e-3, 0.5e-3], 1e-3)
    assert guesses == pytest.approx([8e9, 4e9, 2e9], rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        curve_guesses(4e9, [2e-3, 0.0], 1e-3)
    with pytest.raises(ValueError):
        curve_guesses(4e9, [2e-3], -1e-3)


def test_preset_guesses_take_the_period_linear_in_the_code():
    guesses = preset_guesses(2e9, 8e9, 8)
    assert guesses[0] == pytest.approx(2e9, rel=1e-6, abs=0)
    assert guesses[-1] == pytest.approx(8e9, rel=1e-6, abs=0)
    # periods 500 ps to 125 ps in seven equal steps
    assert 1 / guesses[3] == pytest.approx(500e-12 - 3 * 375e-12 / 7, rel=1e-6, abs=0)
    assert (np.diff(guesses) > 0).all()
    for slowest, fastest in ((8e9, 2e9), (0.0, 2e9), (2e9, 2e9)):
        with pytest.raises(ValueError):
            preset_guesses(slowest, fastest, 8)
    with pytest.raises(ValueError):
        preset_guesses(2e9, 8e9, 1)


def test_ratio_guesses_scale_the_other_band():
    guesses = ratio_guesses([10e9, 5e9, 2e9], 5e9, 3e9, margin=0.5)
    assert guesses == pytest.approx([3e9, 1.5e9, 0.6e9], rel=1e-6, abs=0)
    assert ratio_guesses([10e9, 5e9], 5e9, 3e9)[0] == pytest.approx(0.85 * 6e9, rel=1e-6, abs=0)
    for curve, preset, margin in (([10e9, 0.0], 3e9, 0.85), ([10e9], -3e9, 0.85), ([10e9], 3e9, 1.5)):
        with pytest.raises(ValueError):
            ratio_guesses(curve, 5e9, preset, margin=margin)


def window_waveforms(start=1e-9, fall=1.40e-9, rise=1.44e-9, end=1.9e-9):
    time = np.arange(0, 2.5e-9, 1e-12)
    up = np.where((time >= start) & (time < end), 0.7, 0.0)
    ramp = np.where(time < start, 0.7, np.clip(0.7 - (time - start) * 0.35 / (fall - start), 0, 0.7))
    wide = np.where(time >= rise, 0.7, 0.0)
    return time, up, ramp, wide


def test_lock_window_between_ramp_and_wide():
    time, up, ramp, wide = window_waveforms()
    assert lock_window(time, up, ramp, wide, 0.35) == pytest.approx(420e-12, abs=1.5e-12)
    time, up, ramp, wide = window_waveforms(fall=1.2e-9, rise=1.26e-9)
    assert lock_window(time, up, ramp, wide, 0.35) == pytest.approx(230e-12, abs=1.5e-12)


def test_lock_window_needs_a_pulse_wider_than_it():
    time, up, ramp, wide = window_waveforms(end=1.42e-9)
    with pytest.raises(ValueError):
        lock_window(time, up, ramp, wide, 0.35)
    time, up, ramp, wide = window_waveforms()
    with pytest.raises(ValueError):
        lock_window(time, up, ramp, np.zeros(time.size), 0.35)
    with pytest.raises(ValueError):
        lock_window(time, np.zeros(time.size), ramp, wide, 0.35)
    with pytest.raises(ValueError):
        lock_window(time[:-1], up, ramp, wide, 0.35)


# in-band relock of the plant alone

RELOCK_GRID = np.array([0.22, 0.28, 0.3127, 0.345, 0.455])
RELOCK_BANDS = {10: 0, 12: 1, 16: 2, 20: 3}
RELOCK_VALUES = {"preset_level": 0.3127, "preset_resistance": 37.4, "kp_ratio": -3.49, "limits": [0.22, 0.455],
                 "window": 4e-10}


def relock_plant(error=0.0, icp=-93.5e-6):
    """A table whose band for each N runs `error` off N·250 MHz at the preset level, and ss-like
    loop parameters (the ring slows as vctrl rises, so up drives the sink)."""
    targets = np.array([2.5e9, 3e9, 4e9, 5e9]) * (1 + error)
    table = BandTable(RELOCK_GRID, targets[:, None] * (1 - 3.5 * (RELOCK_GRID - 0.3127))[None, :])
    params = LoopParameters(f_ref=250e6, n=20, icp1=icp, icp2=icp, c1=230e-12, c2=13.1e-12, r=611.6, kv=-17.5e9,
                            kp=-17.45e9, reset_overlap=59e-12)
    return table, params


def test_acquisition_takes_out_the_phase_error():
    table, params = relock_plant()
    aligned, pull = in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 2, 8)
    # no frequency error at the preset level: only the phase at release is left
    assert 10 <= aligned <= 40
    assert pull <= aligned
    released, _ = in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 10, 0)
    assert released >= 2 * aligned


def test_frequency_error_at_the_preset_sets_the_pull_in():
    for error in (-0.045, 0.045):
        table, params = relock_plant(error)
        lock, pull = in_band_relock(table, params, RELOCK_VALUES, 10, 20, RELOCK_BANDS, 2, 8)
        assert lock >= 80
        assert 60 <= pull <= lock


def test_relock_with_reversed_pumps_never_locks():
    table, params = relock_plant(-0.045, icp=93.5e-6)
    with pytest.raises(NotLocked):
        in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 2, 8)


def test_release_on_inwin_comes_within_the_wait():
    table, params = relock_plant(-0.03)
    fixed, _ = in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 2, 8)
    early, _ = in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 2, 8, inwin_after=8)
    assert early == fixed
    waited, _ = in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 2, 16, inwin_after=2)
    assert 20 <= waited <= 2 * fixed


def test_release_step_moves_the_relock():
    table, params = relock_plant()
    still, _ = in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 2, 8)
    assert in_band_relock(table, params, dict(RELOCK_VALUES, release_step=0.0), 20, 12, RELOCK_BANDS, 2,
                          8)[0] == still
    # 20 mV on C1 is 2.1 % of the frequency at ss-like gain, a pull-in of its own
    stepped, pull = in_band_relock(table, params, dict(RELOCK_VALUES, release_step=0.02), 20, 12, RELOCK_BANDS,
                                   2, 8)
    assert stepped > still + 10
    assert pull > 10


def test_relock_sequence_garbled():
    table, params = relock_plant()
    for after in (-1, 9, 1.5):
        with pytest.raises(ValueError):
            in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, 2, 8, inwin_after=after)
    for quiet, align in ((-1, 8), (2.5, 8), (0, 0)):
        with pytest.raises(ValueError):
            in_band_relock(table, params, RELOCK_VALUES, 20, 12, RELOCK_BANDS, quiet, align)
    with pytest.raises(KeyError):
        in_band_relock(table, params, RELOCK_VALUES, 20, 14, RELOCK_BANDS, 2, 8)


def test_extend_curve_carries_the_inner_slopes():
    grid = np.array([0.2, 0.3, 0.35, 0.4, 0.5])
    curve = extend_curve(grid, [np.nan, 4e9, 3.5e9, 3e9, np.nan])
    assert curve[0] == pytest.approx(5e9, rel=1e-6, abs=0)
    assert curve[-1] == pytest.approx(2e9, rel=1e-6, abs=0)
    assert curve[1:-1] == pytest.approx([4e9, 3.5e9, 3e9], rel=1e-6, abs=0)
    # a steep slow side stops at the floor
    steep = extend_curve(grid, [np.nan, 4e9, 3.5e9, 1e9, np.nan])
    assert steep[-1] == pytest.approx(0.2e9, rel=1e-6, abs=0)


def test_extend_curve_garbled():
    grid = np.array([0.2, 0.3, 0.35, 0.4, 0.5])
    for curve in ([np.nan, 4e9, np.nan, 3e9, np.nan], [0, 3e9, 3.5e9, 4e9, 0], [0, 4e9, 3.5e9, 3e9]):
        with pytest.raises(ValueError):
            extend_curve(grid, curve)


def test_pumped_span_both_orders():
    assert pumped_span([0.30, 0.25, 0.31, 0.40], [False, True, True, False]) == (0.25, 0.31)
    assert pumped_span([0.31, 0.25, 0.30, 0.20], [True, True, False, False]) == (0.25, 0.31)
    for vctrl, pumps in (([0.3, 0.31], [False, False]), ([0.3], [True, True]), ([0.3, 0.31], [1, 0])):
        with pytest.raises(ValueError):
            pumped_span(vctrl, pumps)
