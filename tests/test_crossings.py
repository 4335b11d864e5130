import pytest

from bunsync.crossings import RunError, main, read_run


def write_run(folder, status=0, cpu="cpu_s 1.25 0.5", log=""):
    folder.mkdir(parents=True)
    if status is not None:
        (folder / "status").write_text(f"{status}\n")
    if cpu is not None:
        (folder / "cpu").write_text(cpu + "\n")
    if log is not None:
        (folder / "sim.log").write_text(log)
    return folder


PFD = "pfd slow_cold: reset_ps=51.371, overlap_ps=-4.5e1, pump_power_uw=.25\nNot a sign-off. Schematic of pfd\n"
VCO_MET = ("vco ss: fmin_ghz=0.94, fmax_ghz=6.94, overlap_pct=195.1..380.2\n"
           "row range_low, met on the schematic: 0.94 GHz (at most 2.5) at ss\n"
           "row range_high, met on the schematic: 6.94 GHz (at least 5) at ss\n")
VCO_MISSED = ("vco slow_cold: fmin_ghz=0.94, fmax_ghz=4.8, overlap_pct=195.1..380.2\n"
              "row range_low, met on the schematic: 0.94 GHz (at most 2.5) at slow_cold\n"
              "row range_high, missed on the schematic: 4.8 GHz (at least 5) at slow_cold\n")
DUTY_FAILED = ("duty slow_cold: the command of bench duty exited with 1: duty bench failed: search_band0: "
               "2 whole cycles, the ring hardly runs; see command.log\n"
               "row duty, not measured: 1 of 1 runs gave no value\n")


# known answers

def test_figures_and_cpu(tmp_path):
    run = read_run(write_run(tmp_path / "pfd", log=PFD), "slow_cold", "pfd")
    assert run.figures == {"reset_ps": "51.371", "overlap_ps": "-4.5e1", "pump_power_uw": ".25"}
    assert run.cpu_s == pytest.approx(1.75)
    assert run.result == "ran"


def test_met_rows(tmp_path):
    run = read_run(write_run(tmp_path / "vco", log=VCO_MET), "ss", "vco")
    assert run.figures["overlap_pct"] == "195.1..380.2"
    assert [(name, verdict) for name, verdict, _ in run.rows] == [("range_low", "met"), ("range_high", "met")]
    assert run.result == "met"


def test_missed_row(tmp_path):
    cpu = "Command exited with non-zero status 1\ncpu_s 10 2"
    run = read_run(write_run(tmp_path / "vco", status=1, cpu=cpu, log=VCO_MISSED), "slow_cold", "vco")
    assert run.result == "missed"
    assert run.cpu_s == pytest.approx(12)


def test_shortened_line(tmp_path):
    log = VCO_MET.replace("overlap_pct=195.1..380.2", "overlap_pct=195.1..380.2, f_max_b2_ghz=7.1881 and 44 more")
    run = read_run(write_run(tmp_path / "vco", log=log), "ss", "vco")
    assert run.figures["f_max_b2_ghz"] == "7.1881"
    assert run.more == 44


def test_failed_bench(tmp_path):
    run = read_run(write_run(tmp_path / "duty", status=1, log=DUTY_FAILED), "slow_cold", "duty")
    assert run.result == "failed"
    assert "ring hardly runs" in run.failure
    assert run.figures == {}


def test_other_exit_fails(tmp_path):
    run = read_run(write_run(tmp_path / "pfd", status=2, log=PFD), "slow_cold", "pfd")
    assert run.result == "failed"


# missing or garbled input

@pytest.mark.parametrize("missing", ["status", "cpu", "log"])
def test_missing_file(tmp_path, missing):
    folder = write_run(tmp_path / "pfd", status=None if missing == "status" else 0,
                       cpu=None if missing == "cpu" else "cpu_s 1 1", log=None if missing == "log" else PFD)
    with pytest.raises(RunError):
        read_run(folder, "slow_cold", "pfd")


@pytest.mark.parametrize("log", [
    "",
    "pfd slow_cold: reset_ps=51.371, overl\n",
    "pfd slow_cold: reset_ps=51.371 and more\n",
    "pfd slow_cold: and 3 more\n",
    "pfd slow_cold: reset_ps=nan\n",
    "pfd slow_cold: reset_ps=51.371\npfd slow_cold: reset_ps=52.0\n",
    "pfd ss: reset_ps=51.371\n",
    VCO_MISSED.replace("vco slow_cold", "pfd slow_cold"),
])
def test_garbled_log_with_exit_zero(tmp_path, log):
    with pytest.raises(RunError):
        read_run(write_run(tmp_path / "pfd", log=log), "slow_cold", "pfd")


def test_exit_one_without_cause(tmp_path):
    with pytest.raises(RunError):
        read_run(write_run(tmp_path / "pfd", status=1, log=PFD), "slow_cold", "pfd")


@pytest.mark.parametrize("cpu", ["", "cpu_s x 1", "cpu_s 1 1\ncpu_s 2 2"])
def test_garbled_cpu(tmp_path, cpu):
    with pytest.raises(RunError):
        read_run(write_run(tmp_path / "pfd", cpu=cpu, log=PFD), "slow_cold", "pfd")


@pytest.mark.parametrize("status", ["", "one", "0 1"])
def test_garbled_status(tmp_path, status):
    folder = write_run(tmp_path / "pfd", log=PFD)
    (folder / "status").write_text(status)
    with pytest.raises(RunError):
        read_run(folder, "slow_cold", "pfd")


# the table and the exit status

def collect(tmp_path, runs):
    for (corner, bench), (status, log) in runs.items():
        write_run(tmp_path / corner / bench, status=status, log=log)
    table = tmp_path / "results.md"
    corners = sorted({corner for corner, _ in runs})
    benches = sorted({bench for _, bench in runs})
    code = main([str(tmp_path), "--corners", *corners, "--benches", *benches, "--table", str(table)])
    return code, table.read_text()


def test_all_ran(tmp_path):
    code, text = collect(tmp_path, {("slow_cold", "pfd"): (0, PFD),
                                    ("slow_cold", "vco"): (0, VCO_MET.replace(" ss", " slow_cold"))})
    assert code == 0
    assert text.startswith("Generated by `make crossings`")
    assert "| pfd | reset_ps = 51.371, overlap_ps = -4.5e1, pump_power_uw = .25 | none | ran | slow_cold/pfd | 2 |" in text


@pytest.mark.parametrize("runs", [
    {("slow_cold", "vco"): (1, VCO_MISSED)},
    {("slow_cold", "duty"): (1, DUTY_FAILED)},
])
def test_miss_or_failure_fails(tmp_path, runs):
    code, text = collect(tmp_path, {("slow_cold", "pfd"): (0, PFD), **runs})
    assert code == 1


def test_absent_run_fails(tmp_path):
    write_run(tmp_path / "slow_cold" / "pfd", log=PFD)
    table = tmp_path / "results.md"
    code = main([str(tmp_path), "--corners", "slow_cold", "--benches", "pfd", "cp", "--table", str(table)])
    assert code == 1
    assert "| cp | " in table.read_text() and "unreadable" in table.read_text()


def test_table_names_no_path_of_the_machine(tmp_path):
    failed = DUTY_FAILED.replace("see command.log", f"see {tmp_path}/slow_cold/duty/sim/command.log")
    code, text = collect(tmp_path, {("slow_cold", "pfd"): (0, PFD), ("slow_cold", "duty"): (1, failed)})
    assert code == 1
    assert str(tmp_path) not in text
    assert "see slow_cold/duty/sim/command.log" in text
