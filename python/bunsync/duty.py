"""Duty cycle, cycle averages and switching points from simulated waveforms."""

import numpy as np

from .measure import _increasing, _scalar, _trace, _vector, crossings

PERIOD_SPREAD = 0.25


def cycles(t, v, level, start=None):
    """Rising edges, and the falling edge inside each cycle, of every whole cycle after start.

    A cycle runs from one rising crossing to the next. The trace may begin at either level,
    and a cycle whose falling edge is missing or doubled, or whose period strays from the
    median by more than PERIOD_SPREAD, is an error, not a short cycle.
    """
    t, v = _trace(t, v)
    level = _scalar("level", level)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        start = _scalar("start", start)
        rises = rises[rises >= start]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossing(s) of {level:.6g}, at least 2 needed")

    periods = np.diff(rises)
    stray = np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD
    if stray.any():
        bad = int(np.flatnonzero(stray)[0])
        raise ValueError(f"cycle from {rises[bad]:.6g} s lasts {periods[bad]:.4g} s, against a median of "
                         f"{np.median(periods):.4g} s")
    inside = np.searchsorted(falls, rises[1:]) - np.searchsorted(falls, rises[:-1])
    if (inside != 1).any():
        bad = int(np.flatnonzero(inside != 1)[0])
        raise ValueError(f"cycle from {rises[bad]:.6g} s holds {inside[bad]} falling crossings, not one")
    fall = falls[np.searchsorted(falls, rises[:-1])]
    return rises, fall


def duty_cycle(t, v, level, count, start=None):
    """High time over period, in percent, of the last `count` whole cycles together."""
    count = int(count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    rises, falls = cycles(t, v, level, start)
    if rises.size - 1 < count:
        raise ValueError(f"{rises.size - 1} whole cycles, {count} needed")
    high = falls[-count:] - rises[-count - 1:-1]
    return float(100 * high.sum() / (rises[-1] - rises[-count - 1]))


def cycle_duties(t, v, level, start=None):
    """Duty cycle of each whole cycle, in percent."""
    rises, falls = cycles(t, v, level, start)
    return 100 * (falls - rises[:-1]) / np.diff(rises)


def cycle_means(t, v, edges):
    """Mean of v between each pair of consecutive edges, by the trapezoid rule."""
    t, v = _trace(t, v)
    edges = _vector("edges", edges)
    _increasing("edges", edges)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"edges from {edges[0]:.6g} to {edges[-1]:.6g} s leave the trace")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    # linear between samples, so the running integral is quadratic there
    index = np.clip(np.searchsorted(t, edges) - 1, 0, t.size - 2)
    fraction = edges - t[index]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    at = area[index] + fraction * v[index] + slope * fraction ** 2 / 2
    return np.diff(at) / np.diff(edges)


def switching_point(x, y, level):
    """The x at which a swept output y crosses level, once.

    The sweep must start on one side of level and end on the other, with a single crossing;
    several crossings mean the sweep held an oscillation or a latch, and that is an error.
    """
    x = _vector("x", x)
    y = _vector("y", y)
    if x.size != y.size:
        raise ValueError(f"x and y differ in length: {x.size} and {y.size}")
    _increasing("x", x)
    level = _scalar("level", level)
    above = y >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if change.size != 1:
        raise ValueError(f"the output crosses {level:.6g} {change.size} times over the sweep, not once")
    i = int(change[0])
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def ripple(t, v, start, stop):
    """The zero-mean running integral of v over one cycle, in volt-seconds, on the trace's own points."""
    t, v = _trace(t, v)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    mean = np.trapezoid(values, times) / (stop - start)
    running = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1] - 2 * mean) / 2)))
    return times, running - np.trapezoid(running, times) / (stop - start)
