import numpy as np

# a window may end this far (relative to the record length) past the last sample, the
# same slack read_wrdata allows when it checks the stop time
_WINDOW_SLACK = 1e-6


class NotLocked(Exception):
    pass


# input checks

def _vector(name, values, minimum=2, allow_nan=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} needed")
    if not allow_nan and not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or infinity at index {int(np.argmin(np.isfinite(array)))}")
    return array


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"arrays differ in length: {listed}")


def _increasing(name, array, strict=True):
    step = np.diff(array)
    if (step <= 0).any() if strict else (step < 0).any():
        order = "strictly increasing" if strict else "non-decreasing"
        raise ValueError(f"{name} must be {order}")


def _scalar(name, value, positive=False):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _trace(t, v, v_name="v"):
    t = _vector("t", t)
    v = _vector(v_name, v)
    _same_length(t=t, **{v_name: v})
    _increasing("t", t)
    return t, v


def _window(t, start, stop):
    slack = _WINDOW_SLACK * (t[-1] - t[0])
    start = t[0] if start is None else _scalar("start", start)
    stop = t[-1] if stop is None else _scalar("stop", stop)
    if start < t[0] - slack or stop > t[-1] + slack or start >= t[-1] or stop <= t[0]:
        raise ValueError(
            f"window [{start:.6g}, {stop:.6g}] lies outside the data [{t[0]:.6g}, {t[-1]:.6g}]"
        )
    if start >= stop:
        raise ValueError(f"window start {start:.6g} is not before stop {stop:.6g}")
    return max(start, t[0]), min(stop, t[-1])


# edges and frequency

def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _trace(t, v)
    level = _scalar("level", level)

    # a sample exactly at the level counts as above it, so a touch is never counted twice
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_frequency(t, v, level, start=None, stop=None):
    t, v = _trace(t, v)
    start, stop = _window(t, start, stop)

    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(
            f"{edges.size} rising crossing(s) of {level:.6g} in [{start:.6g}, {stop:.6g}], at least 2 needed"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_errors(ref_edges, fb_edges, period):
    ref_edges = _vector("ref_edges", ref_edges, minimum=1)
    fb_edges = _vector("fb_edges", fb_edges, minimum=0)
    period = _scalar("period", period, positive=True)
    _increasing("ref_edges", ref_edges)
    _increasing("fb_edges", fb_edges)

    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size:
        after = np.searchsorted(fb_edges, ref_edges)
        later = fb_edges[np.minimum(after, fb_edges.size - 1)] - ref_edges
        earlier = fb_edges[np.maximum(after - 1, 0)] - ref_edges
        nearest = np.where(np.abs(earlier) < np.abs(later), earlier, later)
        inside = np.abs(nearest) <= period / 2
        errors[inside] = nearest[inside]
    return ref_edges.copy(), errors


def cycle_periods(out_edges, ref_edges):
    out_edges = _vector("out_edges", out_edges, minimum=0)
    ref_edges = _vector("ref_edges", ref_edges)
    _increasing("out_edges", out_edges)
    _increasing("ref_edges", ref_edges)

    # intervals are half-open, so an edge on a reference edge belongs to the later cycle
    first = np.searchsorted(out_edges, ref_edges[:-1], side="left")
    after = np.searchsorted(out_edges, ref_edges[1:], side="left")
    count = after - first

    periods = np.full(ref_edges.size - 1, np.nan)
    enough = count >= 2
    periods[enough] = (out_edges[after[enough] - 1] - out_edges[first[enough]]) / (count[enough] - 1)
    return periods


# lock

def _longest_run(good):
    longest = run = 0
    for flag in good:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


def lock_cycle(errors, periods, ref_period, n_div, hold=16, phase_tol=0.01, freq_tol=1e-3):
    errors = _vector("errors", errors, allow_nan=True)
    periods = _vector("periods", periods, allow_nan=True)
    _same_length(errors=errors, periods=periods)
    ref_period = _scalar("ref_period", ref_period, positive=True)
    n_div = _scalar("n_div", n_div, positive=True)
    phase_tol = _scalar("phase_tol", phase_tol, positive=True)
    freq_tol = _scalar("freq_tol", freq_tol, positive=True)
    if int(hold) != hold or hold < 1:
        raise ValueError(f"hold must be a positive whole number, got {hold!r}")
    hold = int(hold)

    target = ref_period / n_div
    with np.errstate(invalid="ignore"):
        good = (np.abs(errors) <= phase_tol * ref_period) & (np.abs(periods - target) <= freq_tol * target)

    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if good.size - first >= hold:
        return first

    tail = np.abs(errors[-hold:])
    missing = int(np.isnan(tail).sum())
    if missing == tail.size:
        worst = "no feedback edge"
    else:
        worst = f"{np.nanmax(tail) * 1e12:.3g} ps"
        if missing:
            worst += f", {missing} cycle(s) without a feedback edge"
    raise NotLocked(
        f"no lock: longest good run {_longest_run(good)} of {hold} cycles needed,"
        f" largest |error| over the last {min(hold, tail.size)} cycles {worst}"
    )


def static_phase_error(errors, last=16):
    errors = _vector("errors", errors, minimum=1, allow_nan=True)
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive whole number, got {last!r}")
    last = int(last)
    if errors.size < last:
        raise ValueError(f"{errors.size} errors given, {last} needed")
    tail = errors[-last:]
    if not np.isfinite(tail).all():
        raise ValueError(f"NaN among the last {last} errors (missing feedback edges)")
    return abs(float(tail.mean()))


# model against transistors

def trajectory_error_pct(measured, modelled, step=None):
    """Largest difference between two phase-error trajectories, in percent of the step.

    The step defaults to the measured first error, the error at release.
    """
    measured = _vector("measured", measured)
    modelled = _vector("modelled", modelled)
    _same_length(measured=measured, modelled=modelled)
    step = measured[0] if step is None else _scalar("step", step)
    if step == 0:
        raise ValueError("the step is zero, so no error can be expressed against it")
    return 100 * float(np.max(np.abs(modelled - measured))) / abs(step)


def model_error_pct(errors, simulate, vctrl):
    """Model error after a phase step, with the model started from the run's own state.

    simulate(cycles, vctrl0, error0) returns the model's error at each of `cycles` reference
    edges, the first being the release. It starts from the run's vctrl at release and its
    first error, so that a hand-over error in vctrl does not count against the model.
    """
    errors = _vector("errors", errors)
    vctrl = _scalar("vctrl", vctrl)
    modelled = simulate(errors.size, vctrl, float(errors[0]))
    return trajectory_error_pct(errors, modelled)


# power

def mean_power(t, i, vdd, start, stop):
    t, i = _trace(t, i, "i")
    vdd = _scalar("vdd", vdd)
    start, stop = _window(t, start, stop)

    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    power = -vdd * np.interp(grid, t, i)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2
    return energy / (stop - start)


# vco bands and charge pump

def band_overlaps(fmin, fmax):
    fmin = _vector("fmin", fmin)
    fmax = _vector("fmax", fmax)
    _same_length(fmin=fmin, fmax=fmax)
    if (np.diff(fmin) <= 0).any():
        raise ValueError("bands are not ordered from slowest to fastest (fmin must increase)")
    if (fmax <= fmin).any():
        band = int(np.argmax(fmax <= fmin))
        raise ValueError(f"band {band} has fmax {fmax[band]:.6g} not above fmin {fmin[band]:.6g}")
    return 100 * (fmax[:-1] - fmin[1:]) / fmin[1:]


def bands_to_run(frequencies, target, bands, count=2):
    """The next bands to simulate in a search for the band nearest target, or () once found.

    frequencies maps each band simulated so far to its frequency. Those bands must be
    consecutive and their frequency must rise with the band, so the search moves away from
    the run bands towards the target, count bands at a time.
    """
    run = sorted(frequencies)
    if not run:
        raise ValueError("no band simulated yet")
    if run != list(range(run[0], run[-1] + 1)) or run[0] < 0 or run[-1] >= bands:
        raise ValueError(f"bands {run} are not consecutive bands of 0 to {bands - 1}")
    values = _vector("frequencies", [frequencies[band] for band in run], minimum=1)
    target = _scalar("target", target, positive=True)
    if (np.diff(values) <= 0).any():
        raise ValueError("frequency does not rise with the band: "
                         + ", ".join(f"band {band} {value:.6g}" for band, value in zip(run, values)))
    if target < values[0] and run[0] > 0:
        return tuple(range(max(0, run[0] - count), run[0]))
    if target > values[-1] and run[-1] < bands - 1:
        return tuple(range(run[-1] + 1, min(bands, run[-1] + 1 + count)))
    return ()


def nearest_band(frequencies, target):
    """The band whose frequency is nearest target; the lower band on a tie."""
    if not frequencies:
        raise ValueError("no band simulated")
    target = _scalar("target", target, positive=True)
    return min(sorted(frequencies), key=lambda band: abs(_scalar(f"band {band}", frequencies[band]) - target))


def usable_range(vctrl, i_up, i_dn, i_ref, tol=0.10, match=0.02):
    vctrl = _vector("vctrl", vctrl)
    i_up = np.abs(_vector("i_up", i_up))
    i_dn = np.abs(_vector("i_dn", i_dn))
    _same_length(vctrl=vctrl, i_up=i_up, i_dn=i_dn)
    _increasing("vctrl", vctrl)
    i_ref = np.abs(np.broadcast_to(np.asarray(i_ref, dtype=float), vctrl.shape))
    if not np.isfinite(i_ref).all() or (i_ref == 0).any():
        raise ValueError("i_ref must be finite and non-zero")
    tol = _scalar("tol", tol, positive=True)
    match = _scalar("match", match, positive=True)

    with np.errstate(divide="ignore", invalid="ignore"):
        usable = (
            (np.abs(i_up / i_ref - 1) <= tol)
            & (np.abs(i_dn / i_ref - 1) <= tol)
            & (np.abs(i_up / i_dn - 1) <= match)
        )
    if not usable.any():
        raise ValueError("no control voltage meets the current and matching limits")

    # widest span in volts; the lower one wins a tie
    best = None
    index = 0
    while index < usable.size:
        if not usable[index]:
            index += 1
            continue
        end = index
        while end + 1 < usable.size and usable[end + 1]:
            end += 1
        if best is None or vctrl[end] - vctrl[index] > best[1] - best[0]:
            best = (float(vctrl[index]), float(vctrl[end]))
        index = end + 1
    return best


def count_margins(f_preset, fmin, fmax, window=32):
    f_preset = _vector("f_preset", f_preset)
    fmin = _vector("fmin", fmin)
    fmax = _vector("fmax", fmax)
    _same_length(f_preset=f_preset, fmin=fmin, fmax=fmax)
    window = _scalar("window", window, positive=True)
    if window <= 2:
        raise ValueError(f"window must exceed 2 reference cycles, got {window!r}")

    margin_up = np.full(f_preset.size, np.nan)
    margin_down = np.full(f_preset.size, np.nan)
    margin_up[:-1] = 100 * (fmax[:-1] / (f_preset[1:] * (1 + 2 / window)) - 1)
    margin_down[1:] = 100 * (1 - fmin[1:] / (f_preset[:-1] * (1 - 2 / window)))
    return margin_up, margin_down
