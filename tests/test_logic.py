from pathlib import Path

import pytest

from bunsync.logic import (CORNER_NAMES, LOOP_COLUMNS, judge_cases, load_corner, model_loop_row,
                           read_figures, read_listed_misses, read_loop_parameters, read_results,
                           search_bands, search_outcomes, write_loop_parameters)

ROOT = Path(__file__).resolve().parents[1]
TABLES = Path(__file__).parent / "cases" / "band_tables"

LOOP_HEADER = "corner,icp1_ua,icp2_ua,c1_pf,c2_pf,r_ohm,kp_per_v,overlap_ps,mismatch_pct,preset_ohm\n"
TT_ROW = "tt,-107.3,-96.5,200,11.2,447,-4.94,54,1.5,30.7\n"
SS_ROW = "ss,-93,-84,230,12.9,520,-3.54,77,-0.8,37.9\n"


def write(path, text):
    path.write_text(text)
    return path


# the search's expected band

def test_search_ends_on_the_nearest_preset_count():
    presets = [2.5e9, 3.0e9, 3.6e9, 4.3e9, 5.2e9]
    assert search_bands(presets, 5.0e9, slack=0) == [4]
    # counts 29.5 and 35.4 against 32: the lower band lies nearer
    assert search_bands(presets, 3.25e9, slack=0) == [1]


def test_search_picks_the_nearer_band_in_both_orders():
    assert search_bands([4.0e9, 5.3e9], 5.0e9, slack=0) == [1]
    assert search_bands([4.7e9, 6.0e9], 5.0e9, slack=0) == [0]


def test_search_slack_admits_a_band_within_one_count():
    # counts 30.4 and 33.6 lie 1.6 from 32 either way
    assert search_bands([4.75e9, 5.25e9], 5.0e9) == [0, 1]
    assert search_bands([4.75e9, 6.0e9], 5.0e9) == [0]


def test_search_outside_every_band_ends_at_an_end():
    presets = [2.5e9, 3.0e9, 3.6e9]
    assert search_bands(presets, 9e9, slack=0) == [2]
    assert search_bands(presets, 1e9, slack=0) == [0]


def test_search_rejects_garbled_inputs():
    for presets, target in (([], 5e9), ([1e9, -2e9], 5e9), ([1e9, float("nan")], 5e9), ([1e9], 0.0)):
        with pytest.raises(ValueError):
            search_bands(presets, target)


def test_outcomes_take_each_count_both_ways():
    # counts 30.25 and 34.81: 30 against 34 is a tie, which goes to the upper band
    presets = [2.48e9, 2.71e9, 3.00e9, 3.35e9, 3.7809e9, 4.3507e9, 5.09e9, 6.11e9]
    assert search_outcomes(presets, 4.0e9) == [4, 5]
    # counts 30.6 and 35.2: the upper band is never nearer
    presets[5] = 4.40e9
    presets[4] = 3.825e9
    assert search_outcomes(presets, 4.0e9) == [4]


def test_outcomes_of_a_clear_choice_in_both_orders():
    assert search_outcomes([4.0e9, 5.3e9], 5.0e9, start=0) == [1]
    assert search_outcomes([4.7e9, 6.0e9], 5.0e9, start=1) == [0]


def test_outcomes_end_on_an_exact_count_or_an_end_band():
    assert search_outcomes([4.0e9, 5.0e9, 6.5e9], 5.0e9, start=1) == [1]
    assert search_outcomes([2.5e9, 3.0e9, 3.6e9], 9e9, start=1) == [2]
    assert search_outcomes([2.5e9, 3.0e9, 3.6e9], 1e9, start=1) == [0]


def test_outcomes_reject_garbled_inputs():
    for presets, target in (([], 5e9), ([1e9, -2e9], 5e9), ([1e9, float("nan")], 5e9), ([1e9], 0.0)):
        with pytest.raises(ValueError):
            search_outcomes(presets, target)


# figures and parameters

def test_figures_take_the_first_value_of_each_name(tmp_path):
    path = write(tmp_path / "f.txt", "# generated\nvco bench\npreset_v = 0.3365\noverlap_pct = 12.5\n"
                                     "overlap_pct = 20.1\nreach_ghz = 11.84\n")
    assert read_figures(path) == {"preset_v": 0.3365, "overlap_pct": 12.5, "reach_ghz": 11.84}


def test_garbled_figures_fail(tmp_path):
    with pytest.raises(ValueError):
        read_figures(write(tmp_path / "f.txt", "preset_v = 0.33V\n"))
    with pytest.raises(ValueError):
        read_figures(write(tmp_path / "g.txt", "preset_v = nan\n"))
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "none.txt")


def test_loop_parameters_by_corner(tmp_path):
    path = write(tmp_path / "p.csv", "# generated\n" + LOOP_HEADER + TT_ROW + SS_ROW)
    ss = read_loop_parameters(path, "ss")
    assert ss["r_ohm"] == 520 and ss["icp1_ua"] == -93 and ss["icp2_ua"] == -84 and ss["mismatch_pct"] == -0.8
    assert read_loop_parameters(path, "tt")["kp_per_v"] == -4.94


@pytest.mark.parametrize("text", [
    LOOP_HEADER + TT_ROW,
    LOOP_HEADER + SS_ROW.replace(",520,", ",x,"),
    LOOP_HEADER + SS_ROW.replace(",520,", ",nan,"),
    LOOP_HEADER + SS_ROW.replace(",520,", ",,"),
    LOOP_HEADER + SS_ROW + SS_ROW,
    LOOP_HEADER.replace("r_ohm", "r_kohm") + SS_ROW,
    LOOP_HEADER.replace(",mismatch_pct", "") + SS_ROW.replace(",-0.8", ""),
    LOOP_HEADER.replace("icp1_ua,icp2_ua", "icp2_ua,icp1_ua") + SS_ROW,
    "",
], ids=["missing corner", "garbled value", "nan", "empty value", "corner twice", "renamed column",
        "missing column", "swapped columns", "empty file"])
def test_garbled_loop_parameters_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_loop_parameters(write(tmp_path / "p.csv", text), "ss")


def test_loop_parameters_reach_the_plant(tmp_path):
    for name in ("vco_tt.csv", "vco_tt_figures.txt"):
        (tmp_path / name).write_text((TABLES / name).read_text())
    write(tmp_path / "loop_parameters.csv", LOOP_HEADER + TT_ROW)
    corner = load_corner(tmp_path, "tt")
    loop = corner.loop
    assert (loop.icp1, loop.icp2) == (pytest.approx(-107.3e-6), pytest.approx(-96.5e-6))
    assert (loop.c1, loop.c2, loop.r) == (pytest.approx(200e-12), pytest.approx(11.2e-12), 447)
    assert loop.reset_overlap == pytest.approx(54e-12)
    assert loop.mismatch == pytest.approx(0.015)
    assert corner.kp_ratio == -4.94 and corner.preset_resistance == 30.7


# the model bench's figures

MODEL_FIGURES = {
    "preset_v": "0.3365", "icp1_ua": "-107.338", "icp2_ua": "-96.214", "c1_pf": "200.051",
    "reset_overlap_ps": "54.0", "pump_mismatch_pct": "1.25", "preset_ohm": "30.70",
    **{f"f_preset_b{band}_ghz": f"{2.0 + 0.5 * band:.4f}" for band in range(8)},
}
for _n, _band, _kp in ((10, 0, -10.0), (12, 2, -15.0), (16, 4, -20.0), (20, 6, -25.0)):
    MODEL_FIGURES.update({f"band_n{_n}": str(_band), f"kp_loop_n{_n}_ghz_per_v": str(_kp),
                          f"r_n{_n}_kohm": f"{0.4 + _n / 1000:.4f}", f"c2_n{_n}_pf": f"{11 + _n / 100:.3f}",
                          f"zeta_n{_n}": "0.950"})
MODEL_FIGURES["cpu_s"] = "318"


def model_log(tmp_path, figures=MODEL_FIGURES, extra=""):
    lines = ["model: linear sampled loop on this corner's block simulations (schematic)"]
    for name, value in figures.items():
        lines.append(f"{name} = {value}")
        if name.startswith("zeta_n"):
            lines += ["bandwidth_mhz = 16.3", "peaking_db = 1.5"]
    return write(tmp_path / "command.log", "\n".join(lines) + "\n" + extra)


def test_model_row_from_known_figures(tmp_path):
    row = model_loop_row(model_log(tmp_path))
    assert list(row) == list(LOOP_COLUMNS[1:])
    # kp_loop over the preset frequency of bands 0, 2, 4 and 6, each -5
    assert row["kp_per_v"] == pytest.approx(-5.0)
    assert row["r_ohm"] == pytest.approx(420.0)
    assert row["c2_pf"] == pytest.approx(11.2)
    assert (row["icp1_ua"], row["icp2_ua"]) == (-107.338, -96.214)
    assert (row["c1_pf"], row["overlap_ps"], row["mismatch_pct"], row["preset_ohm"]) == (200.051, 54.0, 1.25, 30.7)


def test_model_row_averages_over_the_modes(tmp_path):
    figures = dict(MODEL_FIGURES, kp_loop_n20_ghz_per_v="-30.0")
    assert model_loop_row(model_log(tmp_path, figures))["kp_per_v"] == pytest.approx((-5 * 3 - 6) / 4)


@pytest.mark.parametrize("name", ["icp2_ua", "r_n20_kohm", "c2_n20_pf", "kp_loop_n12_ghz_per_v", "band_n16",
                                  "f_preset_b7_ghz", "pump_mismatch_pct", "preset_ohm", "cpu_s"])
def test_model_row_with_a_missing_line_fails(tmp_path, name):
    figures = {key: value for key, value in MODEL_FIGURES.items() if key != name}
    with pytest.raises(ValueError, match=name):
        model_loop_row(model_log(tmp_path, figures))


@pytest.mark.parametrize("name, value", [("r_n20_kohm", "0.42 kohm"), ("icp1_ua", "-107.3uA"), ("c1_pf", "inf"),
                                         ("kp_loop_n10_ghz_per_v", ""), ("band_n20", "6.5"), ("band_n10", "8")])
def test_model_row_with_a_garbled_value_fails(tmp_path, name, value):
    with pytest.raises(ValueError, match=name):
        model_loop_row(model_log(tmp_path, dict(MODEL_FIGURES, **{name: value})))


def test_model_row_of_a_failed_or_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="r_n20_kohm"):
        model_loop_row(model_log(tmp_path, extra="r_n20_kohm = 0.5\n"))
    with pytest.raises(ValueError, match="failed"):
        model_loop_row(model_log(tmp_path, extra="model bench failed: no operating point\n"))
    with pytest.raises(FileNotFoundError):
        model_loop_row(tmp_path / "none" / "command.log")


def test_written_rows_read_back(tmp_path):
    row = model_loop_row(model_log(tmp_path))
    path = tmp_path / "loop_parameters.csv"
    write_loop_parameters(path, {"tt": row, "ss": dict(row, r_ohm=512.5)}, "# generated by a test")
    assert path.read_text().splitlines()[0] == "# generated by a test"
    assert read_loop_parameters(path, "tt") == pytest.approx(row)
    assert read_loop_parameters(path, "ss")["r_ohm"] == 512.5
    with pytest.raises(ValueError):
        write_loop_parameters(path, {"tt": row}, "generated by a test")


# the committed tables

@pytest.mark.parametrize("name", CORNER_NAMES)
def test_committed_corners_load(name):
    corner = load_corner(TABLES, name)
    assert corner.table.bands == 8
    assert corner.limits[0] < corner.preset_level < corner.limits[1]

    # bands rise, and the reach lies above band 7's top inside the range
    presets = [corner.preset_frequency(band) for band in range(8)]
    assert presets == sorted(presets)
    assert corner.reach > corner.span(7)[1]
    assert corner.table.frequency(7, corner.floor) == pytest.approx(corner.reach)

    # every mode's target lies in some band at 250 MHz
    for mode in (10, 12, 16, 20):
        assert any(corner.span(band)[0] <= mode * 250e6 <= corner.span(band)[1] for band in range(8))


def test_corner_with_a_missing_figure_fails(tmp_path):
    for name in ("vco_tt.csv", "loop_parameters.csv"):
        (tmp_path / name).write_text((TABLES / name).read_text())
    figures = (TABLES / "vco_tt_figures.txt").read_text()
    write(tmp_path / "vco_tt_figures.txt", "\n".join(line for line in figures.splitlines()
                                                      if not line.startswith("reach_ghz")))
    with pytest.raises(ValueError):
        load_corner(tmp_path, "tt")
    with pytest.raises(FileNotFoundError):
        load_corner(tmp_path, "ss")


def first_line(path):
    return path.read_text().splitlines()[0]


def test_committed_inputs_name_their_generator():
    for name in CORNER_NAMES:
        stamp = f"# generated by tests/cases/band_tables/generate.sh {name} (vco bench, schematic)"
        for path in (TABLES / f"vco_{name}.csv", TABLES / f"vco_{name}_figures.txt"):
            assert first_line(path) == stamp
        model = first_line(TABLES / f"model_{name}_figures.txt")
        assert model == f"# generated by tests/cases/band_tables/generate_loop.py from the model bench at {name} (schematic)"
    assert first_line(TABLES / "loop_parameters.csv") == (
        "# generated by tests/cases/band_tables/generate_loop.py from the model bench at tt, ss, ff and ss_cold (schematic)")


def test_committed_loop_parameters_follow_the_model_figures():
    for name in CORNER_NAMES:
        expected = model_loop_row(TABLES / f"model_{name}_figures.txt")
        assert read_loop_parameters(TABLES / "loop_parameters.csv", name) == pytest.approx(expected, rel=1e-5)


# cocotb results

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="results"><testsuite name="all" package="all">
<testcase name="cold_start_tt_n10" classname="logic_cases" time="1.0"><properties/></testcase>
<testcase name="restart_tt" classname="logic_cases" time="1.0"><failure message="no lock after restart"/></testcase>
<testcase name="fb_jitter_tt" classname="logic_cases" time="1.0"><error message="SimTimeoutError"/></testcase>
<testcase name="power_down" classname="logic_cases" time="1.0"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_results_name_each_failure(tmp_path):
    results = read_results(write(tmp_path / "results.xml", RESULTS))
    assert results == {"cold_start_tt_n10": None, "restart_tt": "no lock after restart",
                       "fb_jitter_tt": "SimTimeoutError", "power_down": "skipped"}


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_results(tmp_path / "none.xml")
    with pytest.raises(ValueError):
        read_results(write(tmp_path / "cut.xml", RESULTS[:200]))
    with pytest.raises(ValueError):
        read_results(write(tmp_path / "other.xml", "<report><testcase name='a'/></report>"))


# the loop parameters' generator

def loop_generator(monkeypatch, folder):
    monkeypatch.syspath_prepend(str(TABLES))
    import generate_loop
    monkeypatch.setattr(generate_loop, "HERE", folder)
    return generate_loop


def test_loop_generator_takes_only_generated_figures(tmp_path, monkeypatch):
    generator = loop_generator(monkeypatch, tmp_path)
    runs = tmp_path / "runs"
    stamp = "# generated by tests/cases/band_tables/generate_loop.py from the model bench at {} (schematic)\n"
    write(tmp_path / "model_tt_figures.txt", stamp.format("tt") + "cpu_s = 1\n")
    assert generator.figures_of(runs, "tt", ran=False) == tmp_path / "model_tt_figures.txt"

    # an earlier run in the folder comes first, and a corner run now is read from its run
    log = generator.command_log(runs / "tt", "tt")
    log.parent.mkdir(parents=True)
    write(log, "cpu_s = 2\n")
    assert generator.figures_of(runs, "tt", ran=False) == log
    assert generator.figures_of(runs, "ff", ran=True) == generator.command_log(runs / "ff", "ff")

    # provisional, another corner's or missing figures stop it
    write(tmp_path / "model_ss_cold_figures.txt", "# provisional, not a model bench run\ncpu_s = 1\n")
    write(tmp_path / "model_ss_figures.txt", stamp.format("tt") + "cpu_s = 1\n")
    for corner in ("ss_cold", "ss", "ff"):
        with pytest.raises(SystemExit):
            generator.figures_of(runs, corner, ran=False)


# listed misses of the logic bench

def test_listed_misses_read_back(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\ncase_a  fails for a reason\ncase_b\tanother reason\n")
    assert read_listed_misses(path) == {"case_a": "fails for a reason", "case_b": "another reason"}


@pytest.mark.parametrize("text", ["case_a\n", "case_a   \n", "case_a one\ncase_a two\n"])
def test_garbled_listed_misses_fail(tmp_path, text):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_listed_misses(path)


def test_missing_listed_misses_fail(tmp_path):
    with pytest.raises(OSError):
        read_listed_misses(tmp_path / "none.txt")


def test_listed_miss_is_kept_apart_from_failures():
    outcome = {"good": None, "bad": "cal_fail never set", "known": "lock flag set"}
    failures, misses = judge_cases(outcome, {"known": "a reason"})
    assert failures == {"bad": "cal_fail never set"}
    assert misses == {"known": "lock flag set"}


def test_listed_miss_that_passes_or_is_gone_is_a_failure():
    failures, misses = judge_cases({"known": None}, {"known": "a reason", "gone": "another"})
    assert set(failures) == {"known", "gone"}
    assert misses == {}


def test_committed_listed_misses_name_cases():
    names = read_listed_misses(ROOT / "tests" / "cases" / "logic_listed_misses.txt")
    source = (ROOT / "benches" / "logic_cases.py").read_text()
    assert all(f'@register("{name}"' in source for name in names)
