from pathlib import Path

import pytest

from bunsync.logic import (CORNER_NAMES, load_corner, read_figures, read_loop_parameters, read_results,
                           search_bands, search_outcomes)

TABLES = Path(__file__).parent / "cases" / "band_tables"

LOOP_HEADER = "corner,icp_ua,c1_pf,c2_pf,r_ohm,kp_per_v,overlap_ps,preset_ohm\n"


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
    path = write(tmp_path / "p.csv", "# typed in\n" + LOOP_HEADER + "tt,-105,200,11.2,530,-4.9,54,30\n"
                                                                     "ss,-90,230,12.9,706,-3.5,77,38\n")
    assert read_loop_parameters(path, "ss")["r_ohm"] == 706
    assert read_loop_parameters(path, "tt")["icp_ua"] == -105


@pytest.mark.parametrize("text", [
    LOOP_HEADER + "tt,-105,200,11.2,530,-4.9,54,30\n",
    LOOP_HEADER + "ss,-90,230,12.9,x,-3.5,77,38\n",
    LOOP_HEADER + "ss,-90,230,12.9,706,-3.5,77,38\nss,-90,230,12.9,706,-3.5,77,38\n",
    LOOP_HEADER.replace("r_ohm", "r_kohm") + "ss,-90,230,12.9,0.7,-3.5,77,38\n",
    "",
])
def test_garbled_loop_parameters_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_loop_parameters(write(tmp_path / "p.csv", text), "ss")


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
