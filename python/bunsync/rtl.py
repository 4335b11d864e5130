"""Icarus runs of the controller's SystemVerilog testbenches."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .blocks import project_file

_UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)
_FINISHED = re.compile(r"\$finish called")


class LogicError(Exception):
    pass


def rtl_sources(folder=None):
    """The controller's modules, from the project's rtl folder unless another is given."""
    folder = Path(folder) if folder is not None else Path.cwd() / "rtl"
    sources = sorted(folder.glob("*.sv"))
    if not sources:
        raise LogicError(f"no SystemVerilog sources in {folder}")
    return sources


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"missing tool: {name}")
    return path


def run_testbench(testbench, sources, folder, timeout=600):
    """Compiles with iverilog -g2012, runs with vvp and returns what the testbench printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{Path(testbench).stem}.vvp"
    log = folder / f"{Path(testbench).stem}.log"

    compile_command = [_tool("iverilog"), "-g2012", "-o", str(image), str(testbench)]
    compile_command += [str(source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"iverilog exited {compiled.returncode} on {testbench}, see {log}")

    try:
        ran = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran past {timeout} s on {testbench}") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited {ran.returncode} on {testbench}, see {log}")
    if not _FINISHED.search(ran.stdout):
        raise LogicError(f"{testbench} did not reach $finish, see {log}")
    return ran.stdout


def unknown_outputs(text):
    """The count that the reset testbench prints, which must appear exactly once."""
    found = _UNKNOWN.findall(text)
    if len(found) != 1:
        raise LogicError(f"expected one unknown_outputs line, found {len(found)}")
    return int(found[0])


def reset_test(folder, sources=None, testbench=None):
    """Output bits left unknown after reset, with every clock running."""
    sources = rtl_sources() if sources is None else [Path(source) for source in sources]
    testbench = project_file("tests", "rtl", "reset_tb.sv") if testbench is None else testbench
    return unknown_outputs(run_testbench(testbench, sources, folder))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/reset"
    print(f"unknown_outputs = {reset_test(folder)}")
