#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from bunsync.logic import judge_cases, read_listed_misses, read_results  # noqa: E402

TOPLEVEL = "bunsync_ctrl"
MODULE = "logic_cases"
GROUPS = 4
LISTED_MISSES = ROOT / "tests" / "cases" / "logic_listed_misses.txt"

# wall time of one group of cases on a loaded machine; a group still running then is killed
# and its unfinished cases count as failures
GROUP_TIMEOUT = 900


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def case_names():
    import logic_cases
    return list(logic_cases.CASES)


def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no SystemVerilog sources under rtl/")

    # the synchroniser is replaced by a model that resolves late changes either way
    sources = [source for source in sources if source.name != "bunsync_sync.sv"] + [BENCHES / "logic_sync.sv"]
    runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", always=True,
                 timescale=("1ps", "1fs"), log_file=folder / "build.log")


def run_group(folder, names):
    """One simulator run of some cases (in a child process of the bench)."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    pattern = r"\.(" + "|".join(re.escape(name) for name in names) + r")$"
    runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog", build_dir=folder.parent / "sim_build", test_dir=folder,
                results_xml=str(folder / "results.xml"), test_filter=pattern,
                extra_env={"BUNSYNC_ROOT": str(ROOT)}, log_file=folder / "sim.log")


def launch(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(BENCHES / "logic.py"), "--group", str(folder), *names]
    with open(folder / "group.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=GROUP_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return f"killed after {GROUP_TIMEOUT} s"
    return None


def results_of(folder, names, stopped):
    try:
        found = read_results(folder / "results.xml")
    except (FileNotFoundError, ValueError) as error:
        found = {}
        stopped = stopped or str(error)
    outcome = {}
    for name in names:
        if name in found:
            outcome[name] = found[name]
        else:
            outcome[name] = f"no result ({stopped or 'the simulation stopped before this case'})"
    return outcome


def cocotb_cases(folder):
    """Every case's failure message, None for a pass; raises only where no case can run."""
    names = case_names()
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        return {name: "missing tool: iverilog or vvp" for name in names}, False
    try:
        build(folder)
    except BaseException as error:
        if isinstance(error, KeyboardInterrupt):
            raise
        return {name: f"the RTL does not compile ({error!r}, see {folder / 'build.log'})" for name in names}, False

    groups = [names[index::GROUPS] for index in range(GROUPS)]
    with ThreadPoolExecutor(max_workers=GROUPS) as pool:
        stops = list(pool.map(lambda pair: launch(folder / f"group{pair[0]}", pair[1]), enumerate(groups)))
    outcome = {}
    for index, (names_in_group, stopped) in enumerate(zip(groups, stops)):
        outcome.update(results_of(folder / f"group{index}", names_in_group, stopped))
    return {name: outcome[name] for name in names}, True


def reset_outputs(folder):
    from bunsync.rtl import reset_test
    return reset_test(folder / "reset")


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    broken = []

    print("logic bench: controller RTL in Icarus under cocotb, closed around the large-signal loop model "
          "with the committed band tables (model)")
    try:
        outcome, ran = cocotb_cases(folder)
    except ImportError as error:
        outcome, ran = {"cocotb": f"cannot import the cases ({error})"}, False
    if not ran:
        broken.append("the cases could not run")

    try:
        listed = read_listed_misses(LISTED_MISSES)
    except (OSError, ValueError) as error:
        listed = {}
        broken.append(f"listed misses: {error}")
    failed, misses = judge_cases(outcome, listed)
    for name, message in failed.items():
        print(f"failed: {name}: {message}")
    for name, message in misses.items():
        print(f"listed miss: {name}: {message} (listed: {listed[name]})")
    print(f"cases = {len(outcome)}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {len(failed)}")

    try:
        unknown = reset_outputs(folder)
    except Exception as error:
        broken.append(f"reset test: {error}")
    else:
        print(f"unknown_outputs = {unknown}")

    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if broken:
        print("logic bench failed: " + "; ".join(broken), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--group", type=Path)
    parser.add_argument("names", nargs="*")
    arguments = parser.parse_args()
    if arguments.group is not None:
        run_group(arguments.group, arguments.names)
    else:
        main()
