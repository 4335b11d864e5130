import shutil
from pathlib import Path

import pytest

from bunsync import rtl
from bunsync.rtl import LogicError, reset_test, run_testbench, unknown_outputs

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
RESET_TB = ROOT / "tests" / "rtl" / "reset_tb.sv"
SMOKE_TB = ROOT / "tests" / "rtl" / "smoke_tb.sv"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog missing")


# parsing

def test_reads_count():
    assert unknown_outputs("20 ns after reset: 0 unknown output bits\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize(
    "text",
    ["", "unknown_outputs = \n", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n",
     "unknown outputs = 0\n"],
    ids=["empty", "no-number", "garbled", "twice", "misspelt"],
)
def test_garbled_output_fails(text):
    with pytest.raises(LogicError):
        unknown_outputs(text)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl.shutil, "which", lambda name: None)
    with pytest.raises(LogicError, match="missing tool"):
        run_testbench(RESET_TB, rtl.rtl_sources(RTL), tmp_path)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(LogicError):
        rtl.rtl_sources(tmp_path)


# runs in icarus

@needs_icarus
def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_test(tmp_path, rtl.rtl_sources(RTL), RESET_TB) == 0


@needs_icarus
def test_planted_reset_fault_is_caught(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    sequencer = copy / "bunsync_seq.sv"
    text = sequencer.read_text()
    removed = "      band             <= 3'd4;\n"
    assert text.count(removed) == 1
    # band loses its reset, and the disabled sequencer never assigns it
    planted = "// deliberate test bug: band has no reset\n" + text.replace(removed, "")
    sequencer.write_text(planted)
    assert reset_test(tmp_path / "run", rtl.rtl_sources(copy), RESET_TB) == 3


@needs_icarus
def test_compile_error_fails(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    (copy / "broken.sv").write_text("module broken (input logic a\nendmodule\n")
    with pytest.raises(LogicError, match="iverilog exited"):
        reset_test(tmp_path / "run", rtl.rtl_sources(copy), RESET_TB)


@needs_icarus
def test_unfinished_run_fails(tmp_path):
    bench = tmp_path / "stuck_tb.sv"
    bench.write_text("module stuck_tb; initial $display(\"unknown_outputs = 0\"); endmodule\n")
    with pytest.raises(LogicError, match="finish"):
        run_testbench(bench, [], tmp_path)


@needs_icarus
def test_smoke_sequences(tmp_path):
    text = run_testbench(SMOKE_TB, rtl.rtl_sources(RTL), tmp_path)
    assert "failures = 0" in text.splitlines()
    assert "FAIL" not in text


REFMON_TB = ROOT / "tests" / "rtl" / "refmon_tb.sv"


@needs_icarus
def test_refmon_trips_by_fourth_edge_and_holds_with_jitter(tmp_path):
    text = run_testbench(REFMON_TB, rtl.rtl_sources(RTL), tmp_path)
    assert "failures = 0" in text.splitlines()
    assert "FAIL" not in text
    assert text.count("lost on fb_clk edge") == 6


@needs_icarus
def test_refmon_without_the_steady_rule_is_late(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    monitor = copy / "bunsync_refmon.sv"
    text = monitor.read_text()
    rule = "empty && (steady || empty_last)"
    assert text.count(rule) == 1
    monitor.write_text(text.replace(rule, "empty && empty_last"))
    printed = run_testbench(REFMON_TB, rtl.rtl_sources(copy), tmp_path / "run")
    assert "FAIL stop low, fb_clk 1 ps after: lost by the fourth fb_clk edge" in printed
    assert "failures = 0" not in printed.splitlines()


CALFAIL_TB = ROOT / "tests" / "rtl" / "calfail_tb.sv"


@needs_icarus
def test_calfail_waits_while_the_count_error_shrinks(tmp_path):
    text = run_testbench(CALFAIL_TB, rtl.rtl_sources(RTL), tmp_path)
    assert "failures = 0" in text.splitlines()
    assert "FAIL" not in text
    assert text.count("pass ") == 15


@needs_icarus
@pytest.mark.parametrize("old, new, message", [
    ("window_error < best", "window_error <= best", "stuck error: cal_fail after window 6 (0)"),
    ("stall <= stall + 1'b1;", "stall <= stall;", "stuck error: cal_fail after window 6 (0)"),
    ("end else if (window_error != '0 && !stall_full) begin", "end else if (!stall_full) begin",
     "exact windows: no cal_fail before the limit (7)"),
], ids=["equal-error-counts-as-progress", "stall-never-counts", "exact-windows-stall"])
def test_planted_calfail_faults_are_caught(tmp_path, old, new, message):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    sequencer = copy / "bunsync_seq.sv"
    text = sequencer.read_text()
    assert text.count(old) == 1
    sequencer.write_text(text.replace(old, new))
    printed = run_testbench(CALFAIL_TB, rtl.rtl_sources(copy), tmp_path / "run")
    assert f"FAIL {message}" in printed
    assert "failures = 0" not in printed.splitlines()
