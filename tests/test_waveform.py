from pathlib import Path

import numpy as np
import pytest

from bunsync.waveform import SimulationError, check_log, read_wrdata

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text, name="case.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# wrdata

def test_reads_ngspice_output():
    data = read_wrdata(CASES / "rc_step.wrdata")
    assert set(data) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert len(data["time"]) == 12
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(4.28e-12)
    assert data["v(in)"][1] == pytest.approx(7.0e-4)
    assert data["i(v1)"][1] == pytest.approx(-6.99650175e-07)


def test_duplicate_time_points_keep_first(tmp_path):
    path = write(tmp_path, "time v(a)\n0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    data = read_wrdata(path)
    np.testing.assert_array_equal(data["time"], [0, 1e-12, 2e-12])
    np.testing.assert_array_equal(data["v(a)"], [0.1, 0.2, 0.4])


def test_stop_reached_within_tolerance(tmp_path):
    path = write(tmp_path, "time v(a)\n0 0\n1e-9 1\n2e-9 1\n")
    assert read_wrdata(path, stop=2e-9)["time"][-1] == 2e-9
    assert read_wrdata(path, stop=2e-9 * (1 + 1e-7))["v(a)"][-1] == 1


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        "time v(a) v(b)\n",
        "0 0.1\n1e-12 0.2\n",
        "time\n0\n1e-12\n",
        "time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5\n",
        "time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5 4.1e\n",
        "time v(a) v(b)\n0 0.1 0.2\n1e-12 nan 0.4\n",
        "time v(a)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n",
    ],
    ids=[
        "empty",
        "blank",
        "header-only",
        "no-header",
        "no-vectors",
        "short-row",
        "cut-number",
        "nan",
        "time-backwards",
    ],
)
def test_bad_wrdata_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        read_wrdata(write(tmp_path, text))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_wrdata(tmp_path / "absent.txt")


def test_early_end_fails(tmp_path):
    path = write(tmp_path, "time v(a)\n0 0\n1e-9 1\n1.5e-9 1\n")
    with pytest.raises(SimulationError, match="ended early"):
        read_wrdata(path, stop=2e-9)


# logs

def test_finished_log_passes():
    check_log(CASES / "tran_done.log")


def test_aborted_log_fails():
    with pytest.raises(SimulationError, match="Timestep too small"):
        check_log(CASES / "tran_aborted.log")


def test_harmless_words_pass(tmp_path):
    text = (
        "Warning: Model issue on line 12\n"
        ".option reltol=1e-4 abstol=1e-12\n"
        "Reference value : 1.00000e-09\n"
        "bunsync: analysis done\n"
    )
    check_log(write(tmp_path, text))


@pytest.mark.parametrize(
    "line",
    [
        "tran simulation(s) aborted",
        "run simulation(s) aborted",
        "Timestep too small; time = 1e-9",
        "doAnalyses: TRAN: failed",
        "Error: no such vector v(fb)",
        "error: unknown subckt",
        "ERROR during setup",
        "Cannot open file vco.sp",
    ],
)
def test_failure_phrases_fail(tmp_path, line):
    path = write(tmp_path, f"Circuit: bench\n{line}\nbunsync: analysis done\n")
    with pytest.raises(SimulationError):
        check_log(path)


@pytest.mark.parametrize(
    "text",
    [
        "Circuit: bench\nNo. of Data Rows : 429\n",
        "Circuit: bench\necho bunsync: analysis done\n",
        "",
    ],
    ids=["no-marker", "marker-as-command", "empty"],
)
def test_unfinished_log_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        check_log(write(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        check_log(tmp_path / "absent.log")
