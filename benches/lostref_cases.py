import json
import os
from pathlib import Path

import cocotb

from relock_cases import HOLD_AFTER_FLAG, Record

FOLDER = Path(os.environ["RELOCK_DIR"])
REF_LOST = 0x08
RETURN_LIMIT = 400
DROP_LIMIT = 20


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def reference_return(dut):
    settings = json.loads((FOLDER / "holdover.json").read_text())
    record = Record(dut, "reference_return")
    harness, plant = record.harness, record.harness.plant
    period = harness.period
    events = {}
    try:
        await record.cold_start(20)
        if record.problems:
            return
        band = harness.band()
        searches = harness.searches()

        # reference stopped after its next edge
        last = float(harness.references[harness.references > harness.now()][0])
        returned = last + settings["cycles"] * period
        harness.stop_reference(last + 1e-12, returned)
        events.update(last=last, returned=returned, band=band)

        await harness.wait_for(lambda: harness.now() > last + DROP_LIMIT * period, DROP_LIMIT + 4, step=1)
        drops = [time for time, value in harness.cp_en_log if value == 0 and time > last]
        if not drops:
            record.problems.append("cp_en never fell after the reference stopped")
            return
        events["drop"] = drops[0]
        events["fb_edges"] = [time for time in plant.fb_edges if last - period / 2 < time <= drops[0] + 1e-12]
        events["held_vctrl"] = plant.vctrl

        # holdover drift, which the plant does not model, added before the return
        await harness.wait_for(lambda: harness.now() > returned - 4 * period, settings["cycles"], step=4)
        if abs(plant.vctrl - events["held_vctrl"]) > 1e-12:
            record.problems.append(f"vctrl moved in holdover from {events['held_vctrl']:.6f} to {plant.vctrl:.6f} V")
        plant.force(vctrl=plant.vctrl + settings["drift"] * (returned - drops[0]))
        events["return_vctrl"] = plant.vctrl
        if not harness.seen(REF_LOST, last):
            record.problems.append("ref_lost never set")

        # return: preset and release at the held band, no search
        flagged = await harness.wait_for(lambda: harness.locked() and harness.lock_rises(returned),
                                         RETURN_LIMIT, step=2)
        if not flagged:
            record.problems.append(f"no lock flag within {RETURN_LIMIT} cycles of the return")
            return
        events["flag"] = harness.lock_rises(returned)[0]
        await harness.wait(HOLD_AFTER_FLAG)
        if harness.lock_falls(events["flag"]):
            record.problems.append("lock flag fell after the relock")
        if harness.band() != band:
            record.problems.append(f"band {harness.band()} after the return, {band} held")
        if harness.searches() != searches:
            record.problems.append("a search after the reference returned")
    finally:
        record.save()
        (FOLDER / "reference_return_events.json").write_text(json.dumps(events))
    if record.problems:
        raise AssertionError("; ".join(record.problems))
