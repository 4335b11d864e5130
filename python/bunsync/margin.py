"""Count margins of the band plan at the preset level."""

import re

import numpy as np

from . import measure
from .waveform import SimulationError

WINDOW = 32
REFERENCE = 250e6
MODES = (10, 12, 16, 20)

_TEMP_CARD = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)


def header_at(text, temp):
    """The corner's header with its one .temp card set to temp."""
    cards = _TEMP_CARD.findall(text)
    if len(cards) != 1:
        raise SimulationError(f"the header holds {len(cards)} .temp cards, exactly one expected")
    return _TEMP_CARD.sub(f".temp {temp:g}", text)


class TooFewEdges(SimulationError):
    """A held run too short for its ring; estimate is the frequency seen so far, or None."""

    def __init__(self, message, estimate=None):
        super().__init__(message)
        self.estimate = estimate


_OP_LINE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.e]+)\s*$", re.IGNORECASE)


def op_voltages(text, prefix, names=()):
    """Node voltages from ngspice's `print all` after an op: the nodes under prefix and names.

    Device terminals (n.*, with #) and branch currents are left out.
    """
    found = {}
    for line in text.splitlines():
        match = _OP_LINE.match(line)
        if not match or "#" in match.group(1):
            continue
        name = match.group(1).lower()
        if name.startswith(prefix.lower()) or name in names:
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the operating point gives no {', '.join(missing)}")
    if not any(name.startswith(prefix.lower()) for name in found):
        raise SimulationError(f"the operating point gives no node under {prefix}")
    return found


def held_frequency(t, diff, skip=3, periods=3, spread=0.01):
    """Mean frequency of a ring held at one level, from its rising zero crossings.

    The first skip periods are left out while the ring's swing builds up. The first and
    second half of the rest must agree within spread, so that a ring that still drifts, or
    stops, is not read as settled.
    """
    edges = measure.crossings(t, diff, 0.0, "rise")
    if edges.size < skip + periods + 1:
        estimate = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 2 else None
        raise TooFewEdges(f"{edges.size} rising edges, {skip + periods + 1} needed", estimate)
    edges = edges[skip:]
    half = (edges.size - 1) // 2
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    if abs(first / second - 1) > spread:
        raise SimulationError(f"the ring drifts from {first / 1e9:.4f} to {second / 1e9:.4f} GHz")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def bracket(f_preset, target):
    """Index k of the slower band of the pair whose preset frequencies bracket target, or None."""
    f_preset = np.asarray(f_preset, dtype=float)
    if f_preset.ndim != 1 or f_preset.size < 2 or not np.isfinite(f_preset).all():
        raise ValueError("preset frequencies must be a finite vector of two or more bands")
    if (np.diff(f_preset) <= 0).any():
        raise ValueError("preset frequencies must rise with the band")
    if not f_preset[0] <= target < f_preset[-1]:
        return None
    return int(np.flatnonzero(f_preset <= target)[-1])


def count_margin(f_preset, target, fmax=None, fmin=None, window=WINDOW):
    """Count margin of one target at one point, in counts of window, and its parts.

    The target's count is window. The ends are band 7's preset count above it and band 0's
    below it; the bracket is the slower bracketing band's count at the low end of the control
    range above it, and the faster one's at the high end below it. fmax and fmin map a band to
    its frequency at those ends; a part they do not give is left out only when the target
    lies outside the preset frequencies, since the ends are then negative already.
    """
    f_preset = np.asarray(f_preset, dtype=float)
    k = bracket(f_preset, target)
    parts = {
        "top": window * (f_preset[-1] / target - 1),
        "bottom": window * (1 - f_preset[0] / target),
    }
    if k is not None:
        if fmax is None or fmin is None or k not in fmax or k + 1 not in fmin:
            raise ValueError(f"the reach of bands {k} and {k + 1} is needed for {target / 1e9:g} GHz")
        parts["reach_up"] = window * (fmax[k] / target - 1)
        parts["reach_down"] = window * (1 - fmin[k + 1] / target)
    return min(parts.values()), parts


def needed_bands(f_preset, targets):
    """Bands whose fastest (first set) and slowest (second set) frequency the targets need."""
    fast, slow = set(), set()
    for target in targets:
        k = bracket(f_preset, target)
        if k is not None:
            fast.add(k)
            slow.add(k + 1)
    return sorted(fast), sorted(slow)


def worst(margins):
    """Worst margin over temperatures, as (value, temperature); the first one on a tie."""
    if not margins:
        raise ValueError("no margins to compare")
    temp = min(margins, key=lambda key: margins[key])
    return margins[temp], temp
