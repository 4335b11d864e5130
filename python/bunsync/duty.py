"""Duty cycle, cycle averages and switching points from simulated waveforms."""

import numpy as np
from scipy.optimize import minimize_scalar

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


def steady_start(t, v, level, settle, skip):
    """Time from which a run started by a kick is read: its rising crossing number `skip` after settle.

    The cycles before it are left out as start-up, unjudged. A run with too few crossings to leave
    any out and still hold a whole cycle is read from settle, so that the caller sees it as short.
    """
    t, v = _trace(t, v)
    level = _scalar("level", level)
    settle = _scalar("settle", settle)
    skip = int(skip)
    if skip < 0:
        raise ValueError(f"skip must not be negative, got {skip}")
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= settle]
    if rises.size < skip + 2:
        return settle
    return float(rises[skip])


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


def filter_response(t, v, start, stop, tau):
    """Periodic output of a first-order low-pass of time constant tau, driven by one cycle of v.

    The cycle from start to stop is taken as repeating and v as linear between samples, so the
    result is exact for the sampled input at any ripple size. Returns the times (start, the
    samples inside, stop) and the output there.
    """
    t, v = _trace(t, v)
    tau = _scalar("tau", tau, positive=True)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"cycle {start:.6g} to {stop:.6g} s does not lie inside the trace")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)

    # each linear piece gives y[k+1] = decay[k]*y[k] + drive[k]
    step = np.diff(times)
    decay = np.exp(-step / tau)
    slope = np.diff(values) / step
    drive = (1 - decay) * (values[:-1] - slope * tau) + slope * step
    forced = np.zeros(times.size)
    for k in range(step.size):
        forced[k + 1] = decay[k] * forced[k] + drive[k]
    carried = np.concatenate(([1.0], np.cumprod(decay)))
    return times, forced + carried * forced[-1] / (1 - carried[-1])


def _detrend(times, values):
    return values - np.polyval(np.polyfit(times - times[0], values, 1), times - times[0])


def filter_time(t, v, y, start, stop, guess):
    """Time constant of the first-order low-pass that turns v into y, from y's ripple over one cycle.

    A straight line is removed from both the measured and the modelled ripple, so that a filter
    still drifting towards its mean is read correctly. The fit must land well inside a factor
    of four of the guess and leave under a tenth of the ripple unexplained.
    """
    t, v = _trace(t, v)
    _, y = _trace(t, y)
    guess = _scalar("guess", guess, positive=True)
    times, _ = filter_response(t, v, start, stop, guess)
    measured = _detrend(times, np.interp(times, t, y))

    def error(log_tau):
        model = _detrend(times, filter_response(t, v, start, stop, np.exp(log_tau))[1])
        return float(np.sum((model - measured) ** 2))

    low, high = np.log(guess / 4), np.log(guess * 4)
    fit = minimize_scalar(error, bounds=(low, high), method="bounded", options={"xatol": 1e-5})
    if not low + 0.01 < fit.x < high - 0.01:
        raise ValueError(f"the filter's time constant fits at the edge of {guess / 4:.3g} to {guess * 4:.3g} s")
    if np.sqrt(fit.fun / np.sum(measured ** 2)) > 0.1:
        raise ValueError("the filter's output does not follow a first-order low-pass of its input")
    return float(np.exp(fit.x))


def window(rises, periods, duties, means, count, rates=True):
    """Duty, frequency and each per-cycle mean's average and rate over the last `count` cycles.

    rises, periods and duties describe whole cycles in order; means maps a name to one value per
    cycle. The duty is high time over total time. A rate is the change of a cycle mean from the
    first to the last cycle of the window over the time between their starts; without rates a
    window may be a single cycle.
    """
    rises = _vector("rises", rises, minimum=1)
    periods = _vector("periods", periods, minimum=1)
    duties = _vector("duties", duties, minimum=1)
    count = int(count)
    if count < (2 if rates else 1):
        raise ValueError(f"count must be at least {2 if rates else 1}{' for a rate' if rates else ''}, got {count}")
    if not rises.size == periods.size == duties.size:
        raise ValueError(f"rises, periods and duties differ in length: {rises.size}, {periods.size}, {duties.size}")
    if rises.size < count:
        raise ValueError(f"{rises.size} whole cycles, {count} needed")
    last = slice(-count, None)
    span = rises[-1] - rises[-count]
    result = {"duty": float((duties[last] * periods[last]).sum() / periods[last].sum()),
              "frequency": float(1 / periods[last].mean())}
    for name, values in means.items():
        values = _vector(name, values, minimum=1)
        if values.size != rises.size:
            raise ValueError(f"{name} holds {values.size} cycle means for {rises.size} cycles")
        result[name] = float(values[last].mean())
        if rates:
            result[f"{name}_rate"] = float((values[-1] - values[-count]) / span)
    return result


def balance(trim, difference, slope, offset, curve, points=2001):
    """Trim at which the clocks' mean difference meets what the corrector needs to hold it.

    The difference is extended from its value at one trim with the given slope; curve is the
    corrector's (trim, needed input) from a dc sweep, and offset is added to the need. Exactly
    one crossing must lie on the curve.
    """
    trims = _vector("curve trims", curve[0])
    needed = _vector("curve inputs", curve[1])
    if trims.size != needed.size:
        raise ValueError(f"curve trims and inputs differ in length: {trims.size} and {needed.size}")
    _increasing("curve trims", trims)
    grid = np.linspace(trims[0], trims[-1], points)
    gap = difference + slope * (grid - trim) - np.interp(grid, trims, needed) - offset
    change = np.flatnonzero(np.sign(gap[1:]) != np.sign(gap[:-1]))
    if change.size != 1:
        raise ValueError(f"{change.size} balance points over trim {trims[0]:.4g} to {trims[-1]:.4g} V, not one")
    i = int(change[0])
    return float(grid[i] - gap[i] * (grid[i + 1] - grid[i]) / (gap[i + 1] - gap[i]))


def sweep_fault(x, y, low, high, rising=True):
    """Why a dc sweep's output is no solution of the circuit, or None when it looks sound.

    The solver can settle on a false point at the sweep's first step and carry it along, so
    an output must stay between low and high and, when rising is asked, rise at every step.
    """
    x = _vector("x", x)
    y = _vector("y", y)
    if x.size != y.size:
        raise ValueError(f"x and y differ in length: {x.size} and {y.size}")
    _increasing("x", x)
    outside = (y < low) | (y > high)
    if outside.any():
        i = int(np.argmax(outside))
        return f"is {y[i]:.4g} V at {x[i]:.4g} V, outside {low:.4g} to {high:.4g} V"
    if rising:
        flat = np.diff(y) <= 0
        if flat.any():
            i = int(np.argmax(flat))
            return f"does not rise from {x[i]:.4g} to {x[i + 1]:.4g} V"
    return None


def extended(x, y, at):
    """y at `at`, linear between the points of a rising x and along the end segments beyond them."""
    x = _vector("x", x)
    y = _vector("y", y)
    if x.size != y.size:
        raise ValueError(f"x and y differ in length: {x.size} and {y.size}")
    _increasing("x", x)
    at = _scalar("at", at)
    if at < x[0]:
        return float(y[0] + (y[1] - y[0]) * (at - x[0]) / (x[1] - x[0]))
    if at > x[-1]:
        return float(y[-1] + (y[-1] - y[-2]) * (at - x[-1]) / (x[-1] - x[-2]))
    return float(np.interp(at, x, y))
