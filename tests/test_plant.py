import csv
import math
from pathlib import Path

import numpy as np
import pytest

from bunsync.model import BandTable, LargeSignalLoop, LoopParameters
from bunsync.plant import LoopPlant, load_band_table

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9


def params(**changes):
    values = dict(f_ref=250e6, n=20, icp1=-105e-6, icp2=-105e-6, c1=200e-12, c2=11.2e-12, r=530,
                  kv=-34e9, kp=-25e9, reset_overlap=54e-12)
    values.update(changes)
    return LoopParameters(**values)


def table():
    # band 0 runs at 5 GHz at 0.35 V, band 1 at 4 GHz
    vctrl = np.linspace(0.2, 0.45, 26)
    return BandTable(vctrl, [5e9 - 34e9 * (vctrl - 0.35), 4e9 - 30e9 * (vctrl - 0.35)])


def plant(references, vctrl=0.35, band=0, window=400e-12, start=0.0, **changes):
    return LoopPlant(params(**changes), table(), references, preset_level=0.3365, preset_resistance=30,
                     window=window, vctrl=vctrl, band=band, start=start)


def references(count, first=PERIOD):
    return first + PERIOD * np.arange(count)


# large-signal face unchanged

def test_large_signal_run_matches_its_reference():
    import importlib.util
    spec = importlib.util.spec_from_file_location("generate", CASES / "large_signal" / "generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    with open(CASES / "large_signal" / "reference.csv", newline="") as source:
        rows = list(csv.DictReader(line for line in source if not line.startswith("#")))
    assert len(rows) == sum(case[1] for case in generate.CASES.values())
    expected = {}
    for row in rows:
        expected.setdefault(row["case"], []).append([float(row[name]) for name in ("error_s", "vctrl_v",
                                                                                   "frequency_hz")])

    loop_params = LoopParameters(**generate.PARAMS)
    for name, (band, cycles, vctrl0, error0, limits) in generate.CASES.items():
        result = LargeSignalLoop(loop_params, generate.table(), band, vctrl_limits=limits).run(cycles, vctrl0, error0)
        got = np.column_stack([result["error"], result["vctrl"], result["frequency"]])
        np.testing.assert_allclose(got, np.array(expected[name]), rtol=1e-12, atol=1e-24, equal_nan=True)


# free-running ring and dividers

def test_free_running_fb_period_is_n_over_f():
    loop = plant(references(0), vctrl=0.3)
    loop.apply(pd=False)
    loop.advance(200e-9)
    f = 5e9 - 34e9 * (0.3 - 0.35)
    periods = np.diff(loop.fb_edges)
    assert periods.size > 40
    np.testing.assert_allclose(periods, 20 / f, rtol=1e-9)



@pytest.mark.parametrize("cycles, late", [(2, False), (17, True)])
def test_new_n_taken_at_the_end_of_the_count(cycles, late):
    loop = plant(references(0), vctrl=0.3)
    loop.apply(pd=False)
    loop.advance(100e-9)
    f = 5e9 - 34e9 * (0.3 - 0.35)
    f1 = 4e9 - 30e9 * (0.3 - 0.35)
    last = loop.fb_edges[-1] + 20 / f
    change = last + cycles / f
    loop.advance(change)
    edges = len(loop.fb_edges)

    # the count in progress ends at N = 20, a late change runs one more at 20, then N = 10
    loop.apply(n=10, band=1)
    loop.advance(change + 200e-9)
    assert loop.fb_edges[edges] - change == pytest.approx((20 - cycles) / f1, rel=1e-9, abs=0)
    periods = np.diff(loop.fb_edges[edges:])
    if late:
        assert periods[0] == pytest.approx(20 / f1, rel=1e-9)
        periods = periods[1:]
    np.testing.assert_allclose(periods, 10 / f1, rtol=1e-9)


def test_powered_down_ring_gives_no_edges():
    loop = plant(references(50))
    events = loop.advance(100e-9)
    assert loop.fb_edges == []
    assert [event[0] for event in events] == ["ref"] * 24
    loop.apply(pd=False)
    loop.advance(200e-9)
    assert len(loop.fb_edges) == pytest.approx(100e-9 * 5e9 / 20, abs=1)


def test_plant_follows_the_large_signal_run():
    p = params()
    error0 = 300e-12
    cycles = 40
    expected = LargeSignalLoop(p, table(), 0).run(cycles, 0.35, error0)

    # the ring starts N cycles before the first fb edge, at the frequency of vctrl 0.35 V
    loop = plant(references(cycles + 1, first=0.0), start=error0 - 20 / 5e9)
    loop.apply(pd=False, cp_en=True)
    loop.advance(cycles * PERIOD)
    errors = loop.edge_errors()[:cycles]
    np.testing.assert_allclose(errors, expected["error"], atol=0.05e-12)
    np.testing.assert_allclose(loop.ref_vctrl[:cycles], expected["vctrl"], atol=1e-9)


def test_plant_locks_from_a_frequency_error():
    # band 1 needs vctrl near 0.317 V for 5 GHz
    loop = plant(references(400), band=1)
    loop.apply(pd=False, cp_en=True)
    loop.advance(401 * PERIOD)
    assert loop.vctrl == pytest.approx(0.35 - 1e9 / 30e9, abs=1e-4)
    assert np.abs(loop.edge_errors()[-16:]).max() < 1e-12
    assert all(loop.ref_inwin[-100:])


# holdover and preset

def test_holdover_keeps_the_frequency():
    loop = plant(references(200), band=1)
    loop.apply(pd=False, cp_en=True)
    loop.advance(200 * PERIOD)
    held = loop.vctrl

    # reference stopped, detector held
    loop.apply(cp_en=False)
    before = len(loop.fb_edges)
    loop.advance(2000e-9)
    periods = np.diff(loop.fb_edges[before:])
    assert periods.size > 250
    assert loop.vctrl == held
    np.testing.assert_allclose(periods[-100:], 20 / table().frequency(1, held), rtol=1e-9)
    assert periods[-1] == pytest.approx(PERIOD, rel=1e-4, abs=0)


def test_stopped_reference_with_the_detector_on_holds_dn():
    loop = plant(references(100))
    loop.apply(pd=False, cp_en=True)
    loop.advance(100 * PERIOD)
    vctrl = loop.vctrl
    loop.advance(140 * PERIOD)

    # fb_clk keeps coming, and dn drives vctrl up at the pump current
    assert len(loop.fb_edges) > 110
    assert loop.vctrl == pytest.approx(vctrl + 105e-6 * 40 * PERIOD / 200e-12, rel=0.05, abs=0)


def test_preset_time_constant():
    loop = plant(references(0), vctrl=0.2)
    loop.apply(preset=True)
    tau = 30 * 200e-12
    loop.advance(tau)
    assert loop.vctrl - 0.3365 == pytest.approx((0.2 - 0.3365) * math.exp(-1), rel=1e-4, abs=0)
    loop.advance(3 * tau)
    assert loop.vctrl - 0.3365 == pytest.approx((0.2 - 0.3365) * math.exp(-3), rel=1e-4, abs=0)

    # released, vctrl stays where the switch left it
    loop.apply(preset=False)
    vctrl = loop.vctrl
    loop.advance(20 * tau)
    assert loop.vctrl == vctrl


def test_preset_release_step():
    loop = LoopPlant(params(), table(), references(0), preset_level=0.3365, preset_resistance=30, window=400e-12,
                     vctrl=0.3365, release_step=-1.3e-3)
    loop.apply(preset=True)
    loop.advance(1e-9)
    held = loop.vctrl
    loop.apply(preset=False)
    assert loop.vctrl - held == pytest.approx(-1.3e-3, rel=1e-6, abs=0)

    # only an opening switch leaves its charge
    loop.apply(preset=False)
    loop.apply(cp_en=True)
    assert loop.vctrl - held == pytest.approx(-1.3e-3, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        LoopPlant(params(), table(), references(0), preset_level=0.3365, preset_resistance=30, window=400e-12,
                  vctrl=0.3365, release_step=float("nan"))


# lock window

def window_samples(lag, window=400e-12, cycles=3):
    # the ring runs at 5 GHz from the start time, so the first fb edge comes `lag` after the
    # first reference edge; the pumps are on only from that edge
    loop = plant(references(cycles, first=PERIOD), window=window, start=lag, icp1=-1e-9, icp2=-1e-9)
    loop.apply(pd=False, cp_en=True)
    loop.advance(cycles * PERIOD + 1e-9)
    return loop.ref_inwin


def test_inwin_high_for_the_reset_overlap_alone():
    assert window_samples(0.0) == [True, True, True]


def test_inwin_low_for_a_wide_lag_or_lead():
    # up from the first reference edge to the fb edge, sampled at the second edge; the
    # pumps are too weak to correct, so every later cycle is the same
    assert window_samples(600e-12) == [True, False, False]
    # dn from the fb edge, 600 ps ahead: already wider than the window at the edge it leads
    assert window_samples(-600e-12) == [False, False, False]


def test_inwin_follows_the_window():
    # 300 ps of lag and 54 ps of overlap
    assert window_samples(300e-12, window=400e-12)[1] is True
    assert window_samples(300e-12, window=300e-12)[1] is False


def test_detector_held_by_cp_en_leaves_inwin_high():
    loop = plant(references(5), start=1.5e-9)
    loop.apply(pd=False)
    loop.advance(6 * PERIOD)
    assert all(loop.ref_inwin)
    assert loop.vctrl == 0.35


# snapshots

def test_restore_goes_back_exactly():
    loop = plant(references(60), band=1)
    loop.apply(pd=False, cp_en=True)
    loop.advance(20 * PERIOD + 1e-9)
    saved = loop.snapshot()
    loop.advance(50 * PERIOD)
    later = (list(loop.fb_edges), loop.vctrl)
    loop.restore(saved)
    assert len(loop.ref_times) == 20
    loop.advance(50 * PERIOD)
    assert (list(loop.fb_edges), loop.vctrl) == later


def test_first_event_only():
    loop = plant(references(3), start=0.5e-9)
    loop.apply(pd=False)
    events = loop.advance(10e-9, first=True)
    assert events == [("ref", PERIOD, True)]
    assert events[0][1] == loop.time
    events = loop.advance(10e-9, first=True)
    assert events[0][0] == "fb" and events[0][1] == pytest.approx(PERIOD + 0.5e-9, abs=1e-15)


# inputs

def write(path, text):
    path.write_text(text)
    return path


def test_band_table_from_a_curve(tmp_path):
    text = "band,vctrl,vbp,f_ghz\n" + "".join(
        f"{band},{v:.3f},0.3,{(2 + band) * (1.5 - v):.4f}\n" for band in range(3) for v in (0.2, 0.3, 0.4))
    loaded = load_band_table(write(tmp_path / "good.csv", "# generated\n" + text))
    assert loaded.bands == 3
    assert loaded.frequency(2, 0.3) == pytest.approx(4 * 1.2e9, rel=1e-6, abs=0)
    extended = load_band_table(tmp_path / "good.csv", reach=(0.05, 7e9))
    assert extended.frequency(2, 0.05) == pytest.approx(7e9, rel=1e-6, abs=0)
    assert extended.frequency(0, 0.05) == pytest.approx(2 * 1.3e9 * 7e9 / (4 * 1.3e9), rel=1e-6, abs=0)
    assert extended.frequency(0, 0.3) == pytest.approx(2 * 1.2e9, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [
    "band,vctrl,f_ghz\n0,0.2,3\n0,0.3,x\n",
    "band,volts,f_ghz\n0,0.2,3\n0,0.3,2\n",
    "band,vctrl,f_ghz\n0,0.2,3\n0,0.3,3.5\n",
    "band,vctrl,f_ghz\n0,0.2,3\n0,0.3,2\n2,0.2,5\n2,0.3,4\n",
    "band,vctrl,f_ghz\n0,0.2,3\n0,0.3,2\n1,0.2,2.5\n1,0.3,1.5\n",
    "band,vctrl,f_ghz\n0,0.2,3\n0,0.3,2\n1,0.2,5\n1,0.35,4\n",
    "band,vctrl,f_ghz\n",
    "",
])
def test_garbled_band_table_fails(tmp_path, text):
    with pytest.raises(ValueError):
        load_band_table(write(tmp_path / "bad.csv", text))


def test_missing_band_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_band_table(tmp_path / "none.csv")


def test_reach_inside_the_curve_fails(tmp_path):
    path = write(tmp_path / "t.csv", "band,vctrl,f_ghz\n0,0.2,3\n0,0.3,2\n")
    with pytest.raises(ValueError):
        load_band_table(path, reach=(0.25, 9e9))


def test_plant_rejects_garbled_inputs():
    with pytest.raises(ValueError):
        plant([4e-9, 3e-9])
    with pytest.raises(ValueError):
        plant(references(3), window=-1e-12)
    loop = plant(references(3))
    with pytest.raises(ValueError):
        loop.apply(band=2)
    with pytest.raises(ValueError):
        loop.apply(n=12.5)
    loop.advance(5e-9)
    with pytest.raises(ValueError):
        loop.advance(1e-9)
