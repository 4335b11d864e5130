"""Inputs and figures of the relock bench: the band table from ring runs, the plant's parameters
from block simulations, and the cycle counts of the relock runs."""

import json
import math
from pathlib import Path

import numpy as np

from dataclasses import replace

from . import measure
from .model import BandTable, LoopParameters, _number
from .plant import LoopPlant

HOLD = 16
PHASE_TOLERANCE = 0.01
FREQUENCY_TOLERANCE = 1e-3


# band table

def table_grid(low, preset, high, inner=0.4):
    """Five control voltages: both ends of the usable range, the preset level and one either side.

    The loop locks near the preset level in every mode, so two points lie close to it, each a
    share of the way to its own end of the range. The preset that follows the ring can sit near
    one end, and a step set by the nearer end left the other side too short for a drifted band.
    """
    low, preset, high = (_number(name, value) for name, value in
                         (("low", low), ("preset", preset), ("high", high)))
    if not low < preset < high:
        raise ValueError(f"preset {preset:.4f} V lies outside {low:.4f} to {high:.4f} V")
    return np.array([low, preset - inner * (preset - low), preset, preset + inner * (high - preset), high])


def band_table(grid, curves, presets, preset_index):
    """BandTable of every band from a few whole curves and each band's preset frequency.

    curves maps a band to its frequencies on the grid (at least three bands). Across bands
    at one control voltage the period is fitted as a polynomial in the band code, since the
    band capacitors add to the ring nodes' load in binary steps, and each band's curve is then
    scaled so that it passes through its own measured preset frequency.
    """
    grid = measure._vector("grid", grid)
    measure._increasing("grid", grid)
    presets = measure._vector("presets", presets)
    if (presets <= 0).any():
        raise ValueError("preset frequencies must be positive")
    if int(preset_index) != preset_index or not 0 <= preset_index < grid.size:
        raise ValueError(f"preset_index {preset_index!r} is not a point of the grid")
    if len(curves) < 3:
        raise ValueError(f"{len(curves)} whole curves given, at least 3 needed")
    bands = sorted(int(band) for band in curves)
    if bands[0] < 0 or bands[-1] >= presets.size:
        raise ValueError(f"bands {bands} lie outside 0 to {presets.size - 1}")
    measured = np.array([measure._vector(f"curve of band {band}", curves[band]) for band in bands])
    if measured.shape[1] != grid.size:
        raise ValueError(f"curves hold {measured.shape[1]} points for a grid of {grid.size}")
    if (measured <= 0).any():
        raise ValueError("curve frequencies must be positive")

    order = min(2, len(bands) - 1)
    codes = np.arange(presets.size)
    periods = np.empty((presets.size, grid.size))
    for index in range(grid.size):
        fit = np.polyfit(bands, 1 / measured[:, index], order)
        periods[:, index] = np.polyval(fit, codes)
    if (periods <= 0).any():
        raise ValueError("the fitted period is not positive in every band")
    freq = 1 / periods
    freq *= (presets / freq[:, int(preset_index)])[:, None]
    for row, band in enumerate(bands):
        freq[band] = measured[row] * presets[band] / measured[row, int(preset_index)]

    if (np.diff(freq, axis=1) >= 0).any():
        raise ValueError("a band's frequency does not fall as vctrl rises")
    if (np.diff(freq, axis=0) <= 0).any():
        raise ValueError("a band is not faster than the one below it")
    return BandTable(grid, freq)


def extend_curve(grid, curve, floor=0.2):
    """A curve measured at the inner points of the grid, carried linearly to both ends from its
    outermost two points on each side. At the slow end it is held above `floor` times the last
    measured frequency, so that the curve stays positive and falling."""
    grid = measure._vector("grid", grid)
    measure._increasing("grid", grid)
    curve = np.array(curve, dtype=float)
    if curve.shape != grid.shape or grid.size < 4:
        raise ValueError(f"a curve of {curve.size} points for a grid of {grid.size}, at least 4 needed")
    inner = curve[1:-1]
    if not np.isfinite(inner).all() or (inner <= 0).any() or (np.diff(inner) >= 0).any():
        raise ValueError("the measured points must be positive and fall as vctrl rises")
    low = curve[1] + (curve[2] - curve[1]) / (grid[2] - grid[1]) * (grid[0] - grid[1])
    high = curve[-2] + (curve[-2] - curve[-3]) / (grid[-2] - grid[-3]) * (grid[-1] - grid[-2])
    curve[0], curve[-1] = low, max(high, floor * curve[-2])
    return curve


def ring_window(guess, settle_cycles=5, cycles=4, shortest=0.5e-9):
    """Start of the measurement and stop time of a held-bias ring run whose frequency is
    about `guess`, in cycles of that guess. The start is never earlier than `shortest`."""
    guess = _number("guess", guess)
    if guess <= 0:
        raise ValueError(f"guess must be positive, got {guess!r}")
    if settle_cycles <= 0 or cycles < 2:
        raise ValueError("the run needs a start-up and at least two measured cycles")
    settle = max(shortest, settle_cycles / guess)

    # whole picoseconds, since the deck gives the stop time to five digits
    return settle, math.ceil((settle + cycles / guess) * 1e12) * 1e-12


def curve_guesses(preset_frequency, currents, preset_current):
    """A band's frequency at each grid point, taken as its preset frequency scaled by the ring's
    tail current. The current overstates the spread between the ends of the range by about
    a third at ff."""
    currents = measure._vector("currents", currents)
    preset_frequency = _number("preset_frequency", preset_frequency)
    preset_current = _number("preset_current", preset_current)
    if preset_frequency <= 0 or preset_current <= 0 or (currents <= 0).any():
        raise ValueError("frequencies and currents must be positive")
    return preset_frequency * currents / preset_current


def preset_guesses(slowest, fastest, bands):
    """Preset frequency of each band from those of the two end bands, with the period linear in
    the band code, since the band capacitors load the ring nodes in binary steps."""
    slowest, fastest = _number("slowest", slowest), _number("fastest", fastest)
    if not 0 < slowest < fastest:
        raise ValueError(f"end bands at {slowest:.6g} and {fastest:.6g} Hz are not in order")
    if int(bands) != bands or bands < 2:
        raise ValueError(f"bands must be a whole number of at least 2, got {bands!r}")
    codes = np.arange(int(bands)) / (int(bands) - 1)
    return 1 / (1 / slowest + codes * (1 / fastest - 1 / slowest))


def ratio_guesses(curve, curve_preset, preset, margin=0.85):
    """A band's frequency on the grid, guessed as its preset frequency times another band's
    measured curve over that band's preset frequency, lowered by `margin` so that a run of a few
    guessed cycles never holds fewer real ones. Across bands these ratios differ by under 10 %."""
    curve = measure._vector("curve", curve)
    curve_preset, preset = _number("curve_preset", curve_preset), _number("preset", preset)
    margin = _number("margin", margin)
    if curve_preset <= 0 or preset <= 0 or (curve <= 0).any() or not 0 < margin <= 1:
        raise ValueError("frequencies must be positive and the margin within (0, 1]")
    return margin * preset * curve / curve_preset


def scaled_table(table, scale):
    scale = _number("scale", scale)
    if scale <= 0:
        raise ValueError(f"scale must be positive, got {scale!r}")
    return BandTable(table.vctrl, table.freq * scale)


def band_span(table, band, limits):
    grid = np.linspace(*limits, 201)
    freq = table.frequency(band, grid)
    return float(freq.min()), float(freq.max())


def drift_scale(table, preset, band):
    """The ratio of `band`'s preset frequency to the band below's (above, for band 0).

    Scaled by it, the band below runs where `band` ran, so a new search would end one band
    away from the remembered one.
    """
    neighbour = band - 1 if band > 0 else 1
    return float(table.frequency(band, preset) / table.frequency(neighbour, preset))


def stale_scale(table, band, target, limits, margin=1.03):
    """The smallest change of scale that leaves `target` outside `band` by `margin`, in the
    direction where another band still holds it."""
    low, high = band_span(table, band, limits)
    candidates = []
    for scale in (margin * target / low, target / (margin * high)):
        holders = [other for other in range(table.bands)
                   if other != band and scale * band_span(table, other, limits)[0] <= target
                   <= scale * band_span(table, other, limits)[1]]
        if holders:
            candidates.append((abs(math.log(scale)), scale))
    if not candidates:
        raise ValueError(f"no change of scale moves {target / 1e9:.3f} GHz out of band {band} into another")
    return min(candidates)[1]


# plant parameters

def lock_window(time, up, ramp, wide, threshold):
    """Lock window from one up pulse wider than it: the time from up rising to the switching of
    the inverter on the ramp node, taken halfway between the ramp falling and its output (wide)
    rising through `threshold`."""
    time = measure._vector("time", time)
    up, ramp, wide = (measure._vector(name, value) for name, value in (("up", up), ("ramp", ramp), ("wide", wide)))
    measure._same_length(time=time, up=up, ramp=ramp, wide=wide)
    starts = measure.crossings(time, up, threshold, "rise")
    if starts.size != 1:
        raise ValueError(f"{starts.size} rising edges of up, one needed")
    falls = measure.crossings(time, ramp, threshold, "fall")
    rises = measure.crossings(time, wide, threshold, "rise")
    falls, rises = falls[falls > starts[0]], rises[rises > starts[0]]
    if falls.size == 0 or rises.size == 0:
        raise ValueError("the ramp does not cross the threshold during the pulse")
    ends = measure.crossings(time, up, threshold, "fall")
    if ends.size and ends[0] < rises[0]:
        raise ValueError("up ends before wide rises, so the pulse lies inside the window")
    return float((falls[0] + rises[0]) / 2 - starts[0])


# corner data handed to the cocotb run

def save_corner(path, table, params, **values):
    document = {"vctrl": table.vctrl.tolist(), "freq": table.freq.tolist(),
                "params": {name: float(getattr(params, name)) for name in params.__dataclass_fields__}}
    for name, value in values.items():
        document[name] = value if isinstance(value, (list, tuple)) else _number(name, value)
    Path(path).write_text(json.dumps(document, indent=1))


def load_corner(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"corner file {path} not found")
    try:
        document = json.loads(path.read_text())
        table = BandTable(document.pop("vctrl"), document.pop("freq"))
        params = LoopParameters.from_mapping(document.pop("params"))
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a corner file ({error})") from None
    return table, params, document


# cycle counts

def cycles_to_lock(errors, frequencies, n, start, period, hold=HOLD):
    """Reference cycles from edge `start` to the first of `hold` or more Locked cycles that last
    to the end of the record.

    errors[k] is the fb_clk edge's time error at reference edge k (nan with no edge within
    half a period) and frequencies[k] the ring's mean frequency from edge k to edge k + 1.
    """
    errors = measure._vector("errors", errors, minimum=1, allow_nan=True)
    frequencies = measure._vector("frequencies", frequencies, minimum=1, allow_nan=True)
    if frequencies.size != errors.size - 1:
        raise ValueError(f"{frequencies.size} cycle frequencies for {errors.size} reference edges")
    if int(n) != n or n < 1:
        raise ValueError(f"n must be a positive whole number, got {n!r}")
    if int(start) != start or not 0 <= start < frequencies.size:
        raise ValueError(f"start {start!r} is not a cycle of the record")
    period = measure._scalar("period", period, positive=True)
    start = int(start)
    with np.errstate(divide="ignore"):
        periods = np.where(frequencies[start:] > 0, 1 / frequencies[start:], np.inf)
    return measure.lock_cycle(errors[start:-1], periods, period, n, hold=hold,
                              phase_tol=PHASE_TOLERANCE, freq_tol=FREQUENCY_TOLERANCE)


def in_band_relock(table, params, values, old, new, bands, quiet, align, settle=80, cycles=300, inwin_after=None):
    """The plant alone through an in-band mode change: locked at N = old, then preset with the
    pumps off for `quiet` cycles and on for `align` more, then released at N = new. With
    inwin_after, the release comes instead at the first reference edge with inwin high once
    that many cycles of `align` have passed, and at the end of `align` at the latest.

    values holds preset_level, preset_resistance, kp_ratio, limits, window and, if given,
    release_step as in a corner file, and bands maps each N to its band. Returns the cycles from
    the change to Locked and to the first of the cycles whose mean period stays within 0.1 % of
    its target (the pull-in).
    """
    for name, count in (("quiet", quiet), ("align", align)):
        if int(count) != count or count < 0:
            raise ValueError(f"{name} must be a whole number of cycles, got {count!r}")
    if quiet + align < 1:
        raise ValueError("the preset must last at least one cycle")
    if inwin_after is not None and (int(inwin_after) != inwin_after or not 0 <= inwin_after <= align):
        raise ValueError(f"inwin_after must be a whole number of cycles within align, got {inwin_after!r}")
    period = params.period
    references = period * np.arange(1, settle + cycles + quiet + align + 2)
    locked_level = table.vctrl_at(bands[old], old * params.f_ref)
    plant = LoopPlant(replace(params, n=old), table, references, preset_level=values["preset_level"],
                      preset_resistance=values["preset_resistance"], window=values["window"], vctrl=locked_level,
                      band=bands[old], kp_ratio=values["kp_ratio"], vctrl_limits=tuple(values["limits"]),
                      release_step=values.get("release_step", 0.0))
    plant.apply(pd=False, preset=False, cp_en=True, band=bands[old], n=old)

    # the first fb_clk edge just before the first reference edge
    plant.state.phase = plant.state.next_fb - plant.frequency() * period * (1 - 1e-3)
    # each step of the sequence at a reference edge, as the sequencer's flops change there
    def to_edge(count):
        plant.advance(count * period + 1e-15)

    to_edge(settle)
    start = len(plant.ref_times) - 1
    plant.apply(n=new, band=bands[new], preset=True, cp_en=False)
    to_edge(settle + quiet)
    plant.apply(cp_en=True)
    waited = 0
    while waited < align:
        waited += 1
        to_edge(settle + quiet + waited)
        if inwin_after is not None and waited >= inwin_after and plant.ref_inwin[-1]:
            break
    plant.apply(preset=False)
    to_edge(settle + quiet + waited + cycles)

    errors = plant.edge_errors()
    periods = 1 / plant.cycle_frequency()[start:]
    lock = measure.lock_cycle(errors[start:-1], periods, period, new, phase_tol=PHASE_TOLERANCE,
                              freq_tol=FREQUENCY_TOLERANCE)
    target = period / new
    outside = np.flatnonzero(np.abs(periods - target) > FREQUENCY_TOLERANCE * target)
    return lock, (0 if outside.size == 0 else int(outside[-1]) + 1)


def pumped_span(vctrl, pumps):
    """Lowest and highest vctrl at the reference edges where the pumps ran."""
    vctrl = measure._vector("vctrl", vctrl, minimum=1)
    pumps = np.asarray(pumps)
    if pumps.shape != vctrl.shape or pumps.dtype != bool:
        raise ValueError(f"{pumps.size} pump states of type {pumps.dtype} for {vctrl.size} vctrl values")
    if not pumps.any():
        raise ValueError("the pumps never ran")
    return float(vctrl[pumps].min()), float(vctrl[pumps].max())


def edge_index(times, moment):
    """Index of the last reference edge at or before `moment`."""
    times = measure._vector("times", times, minimum=1)
    index = int(np.searchsorted(times, _number("moment", moment) + 1e-15, side="right")) - 1
    if index < 0:
        raise ValueError(f"no reference edge at or before {moment:.6g} s")
    return index


# figures of a relock record

FIGURE_NAMES = {"in_band": "relock_in_band_cycles", "new_mode": "relock_search_cycles",
                "drifted_band": "relock_search_cycles", "stale_band": "relock_search_cycles",
                "cold_start": "cold_start_cycles"}


def crossing_cycles(times, written, changed):
    """Reference cycles from a register write to the sequencer's change that it caused, each
    moment taken at the last reference edge at or before it."""
    written, changed = _number("written", written), _number("changed", changed)
    if changed < written:
        raise ValueError(f"the change at {changed:.6g} s comes before the write at {written:.6g} s")
    return edge_index(times, changed) - edge_index(times, written)


def run_figures(record, period):
    """Cycle counts of each run in a relock record, or the reason that a run has none.

    A mode change counts from its register write, crossing included, and a cold start from
    the release of pd. Each run's good cycles must hold until the next run's change.
    """
    times = measure._vector("ref_times", record["ref_times"], minimum=2)
    errors = measure._vector("errors", [np.nan if value is None else value for value in record["errors"]],
                             allow_nan=True)
    frequencies = measure._vector("frequencies", record["frequencies"], allow_nan=True)
    runs = record["runs"]
    if not runs:
        raise ValueError("the record holds no runs")
    results = []
    for index, run in enumerate(runs):
        if run["kind"] not in FIGURE_NAMES:
            raise ValueError(f"run {index} is of unknown kind {run['kind']!r}")
        start = edge_index(times, run["start"])
        stop = edge_index(times, runs[index + 1]["start"]) if index + 1 < len(runs) else times.size - 1
        crossing = None if run["kind"] == "cold_start" else crossing_cycles(times, run.get("written"), run["start"])
        result = dict(run, name=FIGURE_NAMES[run["kind"]], crossing=crossing)
        try:
            settled = cycles_to_lock(errors[:stop + 1], frequencies[:stop], run["to"], start, period)
        except measure.NotLocked as error:
            result["failure"] = str(error)
        else:
            result["cycles"] = settled + (crossing or 0)
            if run["flag"] is not None:
                result["latency"] = edge_index(times, run["flag"]) - start - settled
        results.append(result)
    return results


def worst_figures(results):
    """Worst count and number of runs of each figure, over the runs that have a count."""
    worst = {}
    for result in results:
        if "cycles" in result:
            value, count = worst.get(result["name"], (result["cycles"], 0))
            worst[result["name"]] = (max(value, result["cycles"]), count + 1)
    return worst
