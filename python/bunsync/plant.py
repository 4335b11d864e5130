"""The large-signal loop of model.py as a plant that a controller drives between events.

The physics is LargeSignalLoop's. The reference edges are a list, so a stopped reference is a
gap, and band, N, cp_en, preset and pd can change at any time.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .model import BandTable, LoopParameters, _number


@dataclass
class _State:
    time: float
    vctrl: float
    vp: float
    phase: float
    next_fb: float
    up: bool = False
    down: bool = False
    overlap_end: float = None
    pulse_start: float = None
    pulse_reported: bool = False
    widest: float = 0.0
    reference: int = 0


class LoopPlant:
    """Ring, dividers, detector, pumps, loop filter and preset switch around a controller.

    advance(until) moves the loop to `until` and returns its events in order: ("fb", t) for
    a fb_clk rising edge and ("ref", t, inwin) for each reference edge, where inwin is the
    lock window's sample at that edge. apply() changes the controller's outputs at the
    present time.
    """

    SUBSTEPS = 64
    LATE_SELECT_CYCLES = 6

    def __init__(self, params, table, reference_edges, *, preset_level, preset_resistance, window,
                 vctrl, band=0, kp_ratio=None, vctrl_limits=None, start=0.0, release_step=0.0):
        if not isinstance(params, LoopParameters):
            raise TypeError("LoopPlant takes LoopParameters")
        if not isinstance(table, BandTable):
            raise TypeError("LoopPlant takes a BandTable")
        self.params = params
        self.table = table
        self.preset_level = _number("preset_level", preset_level)
        self.preset_resistance = _number("preset_resistance", preset_resistance)
        self.window = _number("window", window)
        self.release_step = _number("release_step", release_step)
        if self.preset_resistance <= 0 or self.window <= 0:
            raise ValueError("preset_resistance and window must be positive")
        self.kp_ratio = None if kp_ratio is None else _number("kp_ratio", kp_ratio)
        if vctrl_limits is None:
            vctrl_limits = (table.vctrl[0], table.vctrl[-1])
        low, high = (_number("vctrl limit", value) for value in vctrl_limits)
        if low >= high:
            raise ValueError(f"vctrl limits {low} and {high} are not in order")
        self.limits = (low, high)

        edges = np.asarray(reference_edges, dtype=float)
        if edges.ndim != 1 or not np.isfinite(edges).all():
            raise ValueError("reference_edges must be a list of finite times")
        if (np.diff(edges) <= 0).any():
            raise ValueError("reference_edges must rise strictly")
        self.reference_edges = edges

        # controller outputs as after reset: powered down, detector held
        self.band = table._band(band)
        self.n = int(params.n)
        self.count_n = self.n
        self.switch_edges = 0
        self.cp_en = False
        self.preset = False
        self.pd = True

        start = _number("start", start)
        self.state = _State(time=start, vctrl=_number("vctrl", vctrl), vp=0.0, phase=0.0, next_fb=float(self.n))
        self.state.reference = int(np.searchsorted(edges, start, side="left"))
        self.fb_edges = []
        self.ref_times = []
        self.ref_inwin = []
        self.ref_vctrl = []
        self.ref_phase = []
        self.ref_n = []
        self.ref_band = []
        self.ref_pumps = []

    @property
    def time(self):
        return self.state.time

    @property
    def vctrl(self):
        return self.state.vctrl

    def frequency(self):
        """The ring's frequency now (0 while powered down)."""
        if self.pd:
            return 0.0
        freq = max(float(self.table.frequency(self.band, self.state.vctrl)), 0.0)
        return freq + self._kp(freq) * self.state.vp

    def next_reference(self):
        index = self.state.reference
        return self.reference_edges[index] if index < self.reference_edges.size else math.inf

    # controller outputs

    def apply(self, band=None, n=None, cp_en=None, preset=None, pd=None):
        state = self.state
        if band is not None:
            self.band = self.table._band(band)
        if n is not None and n != self.n:
            if int(n) != n or n < 1:
                raise ValueError(f"n must be a positive whole number, got {n!r}")
            self.n = int(n)
            if self.pd:
                # a stopped ring gives no count to finish
                state.next_fb = state.next_fb - self.count_n + self.n
                self.count_n, self.switch_edges = self.n, 0
            else:
                # divn finishes the count in progress at the old N, or one count later when the
                # change lands in the last three of its clocks (six ring cycles)
                late = state.next_fb - state.phase <= self.LATE_SELECT_CYCLES
                self.switch_edges = 2 if late else 1
        if pd is not None:
            self.pd = bool(pd)
        if preset is not None:
            # the switch leaves its channel charge on C1 as it opens
            if self.preset and not preset:
                state.vctrl += self.release_step
            self.preset = bool(preset)
        if cp_en is not None and bool(cp_en) != self.cp_en:
            self.cp_en = bool(cp_en)
            if not self.cp_en:
                self._end_pulse(state.time)
                state.up = state.down = False
                state.overlap_end = None

    def force(self, vctrl=None, vp=None):
        """Sets the loop filter's state, as a disturbance would."""
        if vctrl is not None:
            self.state.vctrl = _number("vctrl", vctrl)
        if vp is not None:
            self.state.vp = _number("vp", vp)

    # snapshots, so that a driver can step ahead and go back when an input changes first

    def snapshot(self):
        lengths = tuple(len(record) for record in self._records())
        return (_State(**vars(self.state)), lengths, (self.band, self.n, self.count_n, self.switch_edges, self.cp_en, self.preset, self.pd))

    def restore(self, snapshot):
        state, lengths, inputs = snapshot
        self.state = _State(**vars(state))
        for record, length in zip(self._records(), lengths):
            del record[length:]
        self.band, self.n, self.count_n, self.switch_edges, self.cp_en, self.preset, self.pd = inputs

    def _records(self):
        return (self.fb_edges, self.ref_times, self.ref_inwin, self.ref_vctrl, self.ref_phase, self.ref_n,
                self.ref_band, self.ref_pumps)

    # stepping

    def advance(self, until, first=False):
        """Runs to `until`, or with first=True only to the first event before it."""
        until = _number("until", until)
        if until < self.state.time:
            raise ValueError(f"cannot go back from {self.state.time:.6g} s to {until:.6g} s")
        events = []
        while True:
            reference = self.next_reference()
            self._run(min(until, reference), events, first)
            if first and events:
                return events
            if reference <= until and self.state.time >= reference - 1e-18:
                self.state.time = max(self.state.time, reference)
                events.append(("ref", reference, self._reference_edge()))
                if first:
                    return events
                continue
            return events

    def _kp(self, freq):
        return self.params.kp if self.kp_ratio is None else self.kp_ratio * freq

    def _currents(self):
        state, p = self.state, self.params
        if self.pd or not self.cp_en:
            return 0.0, 0.0
        nominal = abs(p.icp1)
        drive = ((nominal * (1 + p.mismatch / 2)) if state.up else 0.0) - \
                ((nominal * (1 - p.mismatch / 2)) if state.down else 0.0)
        i1 = math.copysign(1.0, p.icp1) * drive
        i2 = abs(p.icp2 / p.icp1) * math.copysign(1.0, p.icp2) * drive
        low, high = self.limits
        if (state.vctrl <= low and i1 < 0) or (state.vctrl >= high and i1 > 0):
            i1 = 0.0
        return i1, i2

    def _step(self, state, dt, i1, i2):
        """State after dt with the currents held, as a new object."""
        p = self.params
        decay = math.exp(-dt / p.tau)
        settled = i2 * p.r
        vp_area = (state.vp - settled) * p.tau * (1 - decay) + settled * dt
        vctrl = state.vctrl
        if self.preset:
            tau = self.preset_resistance * p.c1
            final = self.preset_level + i1 * self.preset_resistance
            new_vctrl = final + (vctrl - final) * math.exp(-dt / tau)
        else:
            new_vctrl = vctrl + i1 * dt / p.c1
            low, high = self.limits
            if i1 > 0:
                new_vctrl = max(min(new_vctrl, high), vctrl)
            elif i1 < 0:
                new_vctrl = min(max(new_vctrl, low), vctrl)
        phase = state.phase
        if not self.pd:
            freq = max(float(self.table.frequency(self.band, (vctrl + new_vctrl) / 2)), 0.0)
            phase += freq * dt + self._kp(freq) * vp_area
        new = _State(**vars(state))
        new.time = state.time + dt
        new.vctrl = new_vctrl
        new.vp = settled + (state.vp - settled) * decay
        new.phase = phase
        return new

    def _run(self, stop, events, first):
        period = self.params.period
        while self.state.time < stop - 1e-18:
            state = self.state
            if state.overlap_end is not None and state.overlap_end <= state.time + 1e-18:
                self._end_pulse(state.overlap_end)
                state.up = state.down = False
                state.overlap_end = None
            limit = stop - state.time
            i1, i2 = self._currents()
            if i1 != 0.0 or i2 != 0.0 or self.preset:
                limit = min(limit, period / self.SUBSTEPS)
            if state.overlap_end is not None:
                limit = min(limit, max(state.overlap_end - state.time, 1e-18))
            trial = self._step(state, limit, i1, i2)
            if self.pd or trial.phase < state.next_fb:
                self.state = trial
                continue

            # fb edge inside the step: found on the nearly straight phase
            gain = trial.phase - state.phase
            guess = limit * (state.next_fb - state.phase) / gain if gain > 0 else limit
            guess = min(max(guess, 0.0), limit)
            for _ in range(3):
                partial = self._step(state, guess, i1, i2)
                rate = (partial.phase - state.phase) / guess if guess > 0 else gain / limit
                if rate <= 0:
                    break
                guess = min(max(guess + (state.next_fb - partial.phase) / rate, 0.0), limit)
            self.state = self._step(state, guess, i1, i2)
            self._fb_edge()
            events.append(("fb", self.state.time))
            if first:
                return

    def _fb_edge(self):
        state = self.state
        self.fb_edges.append(state.time)
        if self.switch_edges:
            self.switch_edges -= 1
            if not self.switch_edges:
                self.count_n = self.n
        state.next_fb += self.count_n
        if self.cp_en and not self.pd and not state.down:
            state.down = True
            if state.up:
                state.overlap_end = state.time + self.params.reset_overlap
            else:
                self._start_pulse()

    def _reference_edge(self):
        state = self.state
        widest = state.widest
        if state.pulse_start is not None and not state.pulse_reported:
            widest = max(widest, state.time - state.pulse_start)
            if state.time - state.pulse_start > self.window:
                state.pulse_reported = True
        inwin = bool(widest <= self.window)
        state.widest = 0.0
        state.reference += 1

        self.ref_times.append(state.time)
        self.ref_inwin.append(inwin)
        self.ref_vctrl.append(state.vctrl)
        self.ref_phase.append(state.phase)
        self.ref_n.append(self.n)
        self.ref_band.append(self.band)
        self.ref_pumps.append(self.cp_en and not self.pd)

        if self.cp_en and not self.pd and not state.up:
            state.up = True
            if state.down:
                state.overlap_end = state.time + self.params.reset_overlap
            else:
                self._start_pulse()
        return inwin

    def _start_pulse(self):
        self.state.pulse_start = self.state.time
        self.state.pulse_reported = False

    def _end_pulse(self, time):
        state = self.state
        if state.pulse_start is not None:
            if not state.pulse_reported:
                state.widest = max(state.widest, time - state.pulse_start)
            state.pulse_start = None
            state.pulse_reported = False

    # results

    def edge_errors(self):
        """fb_clk edge time against each reference edge, nan where none lies within half a period."""
        if not self.ref_times:
            return np.array([])
        _, errors = measure.edge_errors(self.ref_times, self.fb_edges, self.params.period)
        return errors

    def cycle_frequency(self):
        """Mean ring frequency over each reference cycle."""
        times = np.asarray(self.ref_times)
        return np.diff(self.ref_phase) / np.diff(times)


def load_band_table(path, reach=None):
    """BandTable from a vco bench curve (band, vctrl, vbp, f_ghz).

    reach = (vctrl, f_hz) adds a point below the curve for band 7 (with_reach), since the
    bench measures only band 7 so far down.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"band table {path} not found")
    rows = []
    with open(path, newline="") as source:
        lines = [line for line in source if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"band", "vctrl", "f_ghz"} <= set(reader.fieldnames):
        raise ValueError(f"{path}: header must name band, vctrl and f_ghz, got {reader.fieldnames}")
    for number, row in enumerate(reader, start=2):
        try:
            rows.append((int(row["band"]), float(row["vctrl"]), float(row["f_ghz"]) * 1e9))
        except (TypeError, ValueError):
            raise ValueError(f"{path}: line {number} is not a band, a vctrl and a frequency: {row}") from None
    if not rows:
        raise ValueError(f"{path}: no rows")

    bands = sorted({band for band, _, _ in rows})
    if bands != list(range(len(bands))):
        raise ValueError(f"{path}: bands {bands} are not 0 to {len(bands) - 1}")
    grid = sorted(vctrl for band, vctrl, _ in rows if band == 0)
    freq = np.empty((len(bands), len(grid)))
    for band in bands:
        points = sorted((vctrl, f) for b, vctrl, f in rows if b == band)
        if [vctrl for vctrl, _ in points] != grid:
            raise ValueError(f"{path}: band {band} is not on band 0's vctrl grid")
        freq[band] = [f for _, f in points]
    table = BandTable(grid, freq)
    check_band_order(table, path)
    return table if reach is None else with_reach(table, reach)


def check_band_order(table, where):
    """Fails unless every band slows as vctrl rises and each band is faster than the one below."""
    if (np.diff(table.freq, axis=1) >= 0).any():
        raise ValueError(f"{where}: a band's frequency does not fall as vctrl rises")
    if (np.diff(table.freq, axis=0) <= 0).any():
        raise ValueError(f"{where}: a band is not faster than the one below it")


def with_reach(table, reach):
    """The table with a point below its curve for the fastest band, the ring's reach (vctrl, f_hz)
    at the floor of vctrl. The other bands are scaled there by the fastest band's ratio."""
    floor, f_reach = (_number("reach", value) for value in reach)
    grid, freq = table.vctrl, table.freq
    if floor >= grid[0] or f_reach <= freq[-1, 0]:
        raise ValueError(f"reach {f_reach:.4g} Hz at {floor:.3f} V lies inside the curve")
    grid = np.concatenate(([floor], grid))
    freq = np.concatenate((freq[:, :1] * f_reach / freq[-1, 0], freq), axis=1)
    return BandTable(grid, freq)
