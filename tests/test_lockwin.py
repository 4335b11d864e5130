import numpy as np
import pytest

from bunsync import lockwin, ngspice

PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = 4 * NS


def square(t, intervals, vdd=VDD, edge=10 * PS):
    """A trace high over each (rise, fall) interval, with linear edges centred on the times."""
    v = np.zeros(t.size)
    for rise, fall in intervals:
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge + 0.5, (fall - t) / edge + 0.5), 0, 1) * vdd)
    return v


def detector_traces(widths, kinds):
    t = np.arange(0, (len(widths) + 1) * PERIOD, 1 * PS)
    up, dn = [], []
    for index, (width, kind) in enumerate(zip(widths, kinds)):
        cycle = lockwin.Cycle(kind, width, (index + 0.5) * PERIOD)
        rise_fall_up, rise_fall_dn = lockwin.pulse_times(cycle, 20 * PS, 45 * PS)
        up.append(rise_fall_up)
        dn.append(rise_fall_dn)
    return t, square(t, up), square(t, dn)


# pulse plan

def test_schedule_puts_one_pulse_in_each_cycle():
    cycles = lockwin.schedule(1 * NS, PERIOD, [("overlap", 60 * PS), ("dn", 650 * PS), ("up", 400 * PS)])
    assert [cycle.kind for cycle in cycles] == ["overlap", "dn", "up"]
    assert [cycle.edge for cycle in cycles] == pytest.approx([1 * NS, 5 * NS, 9 * NS])
    assert cycles[1].width == pytest.approx(650 * PS)


def test_schedule_rejects_bad_cycles():
    with pytest.raises(ValueError):
        lockwin.schedule(1 * NS, PERIOD, [])
    with pytest.raises(ValueError):
        lockwin.schedule(1 * NS, PERIOD, [("both", 300 * PS)])
    with pytest.raises(ValueError):
        lockwin.schedule(1 * NS, PERIOD, [("up", 0.0)])


def test_pulse_shapes_follow_the_detector():
    up, dn = lockwin.pulse_times(lockwin.Cycle("up", 300 * PS, 10 * NS), 20 * PS, 45 * PS)
    assert up == pytest.approx((10.02 * NS, 10.32 * NS))
    assert dn == pytest.approx((10.275 * NS, 10.32 * NS))

    up, dn = lockwin.pulse_times(lockwin.Cycle("dn", 300 * PS, 10 * NS), 20 * PS, 45 * PS)
    assert up == pytest.approx((10.02 * NS, 10.065 * NS))
    assert dn == pytest.approx((9.765 * NS, 10.065 * NS))

    with pytest.raises(ValueError):
        lockwin.pulse_times(lockwin.Cycle("both", 300 * PS, 10 * NS), 20 * PS, 45 * PS)


def test_pwl_rejects_overlapping_pulses():
    assert lockwin.pwl([(1 * NS, 2 * NS)], VDD, 20 * PS, 3 * NS).startswith("0.000000e+00 0 9.900000e-10 0")
    with pytest.raises(ValueError):
        lockwin.pwl([(1 * NS, 2 * NS), (1.5 * NS, 2.5 * NS)], VDD, 20 * PS, 3 * NS)
    with pytest.raises(ValueError):
        lockwin.pwl([(1 * NS, 2 * NS)], VDD, 20 * PS, 1.5 * NS)


# widths at the pins

def test_widths_at_pins_take_the_wider_output():
    widths = [300 * PS, 450 * PS, 45 * PS]
    t, up, dn = detector_traces(widths, ["up", "dn", "overlap"])
    centres = (np.arange(3) + 0.5) * PERIOD
    found = lockwin.widths_at_pins(t, up, dn, centres, 1.5 * NS, VDD)
    np.testing.assert_allclose(found, widths, atol=1 * PS)

    # the same pulses on the other output give the same widths
    found = lockwin.widths_at_pins(t, dn, up, centres, 1.5 * NS, VDD)
    np.testing.assert_allclose(found, widths, atol=1 * PS)


def test_widths_at_pins_fail_without_a_pulse():
    t, up, dn = detector_traces([300 * PS, 300 * PS], ["up", "up"])
    with pytest.raises(ValueError):
        lockwin.widths_at_pins(t, np.zeros(t.size), dn, [0.5 * PERIOD], 1.5 * NS, VDD)
    with pytest.raises(ValueError):
        lockwin.widths_at_pins(t, up, dn, [0.1 * PERIOD], 1.5 * NS, VDD)


# readings

def test_readings_high_low_and_off_rail():
    t = np.arange(0, 12 * NS, 10 * PS)
    inwin = np.where(t < 4 * NS, VDD, 0.0)
    inwin[(t > 8 * NS) & (t < 9 * NS)] = VDD / 2
    spans = [(1 * NS, 3.5 * NS), (5 * NS, 7.5 * NS), (7.5 * NS, 11 * NS)]
    assert lockwin.readings(t, inwin, spans, VDD) == [True, False, None]


def test_readings_need_the_span_in_the_data():
    t = np.arange(0, 4 * NS, 10 * PS)
    with pytest.raises(ValueError):
        lockwin.readings(t, np.full(t.size, VDD), [(3 * NS, 5 * NS)], VDD)
    with pytest.raises(ValueError):
        lockwin.readings(t, np.full(t.size - 1, VDD), [(1 * NS, 2 * NS)], VDD)


# window

def test_window_between_last_high_and_first_low():
    widths = np.arange(200, 751, 25) * PS
    inside = [bool(width < 412 * PS) for width in widths]
    edge, misses = lockwin.window(widths, inside)
    assert edge == pytest.approx(412.5 * PS)
    assert misses == []

    edge, _ = lockwin.window(widths, [bool(width < 612 * PS) for width in widths])
    assert edge == pytest.approx(612.5 * PS)


def test_window_counts_disagreeing_readings():
    widths = np.arange(200, 751, 25) * PS
    inside = [bool(width < 412 * PS) for width in widths]
    inside[-1] = True
    inside[1] = None
    edge, misses = lockwin.window(widths, inside)
    assert edge == pytest.approx(412.5 * PS)
    assert misses == [1, widths.size - 1]


def test_window_outside_the_sweep_fails():
    widths = np.arange(200, 751, 25) * PS
    with pytest.raises(ValueError):
        lockwin.window(widths, [True] * widths.size)
    with pytest.raises(ValueError):
        lockwin.window(widths, [False] * widths.size)
    with pytest.raises(ValueError):
        lockwin.window(widths[:-1], [True] * widths.size)
    with pytest.raises(ValueError):
        lockwin.window(widths[::-1], [True] * widths.size)


# delays

def ramp_traces(start, fall, t):
    anyp = square(t, [(start, start + 600 * PS)])
    ramp = VDD - square(t, [(fall, start + 700 * PS)], edge=40 * PS)
    return anyp, ramp


def test_delay_from_a_rise_to_the_next_fall():
    t = np.arange(0, 4 * NS, 1 * PS)
    anyp, ramp = ramp_traces(1.0 * NS, 1.4 * NS, t)
    assert lockwin.delay(t, anyp, ramp, 1 * NS, 0.9 * NS, VDD) == pytest.approx(400 * PS, abs=1 * PS)

    # anyp falls 600 ps after it rises, and the ramp rises only after it falls
    assert lockwin.delay(t, anyp, anyp, 1 * NS, 0.9 * NS, VDD) == pytest.approx(600 * PS, abs=1 * PS)
    with pytest.raises(ValueError):
        lockwin.delay(t, ramp, anyp, 1 * NS, 0.9 * NS, VDD)


def test_delay_fails_without_a_fall_or_outside_the_data():
    t = np.arange(0, 4 * NS, 1 * PS)
    anyp, _ = ramp_traces(1.0 * NS, 1.4 * NS, t)
    with pytest.raises(ValueError):
        lockwin.delay(t, anyp, np.full(t.size, VDD), 1 * NS, 0.9 * NS, VDD)
    with pytest.raises(ValueError):
        lockwin.delay(t, anyp, np.full(t.size, VDD), 3.5 * NS, 0.9 * NS, VDD)
    with pytest.raises(ValueError):
        lockwin.delay(t, anyp[:-1], np.full(t.size, VDD), 1 * NS, 0.9 * NS, VDD)


# bracket search

def test_next_width_moves_towards_the_window():
    # both read high: one spacing above the widest
    assert lockwin.next_width([400 * PS, 425 * PS], [True, True], 25 * PS, 250 * PS, 650 * PS) == pytest.approx(450 * PS)

    # both read low: one spacing below the narrowest
    assert lockwin.next_width([425 * PS, 400 * PS], [False, False], 25 * PS, 250 * PS, 650 * PS) == pytest.approx(375 * PS)

    # high then a low far above it: one spacing above the high
    assert lockwin.next_width([650 * PS, 400 * PS], [False, True], 25 * PS, 250 * PS, 650 * PS) == pytest.approx(425 * PS)


def test_next_width_stops_once_bracketed():
    assert lockwin.next_width([650 * PS, 400 * PS, 425 * PS], [False, True, False], 25 * PS, 250 * PS, 650 * PS) is None
    assert lockwin.next_width([400 * PS, 425 * PS], [None, False], 25 * PS, 250 * PS, 650 * PS) is None

    # the order of the widths does not matter, and a narrow width read low sends the search lower
    assert lockwin.next_width([425 * PS, 400 * PS], [False, True], 25 * PS, 250 * PS, 650 * PS) is None
    assert lockwin.next_width([425 * PS, 400 * PS], [True, False], 25 * PS, 250 * PS, 650 * PS) == pytest.approx(375 * PS)


def test_next_width_fails_outside_the_range_or_on_bad_input():
    with pytest.raises(ValueError):
        lockwin.next_width([260 * PS], [False], 25 * PS, 250 * PS, 650 * PS)
    with pytest.raises(ValueError):
        lockwin.next_width([640 * PS], [True], 25 * PS, 250 * PS, 650 * PS)
    with pytest.raises(ValueError):
        lockwin.next_width([400 * PS, 425 * PS], [True], 25 * PS, 250 * PS, 650 * PS)
    with pytest.raises(ValueError):
        lockwin.next_width([], [], 25 * PS, 250 * PS, 650 * PS)


# latch node held for the operating point

@pytest.mark.parametrize("instance, term", [("xdut", "v(xdut.qbs)=0"),
                                            ("xdut.xlockwin", "v(xdut.xlockwin.qbs)=0")])
def test_latch_hold_names_the_node_under_the_instance(instance, term):
    assert lockwin.latch_hold(instance) == term


@pytest.mark.parametrize("instance", ["", "xdut.", ".xdut", "x dut", "v(xdut)", None])
def test_latch_hold_garbled_instance_fails(instance):
    with pytest.raises(ValueError):
        lockwin.latch_hold(instance)


def test_held_node_lies_between_the_clear_and_q_nmos():
    from pathlib import Path

    netlist = Path(__file__).resolve().parent.parent / "spice" / "lockwin.sp"
    devices = [line.split() for line in netlist.read_text().splitlines()
               if line[:1] in "Nn" and "qbs" in line.split()[1:5]]
    gates = sorted(words[2] for words in devices)
    assert gates == ["clrn", "q"]
    assert all(words[5].startswith("nmos") for words in devices)


# operating point of decks that hold the window

def test_core_holds_add_the_stack_and_option_only_when_asked():
    assert lockwin.core_holds("xdut", ()) == ("v(xdut.qbs)=0", "")
    holds, options = lockwin.core_holds("xdut", ("stack", "noopiter"))
    assert holds.split() == ["v(xdut.qbs)=0"] + [f"v(xdut.{node})=0.5" for node in ("rs1", "rs2", "rs3", "rsw")]
    assert options == ".options noopiter\n"
    assert lockwin.core_holds("xdut", ("noopiter",))[0] == "v(xdut.qbs)=0"


def test_core_holds_unknown_means_fails():
    with pytest.raises(ValueError):
        lockwin.core_holds("xdut", ("rshunt",))


def test_stack_nodes_are_the_window_stack():
    from pathlib import Path

    netlist = Path(__file__).resolve().parent.parent / "spice" / "lockwin.sp"
    stack = [line.split() for line in netlist.read_text().splitlines() if line.startswith(("Nrs", "Nsw"))]
    inner = sorted({node for words in stack for node in words[1:4:2]} - {"ramp", "vss"})
    assert inner == sorted(lockwin.STACK)


OP_FAILED = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xref_drv.inner"
"""
STOPPED = """Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node "xdut.up"
"""


def test_operating_point_failure_told_from_a_stopped_run():
    assert ngspice.operating_point_failed(OP_FAILED)
    assert not ngspice.operating_point_failed(STOPPED)
    assert not ngspice.operating_point_failed("")


def test_operating_point_failed_needs_text():
    with pytest.raises(TypeError):
        ngspice.operating_point_failed(None)


def fake_runs(monkeypatch, tmp_path, outcomes):
    """ngspice.run replaced: each call takes the next log text, and a text fails the run."""
    from bunsync import ngspice
    from bunsync.waveform import SimulationError

    decks = []

    def run(deck, name, folder):
        decks.append(deck)
        text = outcomes[len(decks) - 1]
        (tmp_path / f"{name}.log").write_text(text or "bunsync: analysis done\n")
        if text:
            raise SimulationError(f"ngspice failed on {name}")
        return tmp_path / f"{name}.log"

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_run_core_tries_the_next_means_after_an_operating_point_failure(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [OP_FAILED, None])
    lockwin.run_core(lambda means: repr(means), "lock", tmp_path)
    assert decks == [repr(lockwin.CORE_MEANS[0]), repr(lockwin.CORE_MEANS[1])]


def test_run_core_raises_other_failures_at_once(monkeypatch, tmp_path):
    from bunsync.waveform import SimulationError

    decks = fake_runs(monkeypatch, tmp_path, [STOPPED, None])
    with pytest.raises(SimulationError):
        lockwin.run_core(lambda means: repr(means), "lock", tmp_path)
    assert len(decks) == 1


def test_run_core_fails_when_every_means_fails(monkeypatch, tmp_path):
    from bunsync.waveform import SimulationError

    decks = fake_runs(monkeypatch, tmp_path, [OP_FAILED] * len(lockwin.CORE_MEANS))
    with pytest.raises(SimulationError):
        lockwin.run_core(lambda means: repr(means), "lock", tmp_path)
    assert len(decks) == len(lockwin.CORE_MEANS)


def test_run_core_passes_each_step_bound(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [OP_FAILED, None])
    lockwin.run_core(lambda means, step: f"{means} {step}", "drop", tmp_path, steps=(3e-12, 2e-12))
    assert decks == [f"{lockwin.CORE_MEANS[0]} 3e-12", f"{lockwin.CORE_MEANS[1]} 3e-12"]


def test_run_core_starts_from_the_means_given_and_returns_the_one_that_served(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [OP_FAILED, None])
    served = lockwin.run_core(lambda means: repr(means), "lock", tmp_path, first=2)
    assert decks == [repr(lockwin.CORE_MEANS[2]), repr(lockwin.CORE_MEANS[0])]
    assert served == 0


def test_run_core_unknown_first_means_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [None])
    with pytest.raises(ValueError):
        lockwin.run_core(lambda means: repr(means), "lock", tmp_path, first=len(lockwin.CORE_MEANS))
