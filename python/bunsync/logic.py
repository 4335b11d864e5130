import csv
import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .model import BandTable, LoopParameters
from .plant import LoopPlant, load_band_table

MODES = (10, 12, 16, 20)
CORNER_NAMES = ("tt", "ss", "ff", "ss_cold")
SEARCH_WINDOW = 32

LOOP_COLUMNS = ("corner", "icp1_ua", "icp2_ua", "c1_pf", "c2_pf", "r_ohm", "kp_per_v", "overlap_ps",
                "mismatch_pct", "preset_ohm")

# the 5.0 GHz point, where the model bench also estimates jitter
FILTER_MODE = 20
BANDS = 8
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NAMED_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


def _lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} not found")
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def read_figures(path):
    """The 'name = number' lines that a bench printed, first value of each name."""
    figures = {}
    for line in _lines(path, "bench figures"):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match.group(1)} is not finite")
        figures.setdefault(match.group(1), value)
    return figures


def read_loop_parameters(path, corner):
    rows = list(csv.DictReader(_lines(path, "loop parameters")))
    if not rows or tuple(rows[0].keys()) != LOOP_COLUMNS:
        raise ValueError(f"{path}: columns must be {', '.join(LOOP_COLUMNS)}")
    chosen = [row for row in rows if row["corner"] == corner]
    if len(chosen) != 1:
        raise ValueError(f"{path}: {len(chosen)} rows for corner {corner!r}")
    values = {}
    for name in LOOP_COLUMNS[1:]:
        try:
            values[name] = float(chosen[0][name])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: {name} of {corner} is not a number: {chosen[0][name]!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} of {corner} is not finite")
    return values


def _model_figure(lines, path, name):
    found = [match.group(2).strip() for match in map(NAMED_LINE.match, lines) if match and match.group(1) == name]
    if not found:
        raise ValueError(f"{path}: no {name} line")
    if len(found) > 1:
        raise ValueError(f"{path}: {len(found)} {name} lines")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is not finite")
    return value


def model_loop_row(path, modes=MODES):
    """A row of loop parameters from the figures of one model bench run (its command.log).

    R and C2 are taken at N = 20. kp_per_v is kp_loop over the preset frequency of the band
    that each N runs in, averaged over the modes, because the plant scales kp with the band.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model bench log {path} not found")
    lines = path.read_text().splitlines()
    if any(line.startswith("model bench failed") for line in lines):
        raise ValueError(f"{path}: the model bench failed")

    def figure(name):
        return _model_figure(lines, path, name)

    figure("cpu_s")

    presets = [figure(f"f_preset_b{band}_ghz") for band in range(BANDS)]
    ratios = []
    for n in modes:
        band = figure(f"band_n{n}")
        if band != int(band) or not 0 <= band < BANDS:
            raise ValueError(f"{path}: band_n{n} = {band} is not a band")
        ratios.append(figure(f"kp_loop_n{n}_ghz_per_v") / presets[int(band)])
    return {
        "icp1_ua": figure("icp1_ua"),
        "icp2_ua": figure("icp2_ua"),
        "c1_pf": figure("c1_pf"),
        "c2_pf": figure(f"c2_n{FILTER_MODE}_pf"),
        "r_ohm": figure(f"r_n{FILTER_MODE}_kohm") * 1e3,
        "kp_per_v": sum(ratios) / len(ratios),
        "overlap_ps": figure("reset_overlap_ps"),
        "mismatch_pct": figure("pump_mismatch_pct"),
        "preset_ohm": figure("preset_ohm"),
    }


def write_loop_parameters(path, rows, stamp):
    """Writes rows (corner name to model_loop_row's values) under a first line of `stamp`."""
    if not stamp.startswith("# ") or "\n" in stamp:
        raise ValueError("the stamp must be one comment line")
    lines = [stamp, ",".join(LOOP_COLUMNS)]
    for corner, values in rows.items():
        lines.append(",".join([corner] + [f"{values[name]:.6g}" for name in LOOP_COLUMNS[1:]]))
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class Corner:
    name: str
    table: BandTable
    loop: LoopParameters
    preset_level: float
    preset_resistance: float
    kp_ratio: float
    limits: tuple
    floor: float
    reach: float

    def preset_frequency(self, band):
        return float(self.table.frequency(band, self.preset_level))

    def span(self, band):
        """Lowest and highest frequency of a band inside the vctrl limits."""
        grid = np.linspace(*self.limits, 201)
        freq = self.table.frequency(band, grid)
        return float(freq.min()), float(freq.max())

    def plant(self, references, f_ref, n, vctrl, band=4, window=400e-12, start=0.0):
        params = replace(self.loop, f_ref=f_ref, n=n)
        return LoopPlant(params, self.table, references, preset_level=self.preset_level,
                         preset_resistance=self.preset_resistance, window=window, vctrl=vctrl, band=band,
                         kp_ratio=self.kp_ratio, vctrl_limits=self.limits, start=start)


def load_corner(folder, name):
    """A corner's band table (vco bench curve and figures) and loop parameters."""
    folder = Path(folder)
    figures = read_figures(folder / f"vco_{name}_figures.txt")
    missing = [key for key in ("preset_v", "reach_ghz", "reach_vctrl_v") if key not in figures]
    if missing:
        raise ValueError(f"vco figures of {name} lack {', '.join(missing)}")
    floor, reach = figures["reach_vctrl_v"], figures["reach_ghz"] * 1e9
    curve = load_band_table(folder / f"vco_{name}.csv")
    table = load_band_table(folder / f"vco_{name}.csv", reach=(floor, reach))
    limits = (float(curve.vctrl[0]), float(curve.vctrl[-1]))
    if not limits[0] <= figures["preset_v"] <= limits[1]:
        raise ValueError(f"preset level {figures['preset_v']} V of {name} lies outside its curve")

    values = read_loop_parameters(folder / "loop_parameters.csv", name)
    loop = LoopParameters(f_ref=250e6, n=20, icp1=values["icp1_ua"] * 1e-6, icp2=values["icp2_ua"] * 1e-6,
                          c1=values["c1_pf"] * 1e-12, c2=values["c2_pf"] * 1e-12, r=values["r_ohm"],
                          kv=float(curve.slope(7, figures["preset_v"])),
                          kp=values["kp_per_v"] * curve.frequency(7, figures["preset_v"]),
                          reset_overlap=values["overlap_ps"] * 1e-12, mismatch=values["mismatch_pct"] / 100)
    return Corner(name=name, table=table, loop=loop, preset_level=figures["preset_v"],
                  preset_resistance=values["preset_ohm"], kp_ratio=values["kp_per_v"], limits=limits,
                  floor=floor, reach=reach)


def search_bands(preset_frequencies, target, window=SEARCH_WINDOW, slack=1.0):
    """Bands that a count search may end on: those whose count at the preset frequency lies
    within `slack` counts of the nearest to the window length."""
    freq = np.asarray(preset_frequencies, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or not np.isfinite(freq).all() or (freq <= 0).any():
        raise ValueError("preset frequencies must be a list of positive numbers")
    if not target > 0:
        raise ValueError(f"target must be positive, got {target!r}")
    distance = np.abs(window * freq / target - window)
    return [int(band) for band in np.flatnonzero(distance <= distance.min() + slack)]


def search_outcomes(preset_frequencies, target, window=SEARCH_WINDOW, start=4):
    """Every band that the sequencer's binary search can end on.

    A window counts floor or ceil of the fb_clk cycles it spans, depending on where the edges
    fall, so each count is taken both ways and every path of the search is followed. The rules
    are those of bunsync_seq: an exact count ends the search, the bracketing band with the
    nearer count wins, and a tie goes to the upper band.
    """
    freq = np.asarray(preset_frequencies, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or not np.isfinite(freq).all() or (freq <= 0).any():
        raise ValueError("preset frequencies must be a list of positive numbers")
    if not target > 0:
        raise ValueError(f"target must be positive, got {target!r}")
    bands = freq.size
    ends = set()

    def readings(band):
        cycles = window * freq[band] / target
        return sorted({int(np.floor(cycles)), int(np.ceil(cycles))})

    def follow(band, lower, upper, below, above):
        for count in readings(band):
            if count == window:
                ends.add(band)
                continue
            low, high, under, over = lower, upper, below, above
            if count < window:
                low, under = band + 1, count
            else:
                high, over = band, count
            if low == high:
                if low == 0:
                    ends.add(0)
                elif high == bands:
                    ends.add(bands - 1)
                elif window - under < over - window:
                    ends.add(low - 1)
                else:
                    ends.add(high)
            else:
                follow((low + high) // 2, low, high, under, over)

    follow(min(start, bands - 1), 0, bands, None, None)
    return sorted(ends)


def read_results(path):
    """Cases of a cocotb results file: name to None for a pass, else the failure's message."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"results file {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a results file ({error})") from None
    cases = root.findall(".//testcase")
    if root.tag not in ("testsuites", "testsuite"):
        raise ValueError(f"{path}: not a results file (root {root.tag})")
    results = {}
    for case in cases:
        name = case.get("name")
        if not name:
            raise ValueError(f"{path}: a case without a name")
        problems = case.findall("failure") + case.findall("error")
        skipped = case.findall("skipped")
        if problems:
            message = problems[0].get("message") or (problems[0].text or "").strip() or "failed"
            results[name] = message.splitlines()[0] if message else "failed"
        elif skipped:
            results[name] = "skipped"
        else:
            results[name] = None
    return results


def read_listed_misses(path):
    """Cases that fail and stay in the bench as listed misses, each with its reason.

    One case a line: its name, then the reason. Blank lines and lines from # are skipped. A line
    with no reason, or a name listed twice, fails.
    """
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise ValueError(f"{path}:{number}: a listed miss needs a case name and a reason")
        if parts[0] in misses:
            raise ValueError(f"{path}:{number}: {parts[0]} is listed twice")
        misses[parts[0]] = parts[1].strip()
    return misses


def judge_cases(outcome, listed):
    """Failures and listed misses of a run of the cases.

    outcome maps each case to None (passed) or its failure message. A listed case that fails is a
    listed miss, not a failure. A listed case that passed, or one that the run does not hold, is a
    failure, so that the list never outlives its cases.
    """
    failures, misses = {}, {}
    for name, reason in listed.items():
        if name not in outcome:
            failures[name] = f"listed as a miss ({reason}) but no such case ran"
    for name, message in outcome.items():
        if name in listed:
            if message is None:
                failures[name] = "listed as a miss but passed: take it off the list"
            else:
                misses[name] = message
        elif message is not None:
            failures[name] = message
    return failures, misses
