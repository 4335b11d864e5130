import heapq
import math
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import First, Lock, RisingEdge, Timer
from cocotb.simtime import get_sim_time

from bunsync import measure
from bunsync.logic import CORNER_NAMES, MODES, load_corner, search_outcomes

ROOT = Path(os.environ.get("BUNSYNC_ROOT", Path.cwd()))
TABLES = ROOT / "tests" / "cases" / "band_tables"
CORNERS = CORNER_NAMES

FEMTO = 1e-15
REF_PERIOD = 4e-9
CFG_PERIOD = 10.3e-9
WINDOW = 400e-12
LOCK_HOLD = 16

# the reference runs for longer than any case may last in simulated time
REFERENCE_SPAN = 400e-6
HOLD_AFTER_LOCK = 100
COLD_START_LIMIT = 1000
CTRL, STATUS = 0, 1
ENABLE, RESTART = 0x01, 0x80
LOCKED, SEARCHING, CAL_FAIL, REF_LOST, LOCK_LOST = 0x01, 0x02, 0x04, 0x08, 0x10

_corners = {}


def corner(name):
    if name not in _corners:
        _corners[name] = load_corner(TABLES, name)
    return _corners[name]


def ctrl_word(mode, override_band=None, restart=False):
    word = ENABLE | MODES.index(mode) << 1
    if override_band is not None:
        word |= 0x08 | override_band << 4
    return word | (RESTART if restart else 0)


class CaseFailure(AssertionError):
    pass


def number(value):
    """A resolved signal value as an integer, None for X or Z."""
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Harness:
    """The controller with the loop plant around it, an APB master and monitors."""

    def __init__(self, dut, corner_name, f_ref=250e6, vctrl=None, ref_high=None, pin_delay=0.0):
        self.dut = dut
        self.corner = corner(corner_name)
        self.f_ref = f_ref
        self.period = 1 / f_ref
        self.ref_high = self.period / 2 if ref_high is None else ref_high
        self.pin_delay = pin_delay
        self.jitter = None
        # each case starts where the one before it ended in simulated time
        self.origin = get_sim_time("fs") * FEMTO
        self.references = self.origin + self.period * np.arange(1, int(REFERENCE_SPAN / self.period) + 1)
        start_vctrl = self.corner.limits[1] if vctrl is None else vctrl
        self.plant = self.corner.plant(self.references, f_ref, MODES[0], start_vctrl, band=4, window=WINDOW,
                                       start=self.origin)
        self.toggles = []
        self.order = 0
        self.apb_lock = Lock()
        self.cfg_edges = 0
        self.cfg_origin = None
        self.polling = False
        self.status_log = []
        self.locked_log = []
        self.cp_en_log = []
        self.div_sel_log = []
        self.fb_pins = []
        self.ref_pins = []
        self.problems = []

    # start-up

    async def start(self, word=None, reset_cycles=6):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ref_clk", "fb_clk"):
            getattr(dut, name).value = 0
        dut.inwin.value = 1
        cocotb.start_soon(self._cfg_clock())
        cocotb.start_soon(self._plant_loop())
        for name, log in (("locked", self.locked_log), ("cp_en", self.cp_en_log), ("div_sel", self.div_sel_log)):
            cocotb.start_soon(self._watch(getattr(dut, name), log))
        await Timer(round(reset_cycles * self.period / FEMTO), "fs")
        dut.rst_n.value = 1
        await Timer(round(3 * self.period / FEMTO), "fs")
        self.polling = True
        cocotb.start_soon(self._poll())
        if word is not None:
            await self.write(CTRL, word)

    async def _cfg_clock(self):
        half = round(CFG_PERIOD / 2 / FEMTO)
        clock = self.dut.cfg_clk
        self.cfg_origin = get_sim_time("fs")
        while True:
            clock.value = 1
            self.cfg_edges += 1
            await Timer(half, "fs")
            clock.value = 0
            await Timer(half, "fs")

    async def _watch(self, signal, log):
        while True:
            await signal.value_change
            value = signal.value
            log.append((self.now(), number(value)))

    # loop plant

    def now(self):
        return get_sim_time("fs") * FEMTO

    def _outputs(self):
        dut = self.dut
        values = [dut.pd.value, dut.preset.value, dut.cp_en.value, dut.band.value, dut.div_sel.value]
        if not all(value.is_resolvable for value in values):
            return dict(pd=True, preset=False, cp_en=False)
        pd, preset, cp_en, band, div_sel = (number(value) for value in values)
        return dict(pd=bool(pd), preset=bool(preset), cp_en=bool(cp_en), band=band, n=MODES[div_sel])

    def _push(self, time, name, value):
        self.order += 1
        heapq.heappush(self.toggles, (round(time / FEMTO), self.order, name, value))

    def _emit(self, events):
        plant = self.plant
        for event in events:
            if event[0] == "ref":
                time = event[1] + self.pin_delay
                self._push(time, "ref_clk", 1)
                self._push(time + self.ref_high, "ref_clk", 0)
                self._push(time + self.ref_high, "inwin", int(event[2]))
            else:
                time = event[1] + self.pin_delay + (self.jitter() if self.jitter else 0.0)
                freq = plant.frequency()
                high = min(0.25 * plant.n / freq, 200e-12) if freq > 0 else 200e-12
                self._push(time, "fb_clk", 1)
                self._push(time + high, "fb_clk", 0)

    def _pins(self, now_fs):
        dut = self.dut
        while self.toggles and self.toggles[0][0] <= now_fs:
            _, _, name, value = heapq.heappop(self.toggles)
            if name == "fb_clk" and value:
                self.fb_pins.append(now_fs * FEMTO)
            elif name == "ref_clk" and value:
                self.ref_pins.append(now_fs * FEMTO)
            getattr(dut, name).value = value

    async def _plant_loop(self):
        dut, plant = self.dut, self.plant
        changes = [signal.value_change for signal in (dut.pd, dut.preset, dut.cp_en, dut.band, dut.div_sel)]
        step = 2 * REF_PERIOD
        while True:
            now_fs = get_sim_time("fs")
            now = now_fs * FEMTO
            if plant.time < now:
                self._emit(plant.advance(now))
            plant.apply(**self._outputs())
            self._pins(now_fs)

            horizon = now + step
            if self.toggles:
                horizon = min(horizon, self.toggles[0][0] * FEMTO)
            saved = plant.snapshot()
            events = plant.advance(max(horizon, plant.time), first=True)
            event_fs = max(round(plant.time / FEMTO), now_fs)
            if event_fs > now_fs:
                timer = Timer(event_fs - now_fs, "fs")
                fired = await First(timer, *changes)
                if fired is not timer:
                    plant.restore(saved)
                    continue
            self._emit(events)
            self._pins(event_fs)

    # register access

    async def _transfer(self, address, data=None, edge=None):
        dut = self.dut
        async with self.apb_lock:
            await RisingEdge(dut.cfg_clk)
            while edge is not None and self.cfg_edges < edge - 2:
                await RisingEdge(dut.cfg_clk)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(data is not None)
            dut.paddr.value = address
            dut.pwdata.value = 0 if data is None else data
            await RisingEdge(dut.cfg_clk)
            dut.penable.value = 1
            for _ in range(16):
                await RisingEdge(dut.cfg_clk)
                if number(dut.pready.value):
                    break
            else:
                raise CaseFailure(f"pready never came for address {address}")
            error = dut.pslverr.value
            value = dut.prdata.value
            dut.psel.value = 0
            dut.penable.value = 0
            if number(error) != 0:
                raise CaseFailure(f"pslverr on address {address}")
            if data is None and not value.is_resolvable:
                raise CaseFailure(f"read of address {address} returned {value}")
            return None if data is not None else value.to_unsigned()

    async def write(self, address, data, edge=None):
        """Writes one register and returns the time of the cfg_clk edge that ends the access
        phase, where the register takes the word."""
        await self._transfer(address, data, edge)
        return self.now()

    async def read(self, address):
        return await self._transfer(address)

    async def _poll(self):
        last = None
        while True:
            if not self.polling:
                await Timer(round(REF_PERIOD / FEMTO), "fs")
                continue
            value = await self.read(STATUS)
            if value != last:
                self.status_log.append((self.now(), value))
                last = value

    # observations

    def status(self, bit):
        return bool(self.status_log and self.status_log[-1][1] & bit)

    def seen(self, bit, since=0.0):
        return any(value & bit for time, value in self.status_log if time >= since)

    def searches(self, since=0.0):
        count, previous = 0, False
        for time, value in self.status_log:
            current = bool(value & SEARCHING)
            if current and not previous and time >= since:
                count += 1
            previous = current
        return count

    def locked(self):
        return number(self.dut.locked.value) == 1

    def lock_rises(self, since=0.0):
        return [time for time, value in self.locked_log if value == 1 and time >= since]

    def lock_falls(self, since=0.0):
        return [time for time, value in self.locked_log if value != 1 and time >= since]

    def band(self):
        return number(self.dut.band.value)

    def cycles(self, seconds):
        return int(round(seconds / self.period))

    async def wait(self, cycles):
        await Timer(round(cycles * self.period / FEMTO), "fs")

    async def wait_for(self, condition, cycles, step=4):
        """Waits until condition() holds, for at most `cycles` reference periods."""
        for _ in range(0, int(cycles), step):
            if condition():
                return True
            await self.wait(step)
        return condition()

    def check(self, condition, message):
        if not condition:
            self.problems.append(message)
        return condition

    def finish(self):
        if self.problems:
            self.dut._log.info(self.summary())
            raise CaseFailure("; ".join(self.problems))

    def summary(self):
        def times(log):
            return ", ".join(f"{(time - self.origin) / self.period:.1f}:{value}" for time, value in log[-12:])
        status = ", ".join(f"{(time - self.origin) / self.period:.1f}:{value:#04x}" for time, value in self.status_log[-16:])
        return (f"in reference cycles from the start: status {status}; locked {times(self.locked_log)}; "
                f"cp_en {times(self.cp_en_log)}; div_sel {times(self.div_sel_log)}; band {self.band()}; "
                f"vctrl {self.plant.vctrl:.4f} V; ring {self.plant.frequency() / 1e9:.4f} GHz")

    # the plant's own view

    def plant_locked(self, cycles=LOCK_HOLD):
        """Locked as the architecture defines it, over the last reference cycles."""
        plant = self.plant
        if len(plant.ref_times) < cycles + 1:
            return False
        errors = plant.edge_errors()[-cycles - 1:-1]
        cycles_out = plant.cycle_frequency()[-cycles:] * np.diff(plant.ref_times)[-cycles:]
        with np.errstate(invalid="ignore"):
            return bool((np.abs(errors) <= 0.01 * self.period).all()
                        and abs(cycles_out.mean() / plant.n - 1) <= 1e-3)

    def plant_lock_cycle(self, since):
        """Reference cycles from `since` to the first of 16 locked cycles that hold to the end."""
        plant = self.plant
        times = np.asarray(plant.ref_times)
        first = int(np.searchsorted(times, since))
        errors = plant.edge_errors()[first:-1]
        periods = 1 / plant.cycle_frequency()[first:]
        try:
            return measure.lock_cycle(errors, periods, self.period, plant.n)
        except (measure.NotLocked, ValueError):
            return None

    def stop_reference(self, start, stop=math.inf):
        """Removes the reference edges from `start` to `stop`."""
        keep = (self.references < start) | (self.references >= stop)
        self.references = self.references[keep]
        self.plant.reference_edges = self.references


# case building blocks

async def cold_start(harness, mode, limit=COLD_START_LIMIT, word=None):
    """Enables the controller and waits for the lock flag; returns its time or None."""
    await harness.start(ctrl_word(mode) if word is None else word)
    released = harness.now()
    if await harness.wait_for(harness.locked, limit):
        harness.dut._log.info(f"lock flag {harness.cycles(harness.now() - released)} cycles after the enable write")
        return harness.now()
    status = f"{harness.status_log[-1][1]:#04x}" if harness.status_log else "never read"
    harness.check(False, f"no lock within {limit} reference cycles (band {harness.band()}, status {status})")
    return None


def expected_bands(harness, mode):
    presets = [harness.corner.preset_frequency(band) for band in range(8)]
    return search_outcomes(presets, mode * harness.f_ref)


def holds(harness, band, target):
    low, high = harness.corner.span(band)
    return low <= target <= high


async def hold_lock(harness, since, cycles=HOLD_AFTER_LOCK):
    """Stays locked with no count error for `cycles`, and the plant is locked at the end."""
    await harness.wait(cycles)
    harness.check(not harness.lock_falls(since), f"lock flag fell at {harness.lock_falls(since)[:1]}")
    harness.check(harness.locked(), "lock flag low at the end")
    harness.check(not harness.seen(LOCK_LOST, since) and not harness.status(LOCK_LOST), "lock_lost set after lock")
    harness.check(harness.plant_locked(), "the plant is not locked at the end")


async def locked_case(harness, mode, searches=1):
    locked = await cold_start(harness, mode)
    if locked is None:
        return None
    bands = expected_bands(harness, mode)
    harness.check(harness.band() in bands, f"band {harness.band()}, expected {bands}")
    harness.check(holds(harness, harness.band(), mode * harness.f_ref),
                  f"band {harness.band()} does not hold {mode * harness.f_ref / 1e9:.3f} GHz")
    await hold_lock(harness, locked)
    if searches is not None:
        harness.check(harness.searches() == searches, f"{harness.searches()} searches, expected {searches}")
    return locked


# cases

def register(name, timeout_us=60):
    def decorate(function):
        globals()[name] = cocotb.test(name=name, timeout_time=timeout_us, timeout_unit="us")(function)
        CASES.append(name)
        return function
    return decorate


CASES = []


def every_mode_case(corner_name, mode):
    async def case(dut):
        harness = Harness(dut, corner_name)
        await locked_case(harness, mode)
        harness.finish()
    return case


for _corner in CORNERS:
    for _mode in MODES:
        register(f"cold_start_{_corner}_n{_mode}")(every_mode_case(_corner, _mode))


def band_edge_centre(name, mode=20):
    """Geometric mean of the two preset frequencies that bracket N·250 MHz."""
    loaded = corner(name)
    presets = [loaded.preset_frequency(band) for band in range(8)]
    target = mode * 250e6
    above = next((band for band in range(8) if presets[band] >= target), 7)
    below = max(above - 1, 0)
    return math.sqrt(presets[below] * presets[above])


def target_sweep_case(corner_name, step):
    async def case(dut):
        mode = 20
        f_ref = band_edge_centre(corner_name, mode) * (1 + step * 0.005) / mode
        harness = Harness(dut, corner_name, f_ref=f_ref)
        locked = await cold_start(harness, mode)
        if locked is not None:
            band = harness.band()
            harness.check(holds(harness, band, mode * f_ref),
                          f"band {band} does not hold {mode * f_ref / 1e9:.4f} GHz")
            await hold_lock(harness, locked, cycles=40)
        harness.finish()
    return case


for _corner in ("ss", "ff"):
    for _step in range(-16, 17):
        register(f"target_sweep_{_corner}_{_step * 0.5:+.1f}pct")(target_sweep_case(_corner, _step))


def window_offset_case(offset_ps):
    async def case(dut):
        harness = Harness(dut, "ss", ref_high=REF_PERIOD / 2 + offset_ps * 1e-12)
        await locked_case(harness, 20, searches=1)
        harness.finish()
    return case


for _offset in (-100, -50, 0, 50, 100):
    register(f"window_offset_ss_n20_{_offset:+d}ps")(window_offset_case(_offset))


def out_of_range_case(corner_name, fast):
    async def case(dut):
        loaded = corner(corner_name)
        if fast:
            mode, f_ref = 20, 1.1 * loaded.span(7)[1] / 20
        else:
            mode, f_ref = 10, 0.9 * loaded.span(0)[0] / 10
        harness = Harness(dut, corner_name, f_ref=f_ref)
        await harness.start(ctrl_word(mode))
        failed = await harness.wait_for(lambda: harness.status(CAL_FAIL), 1500, step=8)
        harness.check(failed, "cal_fail never set")
        await harness.wait(100)
        harness.check(not harness.lock_rises(), "lock flag set")
        harness.check(harness.band() == (7 if fast else 0), f"band {harness.band()}")
        harness.check(harness.status(CAL_FAIL), "cal_fail cleared")
        harness.finish()
    return case


for _corner in CORNERS:
    register(f"reference_too_fast_{_corner}", timeout_us=80)(out_of_range_case(_corner, True))
    register(f"reference_too_slow_{_corner}", timeout_us=200)(out_of_range_case(_corner, False))


@register("reference_beyond_band7_tt")
async def reference_beyond_band7(dut):
    mode = 20
    loaded = corner("tt")
    f_ref = 1.01 * loaded.span(7)[1] / mode
    harness = Harness(dut, "tt", f_ref=f_ref)
    await harness.start(ctrl_word(mode))
    failed = await harness.wait_for(lambda: harness.status(CAL_FAIL), 1500, step=8)
    harness.check(failed, "cal_fail never set")
    harness.check(harness.searches() >= 1, "no search")
    harness.check(harness.band() == 7, f"band {harness.band()}, expected 7")
    await harness.wait(200)
    limit = harness.plant.limits[0]
    harness.check(harness.plant.vctrl - limit < 0.01, f"vctrl {harness.plant.vctrl:.4f} V, {limit:.4f} V at its limit")
    harness.check(not harness.lock_rises(), "lock flag set")
    harness.finish()


@register("pull_in_band7_ss_cold", timeout_us=80)
async def pull_in_band7(dut):
    # slow and cold: the target lies 35 % above band 7's preset frequency, inside its range
    mode = 20
    loaded = corner("ss_cold")
    target = 1.35 * loaded.preset_frequency(7)
    harness = Harness(dut, "ss_cold", f_ref=target / mode)
    harness.check(holds(harness, 7, target), f"band 7 does not hold {target / 1e9:.3f} GHz")
    harness.check(expected_bands(harness, mode) == [7], f"the search may end in {expected_bands(harness, mode)}")

    locked = await cold_start(harness, mode)
    released = [time for time, value in harness.cp_en_log if value == 1]
    harness.check(not harness.seen(CAL_FAIL), "cal_fail set")
    harness.check(harness.band() == 7, f"band {harness.band()}")
    harness.check(harness.searches() == 1, f"{harness.searches()} searches")
    if locked is not None and released:
        harness.dut._log.info(f"the model locked {harness.plant_lock_cycle(released[0])} cycles after cp_en rose")
        await hold_lock(harness, locked)
        harness.check(not harness.seen(CAL_FAIL), "cal_fail set after lock")
    harness.finish()


@register("vctrl_floor_band7_ss", timeout_us=80)
async def vctrl_floor(dut):
    # power-up with C1 empty: band 7 with vctrl at its floor, the ring at its reach. The target is
    # band 7's preset frequency, so that the search ends in band 7 whichever band holds 5.0 GHz.
    mode = 20
    loaded = corner("ss")
    harness = Harness(dut, "ss", f_ref=loaded.preset_frequency(7) / mode, vctrl=loaded.floor)
    harness.plant.apply(band=7)
    locked = await locked_case(harness, mode)
    if locked is None or harness.band() != 7:
        harness.check(False, f"the ss loop at band 7's preset frequency is not in band 7 (band {harness.band()})")
        harness.finish()

    # runaway: vctrl to the floor in lock, fb_clk at the reach over N
    before = len(harness.plant.fb_edges)
    harness.plant.force(vctrl=loaded.floor)
    disturbed = harness.now()

    # the runaway loses lock, so the sticky lock_lost is cleared before the relock is judged
    harness.check(await harness.wait_for(lambda: harness.seen(LOCK_LOST, disturbed), 100, step=1),
                  "lock_lost not set by the runaway")
    await harness.write(STATUS, LOCK_LOST)
    relocked = await harness.wait_for(lambda: harness.lock_rises(disturbed + 1e-9) and harness.locked(), 800)
    fastest = 1 / np.min(np.diff(harness.plant.fb_edges[before:])) if len(harness.plant.fb_edges) > before + 1 else 0
    harness.check(fastest > 0.9 * loaded.reach / mode,
                  f"fb_clk reached only {fastest / 1e6:.0f} MHz against {loaded.reach / mode / 1e6:.0f} MHz")
    harness.check(relocked, f"no lock flag after the runaway (the model locked "
                            f"{harness.plant_lock_cycle(disturbed)} cycles after it)")
    harness.check(harness.band() == 7, f"band {harness.band()} after the runaway")
    harness.check(harness.searches(disturbed) <= 1, f"{harness.searches(disturbed)} searches after the runaway")
    if relocked:
        await hold_lock(harness, harness.lock_rises(disturbed + 1e-9)[-1])
    harness.finish()


@register("reference_stop_restart_tt", timeout_us=80)
async def reference_stop(dut):
    mode = 20
    harness = Harness(dut, "tt")
    locked = await locked_case(harness, mode)
    if locked is None:
        harness.finish()
    band = harness.band()
    searches = harness.searches()

    # stop after the next edge, for 150 periods
    last = harness.references[harness.references > harness.now()][0]
    harness.stop_reference(last + 1e-12, last + 150 * harness.period)
    await harness.wait_for(lambda: harness.now() > last + 40 * harness.period, 50)
    fb_after = [time for time in harness.fb_pins if time > last]
    drops = [time for time, value in harness.cp_en_log if value == 0 and time > last]
    harness.check(bool(drops), "cp_en never fell")
    if drops:
        edges = sum(time <= drops[0] for time in fb_after)
        harness.check(edges <= 4, f"cp_en fell on the fb_clk edge {edges} after the last reference edge "
                                  f"(the first {1e12 * (fb_after[0] - last):.0f} ps after it)")
        falls = harness.lock_falls(last)
        harness.check(bool(falls) and falls[0] <= drops[0] + 1e-12, "lock flag did not fall with cp_en")

        # holdover: vctrl stays on C1
        held = harness.plant.vctrl
        await harness.wait(60)
        harness.check(harness.plant.vctrl == held, "vctrl moved in holdover")
        drift = harness.plant.frequency() / (mode * 250e6) - 1
        harness.check(abs(drift) < 0.1, f"holdover frequency {100 * drift:+.1f} % off")
    harness.check(harness.seen(REF_LOST, last), "ref_lost never set")

    # the reference returns: preset and release at the held band
    # lock_lost is cleared once the lock detector has seen the returning reference and reported
    # the loss, which takes a few cycles to reach the status register.
    restart = last + 150 * harness.period
    await harness.wait_for(lambda: harness.now() > restart + 20 * harness.period, 220)
    await harness.write(STATUS, LOCK_LOST)
    relocked = await harness.wait_for(lambda: harness.lock_rises(restart) and harness.locked(), 300)
    harness.check(relocked, "no lock after the reference returned")
    harness.check(harness.band() == band, f"band {harness.band()} after the restart, held {band}")
    harness.check(harness.searches() == searches, "a search after the reference returned")
    if relocked:
        harness.dut._log.info(f"lock flag {harness.cycles(harness.lock_rises(restart)[0] - restart)} cycles "
                              "after the reference returned")
        await hold_lock(harness, harness.lock_rises(restart)[0])
    harness.finish()


@register("fb_jitter_tt", timeout_us=60)
async def fb_jitter(dut):
    mode = 20
    harness = Harness(dut, "tt", pin_delay=250e-12)
    locked = await locked_case(harness, mode)
    if locked is None:
        harness.finish()

    # fb_clk pins alternate around the reference edge, with a fixed-seed spread on top
    generator = np.random.default_rng(7)
    sign = [1.0]

    def jitter():
        sign[0] = -sign[0]
        return sign[0] * 150e-12 + generator.uniform(-100e-12, 100e-12)

    harness.jitter = jitter
    start = harness.now()
    await harness.wait(600)
    drops = [time for time, value in harness.cp_en_log if value == 0 and time > start]
    harness.check(not drops, f"cp_en fell at {drops[:1]}")
    harness.check(not harness.seen(REF_LOST, start), "ref_lost set")
    harness.check(not harness.lock_falls(start), "lock flag fell")
    harness.finish()


@register("power_down_without_reference_tt", timeout_us=80)
async def power_down(dut):
    mode = 20
    harness = Harness(dut, "tt")
    locked = await locked_case(harness, mode, searches=None)
    if locked is None:
        harness.finish()

    last = harness.references[harness.references > harness.now()][0]
    restart = last + 200 * harness.period
    harness.stop_reference(last + 1e-12, restart)
    await harness.wait_for(lambda: harness.now() > last + 20 * harness.period, 40)
    await harness.write(CTRL, ctrl_word(mode) & ~ENABLE)
    written = harness.now()
    await Timer(round(3 * CFG_PERIOD / FEMTO), "fs")
    harness.check(number(dut.pd.value) == 1, "pd not asserted")
    harness.check(not harness.locked(), "lock flag high in power-down")
    edges = len(harness.plant.fb_edges)
    await harness.wait(20)
    harness.check(len(harness.plant.fb_edges) == edges, "fb_clk edges in power-down")

    # enable again with the reference still stopped: pd waits for ref_clk
    await harness.write(CTRL, ctrl_word(mode))
    await harness.wait_for(lambda: harness.now() > restart - 10 * harness.period, 200)
    harness.check(number(dut.pd.value) == 1, "pd released with the reference stopped")
    relocked = await harness.wait_for(lambda: harness.lock_rises(restart) and harness.locked(), COLD_START_LIMIT)
    harness.check(relocked, "no lock after power-down")
    if relocked:
        harness.check(harness.band() in expected_bands(harness, mode), f"band {harness.band()}")
    harness.check(written > last, "write before the reference stopped")
    harness.finish()


@register("ctrl_write_sweep_tt", timeout_us=120)
async def ctrl_write_sweep(dut):
    old, new = 12, 16
    harness = Harness(dut, "tt")
    locked = await cold_start(harness, old)
    if locked is None:
        harness.finish()
    start = harness.now()

    # each write's access edge within a fortieth of a period of k/20 of a reference period
    # after a rising reference edge, at the first cfg_clk edge that lies there
    cfg_fs = 2 * round(CFG_PERIOD / 2 / FEMTO)
    for step in range(20):
        mode = new if step % 2 == 0 else old
        now_edge = harness.cfg_edges
        phases = []
        for ahead in range(4, 200):
            edge_time = (harness.cfg_origin + (now_edge + ahead - 1) * cfg_fs) * FEMTO
            offset = (edge_time - harness.origin - step * harness.period / 20) % harness.period
            phases.append((min(offset, harness.period - offset), ahead))
            if phases[-1][0] <= harness.period / 40:
                break
        miss, ahead = min(phases)
        harness.check(miss <= harness.period / 40, f"write {step} lands {miss * 1e12:.0f} ps off its phase")
        await harness.write(CTRL, ctrl_word(mode), edge=now_edge + ahead)
        await harness.wait(40)
    seen = {value for time, value in harness.div_sel_log if time >= start}
    allowed = {MODES.index(old), MODES.index(new)}
    harness.check(seen <= allowed, f"div_sel took {sorted(seen - allowed)}")
    harness.check(len([1 for time, _ in harness.div_sel_log if time >= start]) == 20,
                  f"{len([1 for time, _ in harness.div_sel_log if time >= start])} div_sel changes for 20 writes")

    # a new N reaches the divider only at a rising reference edge
    rises = np.asarray(harness.ref_pins)
    off_edge = [time for time, _ in harness.div_sel_log
                if time >= start and np.min(np.abs(rises - time)) > 1e-12]
    harness.check(not off_edge, f"div_sel changed away from a rising reference edge at {off_edge[:3]}")
    relocked = await harness.wait_for(harness.locked, COLD_START_LIMIT)
    harness.check(relocked, "no lock after the writes")
    harness.check(number(harness.dut.div_sel.value) == MODES.index(old), "div_sel not the last mode written")
    harness.finish()


@register("mode_change_in_search_tt", timeout_us=60)
async def mode_change_in_search(dut):
    harness = Harness(dut, "tt")
    await harness.start(ctrl_word(10))
    searching = await harness.wait_for(lambda: harness.status(SEARCHING), 200, step=2)
    harness.check(searching, "no search seen")
    await harness.wait(50)
    harness.check(harness.status(SEARCHING), "search over before the mode change")
    await harness.write(CTRL, ctrl_word(20))
    changed = harness.now()
    locked = await harness.wait_for(harness.locked, COLD_START_LIMIT)
    harness.check(locked, "no lock after the mode change")
    if locked:
        harness.check(harness.plant.n == 20, f"N = {harness.plant.n}")
        bands = expected_bands(harness, 20)
        harness.check(harness.band() in bands, f"band {harness.band()}, expected {bands}")
        await hold_lock(harness, harness.lock_rises(changed)[0])
    harness.finish()


@register("restart_tt", timeout_us=60)
async def restart(dut):
    mode = 16
    harness = Harness(dut, "tt")
    locked = await locked_case(harness, mode)
    if locked is None:
        harness.finish()
    await harness.write(CTRL, ctrl_word(mode, restart=True))
    requested = harness.now()
    relocked = await harness.wait_for(lambda: harness.lock_rises(requested) and harness.locked(), COLD_START_LIMIT)
    harness.check(relocked, "no lock after restart")
    harness.check(harness.searches(requested) == 1, f"{harness.searches(requested)} searches after restart")
    harness.check((await harness.read(CTRL)) & RESTART == 0, "restart did not clear")
    if relocked:
        await hold_lock(harness, harness.lock_rises(requested)[0])
    harness.finish()


# phase acquisition before release

def edges_after(log, since, value):
    return [time for time, level in log if level == value and time >= since]


async def second_mode(harness, first, second):
    """Cold start at `first`, then a search and lock at `second`; returns the lock time or None."""
    if await locked_case(harness, first) is None:
        return None
    await harness.write(CTRL, ctrl_word(second))
    changed = harness.now()
    relocked = await harness.wait_for(lambda: harness.lock_rises(changed) and harness.locked(), COLD_START_LIMIT)
    harness.check(relocked, f"no lock at N = {second}")
    return harness.lock_rises(changed)[0] if relocked else None


@register("align_in_band_tt", timeout_us=80)
async def align_in_band(dut):
    harness = Harness(dut, "tt")
    preset_log = []
    cocotb.start_soon(harness._watch(dut.preset, preset_log))
    if await second_mode(harness, 20, 12) is None:
        harness.finish()
    band = harness.band()
    searches = harness.searches()

    # back to N = 20 in its remembered band
    before = len(harness.div_sel_log)
    await harness.write(CTRL, ctrl_word(20))
    changed = await harness.wait_for(lambda: len(harness.div_sel_log) > before, 40, step=1)
    harness.check(changed, "div_sel did not change")
    changed = harness.div_sel_log[before][0]
    relocked = await harness.wait_for(lambda: harness.lock_rises(changed) and harness.locked(), 300)
    harness.check(relocked, "no lock after the in-band change")

    # pumps off for two cycles, on with vctrl held for eight, then released
    falls = edges_after(harness.cp_en_log, changed, 0)
    rises = edges_after(harness.cp_en_log, changed, 1)
    held = edges_after(preset_log, changed, 1)
    released = edges_after(preset_log, changed, 0)
    harness.check(bool(falls) and harness.cycles(falls[0] - changed) == 0, "cp_en did not fall with div_sel")
    harness.check(bool(held) and harness.cycles(held[0] - changed) == 0, "preset did not rise with div_sel")
    harness.check(bool(rises) and harness.cycles(rises[0] - changed) == 2,
                  f"cp_en rose {harness.cycles(rises[0] - changed) if rises else None} cycles after div_sel, not 2")
    harness.check(bool(released) and harness.cycles(released[0] - changed) == 10,
                  f"preset fell {harness.cycles(released[0] - changed) if released else None} cycles after div_sel, "
                  "not 10")
    if rises and released:
        harness.check(len(edges_after(harness.cp_en_log, rises[0], 0)) == 0 or
                      edges_after(harness.cp_en_log, rises[0], 0)[0] > released[0], "cp_en fell before the release")
        flags = harness.lock_rises(changed)
        harness.check(not flags or flags[0] > released[0], "lock flag before the release")
    harness.check(harness.searches() == searches, "a search in band")
    harness.check(harness.band() in expected_bands(harness, 20), f"band {harness.band()}")
    harness.check(band in expected_bands(harness, 12), f"band {band} at N = 12")
    if relocked:
        await hold_lock(harness, harness.lock_rises(changed)[0])
    harness.finish()


@register("align_reference_stop_tt", timeout_us=80)
async def align_reference_stop(dut):
    harness = Harness(dut, "tt")
    preset_log = []
    cocotb.start_soon(harness._watch(dut.preset, preset_log))
    if await second_mode(harness, 20, 12) is None:
        harness.finish()
    band = harness.band()
    searches = harness.searches()

    # in-band change, and the reference stops three cycles into the acquisition
    await harness.write(CTRL, ctrl_word(20))
    written = harness.now()
    aligning = await harness.wait_for(lambda: edges_after(harness.cp_en_log, written, 1), 60, step=1)
    harness.check(aligning, "cp_en never rose after the change")
    start = harness.references[harness.references > harness.now()][2] + 1e-12
    restart = start + 60 * harness.period
    harness.stop_reference(start, restart)
    await harness.wait_for(lambda: harness.now() > start + 20 * harness.period, 40)
    drops = edges_after(harness.cp_en_log, start, 0)
    harness.check(bool(drops), "cp_en did not fall with the reference stopped")
    harness.check(harness.seen(REF_LOST, start), "ref_lost never set")
    harness.check(not edges_after(preset_log, written + harness.period, 0) or
                  edges_after(preset_log, written + harness.period, 0)[0] > restart,
                  "preset fell while the reference was stopped")

    # the reference returns: preset, acquisition and release at the held band
    await harness.wait_for(lambda: harness.now() > restart, 100)
    await harness.write(STATUS, LOCK_LOST)
    relocked = await harness.wait_for(lambda: harness.lock_rises(restart) and harness.locked(), 300)
    harness.check(relocked, "no lock after the reference returned")
    released = edges_after(preset_log, restart, 0)
    rises = edges_after(harness.cp_en_log, restart, 1)
    harness.check(bool(released) and bool(rises) and released[0] - rises[0] > 7.5 * harness.period,
                  "no acquisition of eight cycles before the release")
    harness.check(harness.searches() == searches, "a search after the reference returned")
    harness.check(harness.band() in expected_bands(harness, 20), f"band {harness.band()} at N = 20")
    harness.check(band in expected_bands(harness, 12), f"band {band} at N = 12")
    if relocked:
        await hold_lock(harness, harness.lock_rises(restart)[0])
    harness.finish()


@register("align_after_search_tt", timeout_us=60)
async def align_after_search(dut):
    harness = Harness(dut, "tt")
    preset_log, searching_log = [], []
    cocotb.start_soon(harness._watch(dut.preset, preset_log))
    cocotb.start_soon(harness._watch(dut.searching, searching_log))
    locked = await locked_case(harness, 16)
    if locked is None:
        harness.finish()

    # the search ends with eight cycles of acquisition before the release
    rises = edges_after(harness.cp_en_log, 0.0, 1)
    released = edges_after(preset_log, 0.0, 0)
    released = [time for time in released if rises and time > rises[0]]
    harness.check(bool(rises) and bool(released), "no release after the search")
    if rises and released:
        harness.check(harness.cycles(released[0] - rises[0]) == 8,
                      f"preset fell {harness.cycles(released[0] - rises[0])} cycles after cp_en rose, not 8")
        harness.check(locked > released[0], "lock flag before the release")
        ends = edges_after(searching_log, 0.0, 0)
        harness.check(bool(ends) and ends[-1] <= rises[0], "searching still set in the acquisition")
    harness.finish()
