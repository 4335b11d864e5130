import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CLOCKS = ("ref_clk", "cfg_clk", "fb_clk")
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (\w+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
END_LINE = re.compile(r"^end (\w+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$")
COMMITTED_LINE = re.compile(r"^controller_power_mw\s*=\s*(\S+)\s*$")

ROUTE_METRIC = "detailedroute__route__drc_errors"
CELLS_METRIC = "finish__design__instance__count__stdcell"
CELL_AREA_METRIC = "finish__design__instance__area__stdcell"
CORE_AREA_METRIC = "finish__design__core__area"


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} not found")
    return path.read_text()


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: {text!r} is not finite")
    return value


def parse_slacks(text, corner):
    """{(check, clock): slack in ns} from one corner's slack report, which must end with 'end CORNER'."""
    slacks = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise ValueError(f"line {number} after the end of the {corner} report: {line!r}")
        end = END_LINE.match(line)
        if end:
            if end.group(1) != corner:
                raise ValueError(f"the report ends for corner {end.group(1)}, not {corner}")
            ended = True
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ValueError(f"line {number} of the {corner} report is not understood: {line!r}")
        found_corner, check, clock, value = match.groups()
        if found_corner != corner:
            raise ValueError(f"line {number} is for corner {found_corner} in the {corner} report")
        if (check, clock) in slacks:
            raise ValueError(f"{check} slack of {clock} given twice in the {corner} report")
        slacks[(check, clock)] = _number(value, f"{corner} {check} {clock}")
    if not ended:
        raise ValueError(f"the {corner} report has no end line, so the timing run stopped early")
    missing = [f"{check} {clock}" for check in CHECKS for clock in CLOCKS if (check, clock) not in slacks]
    if missing:
        raise ValueError(f"the {corner} report has no slack for: " + ", ".join(missing))
    return slacks


def read_slacks(folder):
    """{(corner, check, clock): slack in ns} for the slow and the fast corner of a flow run."""
    slacks = {}
    for corner in CORNERS:
        text = _text(Path(folder) / f"{corner}.rpt", f"{corner} slack report")
        for (check, clock), value in parse_slacks(text, corner).items():
            slacks[(corner, check, clock)] = value
    return slacks


def worst_slack(slacks, check):
    """The worst slack of one check over both corners and every clock, in ns."""
    values = [value for (corner, found, clock), value in slacks.items() if found == check]
    if not values:
        raise ValueError(f"no {check} slack")
    return min(values)


def parse_power(text):
    """Total power in mW from an OpenSTA report_power table."""
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ValueError(f"expected one Total row in the power report, found {len(totals)}")
    internal, switching, leakage, total = (_number(value, "power") for value in totals[0].groups())
    if total <= 0:
        raise ValueError(f"total power {total} W is not positive")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError("the power report's total is not the sum of its parts")
    return total * 1e3


def read_power(path):
    return parse_power(_text(path, "power report"))


def _metrics(path):
    try:
        metrics = json.loads(_text(path, "flow metrics"))
    except json.JSONDecodeError as error:
        raise ValueError(f"flow metrics {path} unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"flow metrics {path} hold no table")
    return metrics


def _metric(metrics, name, path):
    if name not in metrics:
        raise ValueError(f"{name} missing from {path}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} in {path} is not a number: {value!r}")
    return value


def read_route_violations(path):
    """The detailed router's count of violations left after its last iteration."""
    value = _metric(_metrics(path), ROUTE_METRIC, path)
    if value < 0 or value != int(value):
        raise ValueError(f"{ROUTE_METRIC} in {path} is not a count: {value!r}")
    return int(value)


def read_design(path):
    """Cell count (without fill), cell area and core area in um2 from the final metrics."""
    metrics = _metrics(path)
    return {
        "cells": int(_metric(metrics, CELLS_METRIC, path)),
        "cell_area_um2": float(_metric(metrics, CELL_AREA_METRIC, path)),
        "core_area_um2": float(_metric(metrics, CORE_AREA_METRIC, path)),
    }


def parse_committed_power(text):
    """controller_power_mw from the committed file, whose first line must say that it is generated."""
    lines = text.splitlines()
    if not lines or "generated" not in lines[0].lower():
        raise ValueError("the committed controller power does not start with its generator line")
    values = [COMMITTED_LINE.match(line.strip()) for line in lines[1:]]
    values = [match.group(1) for match in values if match]
    if len(values) != 1:
        raise ValueError(f"expected one controller_power_mw line, found {len(values)}")
    value = _number(values[0], "committed controller_power_mw")
    if value <= 0:
        raise ValueError(f"committed controller_power_mw {value} is not positive")
    return value


def stale(committed, fresh, tolerance=0.10):
    """True when the committed figure lies more than the tolerance from the fresh one."""
    return abs(committed - fresh) > tolerance * fresh


def write_committed_power(path, power_mw, source):
    text = (f"# generated by flow/controller_power.py (make controller-power) from {source}; do not edit\n"
            f"controller_power_mw = {power_mw:.4f}\n")
    Path(path).write_text(text)
    return text
