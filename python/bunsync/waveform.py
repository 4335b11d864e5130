import io
import re
from pathlib import Path

import numpy as np

DONE_MARKER = "bunsync: analysis done"

# failure phrases, searched because ngspice can exit with status 0 after an abort
_FAILURE = re.compile(
    r"simulation\(s\) aborted|timestep too small|doanalyses|\berrors?\b|\bcannot\b",
    re.IGNORECASE,
)

_STOP_TOLERANCE = 1e-6


class SimulationError(Exception):
    pass


def _read_text(path, what):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise SimulationError(f"{what} {path} is missing") from None
    except OSError as exc:
        raise SimulationError(f"{what} {path} cannot be read: {exc}") from None
    if not text.strip():
        raise SimulationError(f"{what} {path} is empty")
    return text


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, stop=None):
    text = _read_text(path, "wrdata file")

    # header
    lines = text.lstrip().split("\n", 1)
    names = lines[0].split()
    body = lines[1] if len(lines) > 1 else ""
    if all(_is_number(name) for name in names):
        raise SimulationError(f"{path}: the first line holds no vector names (set wr_vecnames)")
    if len(names) < 2:
        raise SimulationError(f"{path}: the header names no vectors besides the scale")
    if len(set(names)) != len(names):
        raise SimulationError(f"{path}: repeated vector names in the header (set wr_singlescale)")
    if not body.strip():
        raise SimulationError(f"{path}: header only, no data rows")

    # rows
    try:
        data = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable data, the file may be truncated ({exc})") from None
    if data.shape[1] != len(names):
        raise SimulationError(
            f"{path}: {data.shape[1]} data columns under {len(names)} vector names"
        )
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise SimulationError(f"{path}: data row {int(np.argmin(finite)) + 1} holds NaN or infinity")

    # scale
    time = data[:, 0]
    step = np.diff(time)
    if (step < 0).any():
        raise SimulationError(f"{path}: the scale decreases at data row {int(np.argmax(step < 0)) + 2}")
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    time = data[:, 0]
    if stop is not None and time[-1] < stop * (1 - _STOP_TOLERANCE):
        raise SimulationError(
            f"{path}: the data ends at {time[-1]:.6g}, short of {stop:.6g} (analysis ended early)"
        )

    vectors = {name: data[:, column].copy() for column, name in enumerate(names)}
    vectors["time"] = vectors[names[0]]
    return vectors


def check_log(path):
    text = _read_text(path, "log")

    # bench titles and echo text must avoid the failure words, because the whole log is searched
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        found = _FAILURE.search(line)
        if found:
            raise SimulationError(f"{path}:{number}: ngspice reported {found.group(0)!r}: {line.strip()}")
        if line.strip() == DONE_MARKER:
            done = True

    if not done:
        raise SimulationError(f"{path}: no '{DONE_MARKER}' line, so the control block did not finish")
