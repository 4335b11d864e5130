"""Cells of the ASAP7 standard-cell library, as netlists that ngspice reads."""

import os
import re
from pathlib import Path


def library_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set, so the ASAP7 cell netlists cannot be found")
    return Path(root) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


def cell_netlist(name, path=None):
    """The cell's subcircuit with its parasitic sub-blocks.

    The library names its FinFETs M, which ngspice gives to its built-in
    MOSFETs, so they are renamed N to reach the OSDI BSIM-CMG model, and
    their drawn width goes, since that model sizes by nfin alone.
    """
    path = Path(path) if path else library_netlist()
    if not path.is_file():
        raise FileNotFoundError(f"kit netlist not found: {path}")

    lines = path.read_text().splitlines()
    start = None
    for index, line in enumerate(lines):
        if line.strip() == f"* Design:\t{name}" or line.strip() == f"* Design: {name}":
            start = index
            break
    if start is None:
        raise ValueError(f"cell {name} is not in {path}")

    body = []
    for line in lines[start:]:
        body.append(line)
        if line.lower().startswith(".ends") and body_has_top(body, name):
            break
    else:
        raise ValueError(f"cell {name} in {path} has no .ends")

    text = []
    for line in body:
        if line.startswith("M"):
            line = "N" + line[1:]
            line = re.sub(r"\sW=\S+", "", line)
        line = re.sub(r"\s\$[XY]=\S+", "", line)
        text.append(line)
    return "\n".join(text) + "\n"


def body_has_top(body, name):
    return any(line.lower().startswith(f".subckt {name.lower()} ") for line in body)
