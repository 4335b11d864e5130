import json
import os
from pathlib import Path

import numpy as np

import cocotb

import logic_cases
from logic_cases import CTRL, Harness, ctrl_word
from bunsync.logic import Corner
from bunsync.relock import drift_scale, load_corner, scaled_table, stale_scale

FOLDER = Path(os.environ["RELOCK_DIR"])
CORNER = "relock"
COLD_LIMIT = 1000
RELOCK_LIMIT = 800

# cycles kept after the lock flag rises, so that the good cycles are seen to hold
HOLD_AFTER_FLAG = 24


def plant_corner():
    table, params, values = load_corner(FOLDER / "corner.json")
    limits = tuple(values["limits"])
    return Corner(name=CORNER, table=table, loop=params, preset_level=values["preset_level"],
                  preset_resistance=values["preset_resistance"], kp_ratio=values["kp_ratio"],
                  limits=limits, floor=limits[0], reach=float(table.frequency(7, limits[0]))), values


class Record:
    """Mode changes of one harness and what the plant and the controller did after each."""

    def __init__(self, dut, name):
        self.corner, values = plant_corner()
        logic_cases._corners[CORNER] = self.corner
        self.harness = Harness(dut, CORNER)
        self.harness.plant.window = values["window"]
        self.harness.plant.release_step = values["release_step"]
        self.name = name
        self.runs = []
        self.pd_log = []
        self.problems = []

    async def cold_start(self, mode):
        harness = self.harness
        cocotb.start_soon(harness._watch(harness.dut.pd, self.pd_log))
        await harness.start(ctrl_word(mode))
        released = await harness.wait_for(lambda: any(value == 0 for _, value in self.pd_log), 100, step=1)
        if not released:
            raise AssertionError("pd was never released")
        start = next(time for time, value in self.pd_log if value == 0)
        await self._settle("cold_start", None, mode, start, COLD_LIMIT, None)

    async def change(self, kind, mode, table=None):
        harness = self.harness
        previous = harness.plant.n
        before = len(harness.div_sel_log)
        written = await harness.write(CTRL, ctrl_word(mode))
        changed = await harness.wait_for(lambda: len(harness.div_sel_log) > before, 40, step=1)
        if not changed:
            raise AssertionError(f"div_sel did not follow the write of N = {mode}")
        if table is not None:
            harness.plant.table = table
        await self._settle(kind, previous, mode, harness.div_sel_log[before][0], RELOCK_LIMIT, written)

    async def _settle(self, kind, old, mode, start, limit, written):
        harness = self.harness
        flagged = await harness.wait_for(
            lambda: harness.locked() and harness.lock_rises(start), limit, step=2)
        if flagged:
            await harness.wait(HOLD_AFTER_FLAG)
        else:
            self.problems.append(f"{kind} {old} to {mode}: no lock flag within {limit} cycles")
        self.runs.append({"kind": kind, "from": old, "to": mode, "written": written, "start": start,
                          "flag": harness.lock_rises(start)[0] if harness.lock_rises(start) else None,
                          "end": harness.now(), "searches": harness.searches(start),
                          "band": harness.band(),
                          "status": harness.status_log[-1][1] if harness.status_log else None})

    def save(self):
        plant = self.harness.plant
        document = {
            "ref_times": list(plant.ref_times),
            "errors": [None if np.isnan(value) else float(value) for value in plant.edge_errors()],
            "frequencies": [float(value) for value in plant.cycle_frequency()],
            "n": list(plant.ref_n),
            "vctrl": [float(value) for value in plant.ref_vctrl],
            "pumps": [bool(value) for value in plant.ref_pumps],
            "runs": self.runs,
            "problems": self.problems,
        }
        (FOLDER / f"{self.name}.json").write_text(json.dumps(document))


def tour(modes, start):
    """Every ordered pair of modes once, as one walk from `start` (an Euler circuit)."""
    unused = {mode: [other for other in modes if other != mode] for mode in modes}
    stack, walk = [start], []
    while stack:
        mode = stack[-1]
        if unused[mode]:
            stack.append(unused[mode].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def mode_changes(dut):
    record = Record(dut, "mode_changes")
    try:
        await record.cold_start(20)
        for mode in (10, 12, 16):
            await record.change("new_mode", mode)
        walk = tour((10, 12, 16, 20), 16)
        for mode in walk[1:]:
            await record.change("in_band", mode)
    finally:
        record.save()
    if record.problems:
        raise AssertionError("; ".join(record.problems))


def stale_case(name, scale_of):
    async def case(dut):
        record = Record(dut, name)
        try:
            await record.cold_start(20)
            await record.change("new_mode", 10)
            corner = record.corner
            band = record.runs[0]["band"]
            scale = scale_of(corner, band)
            await record.change(name, 20, scaled_table(corner.table, scale))
            record.runs[-1]["scale"] = scale
        finally:
            record.save()
        if record.problems:
            raise AssertionError("; ".join(record.problems))
    case.__name__ = case.__qualname__ = name
    return cocotb.test(timeout_time=1000, timeout_unit="us")(case)


drifted_band = stale_case("drifted_band", lambda corner, band: drift_scale(corner.table, corner.preset_level, band))

# The bands span 3:1 or more against 2.5:1 between the outer preset frequencies, so a scale
# that takes the target out of the remembered band also takes it past every preset frequency,
# and the search ends on an end band. The bench leaves this case out unless asked for it.
stale_band = stale_case("stale_band", lambda corner, band: stale_scale(corner.table, band, 20 * 250e6, corner.limits))
