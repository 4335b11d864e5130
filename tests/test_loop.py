import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from bunsync import parameters  # noqa: E402
from bunsync.waveform import SimulationError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7


def clock(t, first_rise, period=4 * NS, edge=20 * PS):
    """A clock from 0 to VDD with linear edges, high for half its period, its first rise at first_rise."""
    phase = (t - first_rise) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(t < first_rise, 0.0, VDD * (rise - fall))


def run(release, ref_rise, fb_rise, stop=60 * NS, step=1 * PS):
    t = np.arange(0, stop, step)
    return {"time": t,
            "v(release_src)": VDD * np.clip((t - release) / loop.RAMP, 0, 1),
            "v(ref_clk)": clock(t, ref_rise),
            "v(fb_clk)": clock(t, fb_rise)}


# release and the first comparison

def test_release_time_known():
    data = run(release=9.4 * NS, ref_rise=1.7 * NS, fb_rise=2.0 * NS)
    assert loop.release_time(data, VDD) == pytest.approx(9.4 * NS, abs=0.05 * PS)


def test_release_time_shifts_with_the_ramp():
    early = loop.release_time(run(6.1 * NS, 2.7 * NS, 3.0 * NS), VDD)
    late = loop.release_time(run(8.3 * NS, 2.7 * NS, 3.0 * NS), VDD)
    assert late - early == pytest.approx(2.2 * NS, abs=0.05 * PS)


def test_release_time_fb_clk_before_reference_fails():
    # fb_clk now leads, so its edge falls between release and the reference edge
    with pytest.raises(SimulationError, match="before the first reference"):
        loop.release_time(run(release=9.4 * NS, ref_rise=2.0 * NS, fb_rise=1.7 * NS), VDD)


def test_release_time_without_release_fails():
    data = run(release=9.4 * NS, ref_rise=1.7 * NS, fb_rise=2.0 * NS)
    data["v(release_src)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="0 release edges"):
        loop.release_time(data, VDD)


def test_release_time_with_two_releases_fails():
    data = run(release=9.4 * NS, ref_rise=1.7 * NS, fb_rise=2.0 * NS)
    t = data["time"]
    data["v(release_src)"] = np.where((t > 20 * NS) & (t < 21 * NS), 0.0, data["v(release_src)"])
    with pytest.raises(SimulationError, match="2 release edges"):
        loop.release_time(data, VDD)


def test_release_time_missing_vector_fails():
    data = run(release=9.4 * NS, ref_rise=1.7 * NS, fb_rise=2.0 * NS)
    del data["v(fb_clk)"]
    with pytest.raises(KeyError):
        loop.release_time(data, VDD)


# pause lines in the log

def write_log(tmp_path, lines):
    path = tmp_path / "transistor.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pauses_removed(tmp_path):
    log = write_log(tmp_path, ["8 : condition met: stop  when time > 5.9e-09", loop.PAUSE, "fb_last = 2.1e-09",
                               loop.PAUSE, "bunsync: analysis done"])
    checked = loop.without_pauses(log, 2, tmp_path / "checked.log")
    text = Path(checked).read_text()
    assert loop.PAUSE not in text
    assert "fb_last = 2.1e-09" in text and "bunsync: analysis done" in text


@pytest.mark.parametrize("count", [1, 3])
def test_pauses_wrong_count_fails(tmp_path, count):
    log = write_log(tmp_path, [loop.PAUSE] * count + ["bunsync: analysis done"])
    with pytest.raises(SimulationError, match=f"{count} pauses, 2 expected"):
        loop.without_pauses(log, 2, tmp_path / "checked.log")


def test_pauses_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.without_pauses(tmp_path / "absent.log", 2, tmp_path / "checked.log")


# lock window input stage for the settling run

LOCKWIN = """* Design: lockwin
.subckt lockwin ref up dn inwin vdd vss
Nor1p ors up vdd vdd pmos_rvt l=20n nfin=1
Nor2p anyn dn ors vdd pmos_rvt l=20n nfin=1
Nor1n anyn up vss vss nmos_rvt l=20n nfin=1
Nor2n anyn dn vss vss nmos_rvt l=20n
+ nfin=3
Nanyp anyp anyn vdd vdd pmos_rvt l=20n nfin=2
Nrefbp refb ref vdd vdd pmos_rvt l=20n nfin=1
Nrefbn refb ref vss vss nmos_rvt l=20n nfin=1
Nrefdp refd refb vdd vdd pmos_rvt l=20n nfin=2
Noutp inwin sb vdd vdd pmos_rvt l=20n nfin=2
Cw_ors ors vss {0.15f*cap_scale}
Cw_anyn anyn vss {0.15f*cap_scale}
Cw_anyp anyp vss {0.15f*cap_scale}
Cw_refb refb vss {0.15f*cap_scale}
Cw_refd refd vss {0.15f*cap_scale}
.ends lockwin
.subckt other a b
Nx a up b b nmos_rvt l=20n nfin=9
.ends other
"""


def stage_lines(text):
    return [line for line in text.splitlines()[1:-1]]


def test_input_stage_keeps_the_gates_on_the_inputs():
    lines = stage_lines(parameters.lockwin_input_stage(LOCKWIN))
    names = [line.split()[0] for line in lines]
    assert names == ["Nor1p", "Nor2p", "Nor1n", "Nor2n", "Nrefbp", "Nrefbn", "Cw_ors", "Cw_anyn", "Cw_refb",
                     "rinwin"]
    assert "Nor2n anyn dn vss vss nmos_rvt l=20n nfin=3" in lines


def test_input_stage_follows_the_cell():
    text = parameters.lockwin_input_stage(LOCKWIN.replace("Nor1n anyn up vss vss nmos_rvt l=20n nfin=1",
                                                    "Nor1n anyn up vss vss nmos_lvt l=20n nfin=2"))
    assert "Nor1n anyn up vss vss nmos_lvt l=20n nfin=2" in text
    assert text.startswith(".subckt lockwin_input ref up dn inwin vdd vss\n")
    assert text.rstrip().endswith(".ends lockwin_input")


def test_input_stage_without_the_cell_fails():
    with pytest.raises(ValueError, match="no complete .subckt lockwin"):
        parameters.lockwin_input_stage(LOCKWIN.replace(".subckt lockwin ", ".subckt lockwin2 "))


def test_input_stage_unterminated_cell_fails():
    with pytest.raises(ValueError, match="lockwin has no .ends"):
        parameters.lockwin_input_stage(LOCKWIN.split(".ends lockwin")[0])


def test_input_stage_without_a_gate_on_dn_fails():
    text = LOCKWIN.replace("Nor2p anyn dn ors", "Nor2p anyn up ors").replace("Nor2n anyn dn vss", "Nor2n anyn up vss")
    with pytest.raises(ValueError, match="no device gate on dn"):
        parameters.lockwin_input_stage(text)


def test_input_stage_without_a_wire_load_fails():
    with pytest.raises(ValueError, match="no wire load"):
        parameters.lockwin_input_stage(LOCKWIN.replace("Cw_refb refb vss {0.15f*cap_scale}\n", ""))


def test_input_stage_with_other_ports_fails():
    with pytest.raises(ValueError, match="not ref up dn inwin vdd vss"):
        parameters.lockwin_input_stage(LOCKWIN.replace("lockwin ref up dn inwin", "lockwin ref up dn win"))


def test_settling_netlist_swaps_the_lock_window():
    oscillator = {"centre": 0.3, "along_vbn": (0.0, -3e10, 5e9), "vbp_along_vbn": (0.0, 1.0, 0.4),
                  "kp_held": -1.8e10}
    text = loop.settling_netlist(oscillator, LOCKWIN)
    assert "xlockwin ref_clk up dn inwin vdd vss lockwin_input" in text
    assert not any(line.split()[-1] == "lockwin" for line in text.splitlines() if line.startswith("xlockwin"))
    assert text.count(".subckt lockwin_input") == 1 and ".ends bunsync_settling" in text


# the sequencer's acquisition in the settling run

def test_acquisition_cycles_from_the_sequencer(tmp_path):
    assert loop.acquisition_cycles() == 8
    source = tmp_path / "seq.sv"
    source.write_text("module s #(parameter int ALIGN_CYCLES  = 11, parameter int WINDOW = 32) ();\nendmodule\n")
    assert loop.acquisition_cycles(source) == 11
    source.write_text("module s #(parameter int WINDOW = 32) ();\nendmodule\n")
    with pytest.raises(ValueError, match="0 ALIGN_CYCLES"):
        loop.acquisition_cycles(source)


def test_settling_times_follow_the_sequencer():
    ref_start, enable, release, stop = loop.settling_times(80, 8)
    period = loop.REF_PERIOD
    edge = enable - loop.SEQUENCER_DELAY
    assert (edge - ref_start) / period == pytest.approx(round((edge - ref_start) / period), abs=1e-9)
    assert release - enable == pytest.approx(8 * period, rel=1e-6, abs=0)
    assert stop - release == pytest.approx(80.5 * period, rel=1e-6, abs=0)
    # fb_clk edges sit on whole periods, SETTLING_STEP behind the reference
    assert ((edge + loop.SETTLING_STEP) / period) % 1 == pytest.approx(0, abs=1e-9)
    assert edge > loop.SETTLE_TIME


def settled_run(frequency=5.1e9, release=40 * NS):
    t = np.arange(0, 60 * NS, 1 * PS)
    phase = np.where(t < release - 32 * NS, 0.0, (frequency - loop.TARGET) * (t - release + 32 * NS))
    return {"time": t, "v(xdut.phase)": phase, "v(xdut.vctrl)": 0.33 + 1e-3 * t / (60 * NS)}


def test_release_state_reads_the_ring_at_the_release_edge():
    data = settled_run()
    edge = 40 * NS - 0.05 * NS
    state = loop.release_state(data, 40 * NS, np.array([edge, edge + 4 * NS]), np.array([-120 * PS, -80 * PS]))
    assert state["frequency"] == pytest.approx(5.1e9, rel=1e-6, abs=0)
    assert state["error"] == pytest.approx(-120 * PS, rel=1e-6, abs=0)
    assert state["vctrl"] == pytest.approx(0.33 + 1e-3 * edge / (60 * NS), abs=1e-7)
    slow = loop.release_state(settled_run(4.9e9), 40 * NS, np.array([edge]), np.array([0.0]))
    assert slow["frequency"] == pytest.approx(4.9e9, rel=1e-6, abs=0)


def test_release_state_off_the_release_edge_fails():
    with pytest.raises(SimulationError, match="not the release edge"):
        loop.release_state(settled_run(), 40 * NS, np.array([38 * NS]), np.array([0.0]))


def tiny_loop():
    from bunsync.model import BandTable, LargeSignalLoop, LoopParameters

    vctrl = np.linspace(0.30, 0.38, 9)
    table = BandTable(vctrl, [5e9 - 33e9 * (vctrl - 0.34)])
    params = LoopParameters(f_ref=250e6, n=20, icp1=-107e-6, icp2=-107e-6, c1=200e-12, c2=11.2e-12, r=447,
                            kv=-33e9, kp=-25e9)
    return params, table, LargeSignalLoop(params, table, 0)


def test_model_from_starts_at_the_run_frequency():
    params, table, model = tiny_loop()
    # a ring 50 MHz above its table at that vctrl starts the model with vbp's excess
    state = {"error": 200 * PS, "vctrl": 0.34, "frequency": 5.05e9}
    fast = loop.model_from(model, state, table)(12, 0.34, 200 * PS)
    plain = model.run(12, 0.34, 200 * PS)["error"]
    assert fast[1] < plain[1]
    vp0 = (5.05e9 - 5e9) / params.kp
    assert fast == pytest.approx(model.run(12, 0.34, 200 * PS, vp0)["error"], rel=1e-6, abs=0)


def test_predicted_lock_carries_the_acquisition():
    params, table, _ = tiny_loop()
    lock, settled, acquired = loop.predicted_lock(params, table, 0.337, 30.0, -1.3e-3, 8)
    assert acquired.size == 7
    assert lock is not None and 0 < lock < 100
    assert settled is None or settled >= lock
    # the detector misses the edge at which cp_en rises and reads fb_clk far ahead, so
    # the first pulses slow the ring and the lag grows
    assert acquired[1] > acquired[0] > loop.SETTLING_STEP


# the settling run's start

def settling_attempts(tmp_path, monkeypatch, logs):
    """Runs settling_simulation against a stand-in for ngspice that fails with each log in turn."""
    monkeypatch.setattr(loop, "deck_head", lambda *args, **kwargs: "")
    monkeypatch.setattr(loop, "settling_netlist", lambda *args: "")
    decks = []

    def simulate(deck, name, folder, pauses=0):
        decks.append(deck)
        if len(decks) <= len(logs):
            (tmp_path / f"{name}.log").write_text(logs[len(decks) - 1])
            error = SimulationError("stopped")
            error.cpu = 2.0
            raise error
        return 5.0

    monkeypatch.setattr(loop, "simulate", simulate)
    oscillator = {"vctrl": np.array([0.3, 0.4]), "vbp": np.array([0.30, 0.36]), "vbn": np.array([0.26, 0.30])}
    (tmp_path / "cells.spice").write_text("")
    inputs = {"folder": tmp_path, "netlist": tmp_path / "cells.spice", "vdd": 0.7}
    cpu, *_ = loop.settling_simulation(inputs, oscillator, 6, 0.35, 80, 8, "settling")
    return cpu, decks


def tran_line(deck):
    return next(line for line in deck.splitlines() if line.startswith("tran "))


def test_settling_run_from_its_operating_point(tmp_path, monkeypatch):
    cpu, decks = settling_attempts(tmp_path, monkeypatch, [])
    assert cpu == 5.0 and len(decks) == 1
    assert not tran_line(decks[0]).endswith("uic")
    assert "vsupply vdd 0 {vdd}" in decks[0]


def test_settling_run_powered_up_without_an_operating_point(tmp_path, monkeypatch):
    log = "Error: The operating point could not be simulated successfully.\n"
    cpu, decks = settling_attempts(tmp_path, monkeypatch, [log])
    assert cpu == 7.0 and len(decks) == 2
    assert tran_line(decks[1]).endswith(" 3.0e-12 uic")
    assert "vsupply vdd 0 pwl(0 0 100p {vdd})" in decks[1]
    assert ".ic v(xdut.vctrl)=0.35000 v(xdut.phase)=0 v(xdut.vbp)=0.33000 v(xdut.vbn)=0.28000" in decks[1]


def test_settling_run_powered_up_then_at_the_finer_step(tmp_path, monkeypatch):
    logs = ["doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x\"\n",
            "doAnalyses: TRAN:  Timestep too small; time = 1.5e-07, timestep = 1e-20\n"]
    cpu, decks = settling_attempts(tmp_path, monkeypatch, logs)
    assert cpu == 9.0 and len(decks) == 3
    assert tran_line(decks[2]).endswith(" 2.0e-12 uic")


def test_settling_run_other_failure_stops(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        settling_attempts(tmp_path, monkeypatch, ["Error: unknown subckt\n"])


def test_settling_run_that_fails_at_every_start_stops(tmp_path, monkeypatch):
    log = "Error: The operating point could not be simulated successfully.\nTimestep too small\n"
    with pytest.raises(SimulationError):
        settling_attempts(tmp_path, monkeypatch, [log] * 3)


def test_slipped_cycles_are_the_missing_errors():
    assert loop.slipped_cycles([3e-10, np.nan, -2e-10, np.nan, 1e-12]) == [1, 3]
    assert loop.slipped_cycles([3e-10, -2e-10]) == []


def test_errors_print_in_picoseconds_with_slips_named():
    assert loop.picoseconds([2.5e-10, np.nan, -1.04e-11]) == "250.0, slip, -10.4"
