"""Batch ngspice runs for the command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .waveform import SimulationError, check_log

DONE = "echo bunsync: analysis done"

# start of every batch control block: one thread a run, plain wrdata columns
CONTROL = """.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""

# a transient that stopped part way, as against one whose operating point failed
_STOPPED_ON_STEP = re.compile(r"timestep too small; time\s*=", re.IGNORECASE)
_NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed|"
                                 r"initial timepoint: trouble with node", re.IGNORECASE)


def run(deck, name, folder):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}, see {log}")
    check_log(log)
    return log


def stopped_on_step(log):
    """Whether the log shows a transient stopped part way by too small a time step."""
    return bool(_STOPPED_ON_STEP.search(Path(log).read_text(errors="replace")))


def operating_point_failed(text):
    """Whether an ngspice log shows that the operating point was not found."""
    if not isinstance(text, str):
        raise TypeError("the log must be text")
    return bool(_NO_OPERATING_POINT.search(text))


def run_refined(deck_at, name, folder, steps):
    """Runs deck_at(step) at each step bound in turn until a run does not stop on its time step.

    Other failures, the operating point's among them, are raised as they are.
    """
    steps = list(steps)
    if not steps or sorted(steps, reverse=True) != steps or len(set(steps)) != len(steps):
        raise ValueError(f"step bounds must fall from one run to the next, got {steps}")
    for step, finer in zip(steps, steps[1:] + [None]):
        try:
            return run(deck_at(step), name, folder)
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if finer is None or not log.is_file() or not stopped_on_step(log):
                raise
        print(f"{name}: time step too small at {step * 1e12:g} ps, run again at {finer * 1e12:g} ps")


def run_all(jobs, folder, parallel=2):
    """Runs (name, deck) pairs, at most `parallel` at a time, and fails on the first error."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(run, deck, name, folder) for name, deck in jobs]
        return [future.result() for future in futures]


def signoff_inputs():
    """The corner's header and cell netlist that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.read_text().strip():
        raise SimulationError(f"empty cell netlist {netlist}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": netlist,
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }
