import math
from pathlib import Path

import numpy as np
import pytest

from bunsync import parameters
from bunsync.blocks import core_netlist
from bunsync.waveform import SimulationError

TOP = """* top
.subckt bunsync ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd vss
xpfd ref_clk fb_clk cp_en up upb dn dnb vdd vss pfd
xcp1 dn dnb up upb vctrl vbn vbp vdd vss cp
xcp2 dn dnb up upb vbp vbn vbp vdd vss cp
xlockwin ref_clk up dn inwin vdd vss lockwin
c1 vctrl vss {40p*cap_scale}
xbias vctrl vbp vbn pd vdd vss bias
xpreset vctrl preset vdd vss preset
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd vss vco
xd2s_out ringp ringn trim clk_d2s vdd vss d2s
xbuf clk_d2s clk_out vdd vss outbuf
xdcc clk_out trim vdd vss dcc
xd2s_div ringp ringn trim_mid clk_div vdd vss d2s
rmid_top vdd trim_mid {200k*res_scale}
rmid_bot trim_mid vss {200k*res_scale}
xdiv2 clk_div div_half div_halfb vdd vss div2
xdivn div_half sel0 sel1 fb_clk vdd vss divn
cw_vctrl vctrl vss {0.5f*cap_scale}
cw_ringp ringp vss {0.5f*cap_scale}
.ends bunsync
"""


def write_top(tmp_path, text=TOP):
    path = tmp_path / "bunsync.sp"
    path.write_text(text)
    return path


def test_core_drops_the_ring_and_dividers(tmp_path):
    text = core_netlist(write_top(tmp_path))
    assert ".subckt bunsync_core ref_clk clk_out fb_clk inwin pd" in text
    assert "xlockwin ref_clk up dn inwin vdd vss lockwin" in text
    for instance in ("xvco", "xd2s_out", "xdivn", "rmid_top", "cw_ringp"):
        assert instance not in text
    assert "cw_vctrl" in text and "xcp2" in text


def test_core_with_a_missing_instance_fails(tmp_path):
    with pytest.raises(ValueError):
        core_netlist(write_top(tmp_path, TOP.replace("xdcc clk_out trim vdd vss dcc\n", "")))


def test_core_body_probes_each_pump(tmp_path):
    body, pumps = parameters.core_body(top=write_top(tmp_path))
    assert pumps == [("xcp1", "vctrl"), ("xcp2", "vbp")]
    assert "xcp1 dn dnb up upb xcp1_out vbn vbp vdd vss cp" in body
    assert "vprobe_xcp2 xcp2_out vbp 0" in body
    assert "xlockwin ref_clk up dn inwin vdd vss lockwin" in body
    assert ".subckt" not in body and ".ends" not in body


def test_core_body_without_pumps_fails(tmp_path):
    text = TOP.replace("xcp1 dn dnb up upb vctrl vbn vbp vdd vss cp\n", "")
    text = text.replace("xcp2 dn dnb up upb vbp vbn vbp vdd vss cp\n", "")
    with pytest.raises(SimulationError):
        parameters.core_body(top=write_top(tmp_path, text))


def test_lock_window_instance_becomes_its_input_stage(tmp_path):
    body, _ = parameters.core_body(top=write_top(tmp_path))
    text = parameters.with_lockwin_input(body)
    assert "xlockwin ref_clk up dn inwin vdd vss lockwin_input" in text
    assert text.replace("lockwin_input", "lockwin") == body


def test_lock_window_swap_needs_exactly_one_instance(tmp_path):
    body, _ = parameters.core_body(top=write_top(tmp_path))
    with pytest.raises(ValueError, match="0 lockwin instances"):
        parameters.with_lockwin_input(body.replace("xlockwin ref_clk up dn inwin vdd vss lockwin\n", ""))
    doubled = body + "xlockwin2 ref_clk up dn inwin2 vdd vss lockwin\n"
    with pytest.raises(ValueError, match="2 lockwin instances"):
        parameters.with_lockwin_input(doubled)


def rc_impedance(r, c, freq):
    return r / (1 + 2j * np.pi * freq * r * c)


def test_impedance_fit_of_an_rc():
    freq = np.logspace(4, 11, 141)
    z = rc_impedance(1500, 2.5e-12, freq)
    fit = parameters.fit_impedance(freq, z, -0.4 * z)
    assert fit["r"] == pytest.approx(1500, rel=1e-4, abs=0)
    assert fit["c2"] == pytest.approx(2.5e-12, rel=0.01, abs=0)
    assert fit["tau"] == pytest.approx(1500 * 2.5e-12, rel=0.01, abs=0)
    assert fit["vbn_share"] == pytest.approx(-0.4, rel=1e-6, abs=0)

    halved = parameters.fit_impedance(freq, rc_impedance(750, 2.5e-12, freq), np.zeros(freq.size))
    assert halved["r"] == pytest.approx(750, rel=1e-4, abs=0)
    assert halved["c2"] == pytest.approx(2.5e-12, rel=0.01, abs=0)


def test_impedance_fit_rejects_bad_input():
    freq = np.logspace(4, 11, 141)
    with pytest.raises(ValueError):
        parameters.fit_impedance(freq, np.full(freq.size, 1000.0), np.zeros(freq.size))
    with pytest.raises(ValueError):
        parameters.fit_impedance(freq[:-1], rc_impedance(1500, 2.5e-12, freq), np.zeros(freq.size))
    with pytest.raises(ValueError):
        parameters.fit_impedance(freq, np.zeros(freq.size, dtype=complex), np.zeros(freq.size))


def test_complex_wrdata(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(vbp) v(vbp) v(vbn) v(vbn)\n"
                    " 1e4 1500 -0.5 -500 0.1\n 1e5 1499 -5 -499 1\n")
    data = parameters.read_wrdata_complex(path)
    assert data["v(vbp)"][1] == pytest.approx(1499 - 5j, rel=1e-6, abs=0)
    assert data["v(vbn)"][0] == pytest.approx(-500 + 0.1j, rel=1e-6, abs=0)

    path.write_text(" frequency v(vbp) v(vbn)\n 1e4 1500 -500\n 1e5 1499 -499\n")
    with pytest.raises(SimulationError):
        parameters.read_wrdata_complex(path)
    path.write_text(" frequency v(vbp) v(vbp)\n 1e4 1500\n 1e5 1499 -5\n")
    with pytest.raises((SimulationError, ValueError)):
        parameters.read_wrdata_complex(path)


def comparison_waveforms(error, icp, static, vdd=0.7, cycles=5):
    """Square ref and fb edges, with each pump's charge icp·error + static in a 10 ps pulse."""
    period = parameters.PERIOD
    time = np.arange(0, parameters.CORE_SETTLE + (cycles + 0.5) * period, 1e-12)
    ref_edges = parameters.CORE_SETTLE + period / 4 + period * np.arange(cycles)
    ref = np.zeros(time.size)
    fb = np.zeros(time.size)
    current = np.zeros(time.size)
    for edge in ref_edges:
        ref[(time >= edge) & (time < edge + period / 2)] = vdd
        fb[(time >= edge + error) & (time < edge + error + period / 2)] = vdd
        first = int(round((edge + 100e-12) / 1e-12))
        current[first:first + 10] = (icp * error + static) / 10e-12
    vctrl = 0.33 + np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2))) * 1e-12 / 40e-12
    return {"time": time, "v(ref_clk)": ref, "v(fb_clk)": fb, "v(vctrl)": vctrl, "v(vbp)": vctrl,
            "v(up)": np.zeros(time.size), "v(dn)": np.zeros(time.size),
            "i(vprobe_xcp1)": current, "i(vprobe_xcp2)": -current}


def test_comparisons_give_charge_and_step():
    pumps = [("xcp1", "vctrl"), ("xcp2", "vbp")]
    rows = parameters._comparisons(comparison_waveforms(300e-12, -30e-6, 0.0), 0.7, pumps)
    assert len(rows) == parameters.CORE_CYCLES
    for row in rows:
        assert row["error"] == pytest.approx(300e-12, abs=2e-12)
        assert row["charge"]["vctrl"] == pytest.approx(-30e-6 * 300e-12, rel=0.01, abs=0)
        assert row["charge"]["vbp"] == pytest.approx(30e-6 * 300e-12, rel=0.01, abs=0)
        assert row["step"] == pytest.approx(-30e-6 * 300e-12 / 40e-12, rel=0.01, abs=0)

    leading = parameters._comparisons(comparison_waveforms(-300e-12, -30e-6, 0.0), 0.7, pumps)
    assert leading[0]["error"] == pytest.approx(-300e-12, abs=2e-12)
    assert leading[0]["charge"]["vctrl"] > 0


def test_comparisons_without_fb_edges_fail():
    data = comparison_waveforms(300e-12, -30e-6, 0.0)
    data["v(fb_clk)"] = np.zeros(data["time"].size)
    with pytest.raises(SimulationError):
        parameters._comparisons(data, 0.7, [("xcp1", "vctrl"), ("xcp2", "vbp")])


def test_loop_parameters_follow_the_measured_signs():
    gains = {"kv": -32e9, "kp": -12e9, "kn": 20e9}
    pumps = {"icp1": -31e-6, "icp2": -31e-6, "c1": 40e-12, "overlap": 50e-12, "mismatch": 0.02}
    impedance = {"r": 1500.0, "c2": 2.5e-12, "tau": 3.75e-9, "vbn_share": -0.4}
    params = parameters.loop_parameters(20, gains, pumps, impedance)
    assert params.kp == pytest.approx(-12e9 - 0.4 * 20e9, rel=1e-6, abs=0)
    assert params.icp2 == pytest.approx(-31e-6, rel=1e-6, abs=0)
    assert params.mismatch == pytest.approx(0.02, rel=1e-6, abs=0)
    swapped = parameters.loop_parameters(20, gains, dict(pumps, icp2=31e-6), impedance, ratio=0.5)
    assert swapped.icp2 == pytest.approx(15.5e-6, rel=1e-6, abs=0)
    assert math.copysign(1, swapped.kp * swapped.icp2) < 0


def test_pump_mismatch_follows_the_detector_output():
    levels = {"vctrl": np.array([0.3, 0.4]), "up": np.array([110e-6, 110e-6]), "down": np.array([100e-6, 100e-6])}
    # pump 1 sinks while the detector's up is high when icp1 is negative
    assert parameters.pump_mismatch(levels, 0.35, -1e-4) == pytest.approx(-10 / 105, rel=1e-6, abs=0)
    assert parameters.pump_mismatch(levels, 0.35, 1e-4) == pytest.approx(10 / 105, rel=1e-6, abs=0)
    levels["down"] = np.array([0.0, 0.0])
    with pytest.raises(SimulationError):
        parameters.pump_mismatch(levels, 0.35, 1e-4)


def test_settling_time_constant():
    time = np.linspace(0, 100e-9, 10001)
    tau = 6e-9
    voltage = np.where(time < 1e-9, 0.0, 0.336 * (1 - np.exp(-(time - 1e-9) / tau)))
    assert parameters.settling_time_constant(time, voltage) == pytest.approx(tau, rel=1e-3, abs=0)
    assert parameters.settling_time_constant(time, 0.7 - voltage) == pytest.approx(tau, rel=1e-3, abs=0)
    with pytest.raises(ValueError):
        parameters.settling_time_constant(time[:2000], voltage[:2000])
    with pytest.raises(ValueError):
        parameters.settling_time_constant(time, np.full(time.size, 0.3))


def test_release_step_of_the_preset_switch():
    time = np.linspace(0, 3e-9, 3001)
    vctrl = np.where(time < 2e-9, 0.3365, 0.3365 - 1.3e-3 * (1 - np.exp(-(time - 2e-9) / 20e-12)))
    assert parameters.release_step(time, vctrl, 2e-9, 3e-9, 0.3365) == pytest.approx(-1.3e-3, rel=1e-6, abs=0)
    assert parameters.release_step(time, 0.673 - vctrl, 2e-9, 3e-9, 0.3365) == pytest.approx(1.3e-3, rel=1e-6, abs=0)
    with pytest.raises(SimulationError, match="not at the preset level"):
        parameters.release_step(time, vctrl, 2e-9, 3e-9, 0.34)
    with pytest.raises(SimulationError, match="does not hold"):
        parameters.release_step(time[:2500], vctrl[:2500], 2e-9, 3e-9, 0.3365)
    with pytest.raises(ValueError):
        parameters.release_step(time, vctrl[:-1], 2e-9, 3e-9, 0.3365)


def test_loop_capacitors_of_the_top_level():
    from bunsync.blocks import loop_capacitors

    c1, c2 = loop_capacitors("c1 vctrl vss {160p*cap_scale}\nc2 vbp vss {10p*cap_scale}\n", 1.15)
    assert c1 == pytest.approx(184e-12, rel=1e-6, abs=0)
    assert c2 == pytest.approx(11.5e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        loop_capacitors("c1 vctrl vss {160p*cap_scale}\n", 1.0)
    with pytest.raises(ValueError):
        loop_capacitors("c1 vctrl vss {160q*cap_scale}\nc2 vbp vss {10p*cap_scale}\n", 1.0)


def test_project_files_come_from_the_working_folder(tmp_path, monkeypatch):
    from bunsync.blocks import project_file

    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bunsync.sp").write_text("* top\n")
    monkeypatch.chdir(tmp_path)
    assert project_file("spice", "bunsync.sp") == tmp_path / "spice" / "bunsync.sp"
    with pytest.raises(FileNotFoundError):
        project_file("spice", "vco.sp")


# ring runs

def fake_ring(frequency, stopped=(), faster=(), start_up=0.0):
    """A stand-in for ngspice that writes a ring at `frequency` (four times that for the runs
    in `faster`, half of it until `start_up`) for as long as the deck's tran asks."""
    decks = {}

    def run(deck, name, folder):
        words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
        stop, step = float(words[2]), float(words[4])
        decks[name] = (stop, step)
        if name in stopped and step > parameters.RING_FINE_STEP:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-24\n")
            raise SimulationError(f"{name}: analysis stopped")
        time = np.arange(0, stop + step / 2, step / 4)
        rate = frequency * (4 if name in faster else 1)
        phase = 2 * np.pi * rate * (time - np.minimum(time, start_up) / 2)
        rows = "\n".join(f"{t:.6e} {0.6 + 0.13 * math.sin(p):.6e} {0.6 - 0.13 * math.sin(p):.6e}"
                         for t, p in zip(time, phase))
        (folder / f"{name}.dat").write_text("time v(ringp) v(ringn)\n" + rows + "\n")

    return run, decks


@pytest.fixture
def ring_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters.kit, "cell_netlist", lambda name: "")
    return {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "vdd": 0.7}


def test_ring_run_to_its_own_stop(ring_inputs, monkeypatch):
    run, decks = fake_ring(0.7e9, faster={"slow_1"})
    monkeypatch.setattr(parameters.ngspice, "run", run)
    points = [(0, 0.45, 0.22), (7, 0.45, 0.22)]
    frequencies = parameters.ring_frequencies(ring_inputs, points, "slow", stops=[6.5e-9, parameters.RING_STOP])
    assert decks["slow_0"] == (6.5e-9, parameters.RING_STEP)
    assert decks["slow_1"] == (parameters.RING_STOP, parameters.RING_STEP)
    assert frequencies == pytest.approx([0.7e9, 2.8e9], rel=1e-3, abs=0)

    # 0.7 ghz gives one rising edge in a given window after the start-up
    with pytest.raises(ValueError, match="rising crossing"):
        parameters.ring_frequencies(ring_inputs, points[:1], "short", stops=[1.2e-9])


def test_slow_ring_runs_again_for_longer(ring_inputs, monkeypatch):
    run, decks = fake_ring(0.8e9, faster={"slow_1"})
    monkeypatch.setattr(parameters.ngspice, "run", run)
    frequencies = parameters.ring_frequencies(ring_inputs, [(0, 0.45, 0.22), (7, 0.45, 0.22)], "slow")
    longer = parameters.RING_SETTLE + parameters.RING_SLOW_SPAN * (parameters.RING_STOP - parameters.RING_SETTLE)
    assert decks["slow_0"] == (pytest.approx(longer, rel=1e-12), parameters.RING_STEP)
    assert decks["slow_1"] == (parameters.RING_STOP, parameters.RING_STEP)
    assert frequencies == pytest.approx([0.8e9, 3.2e9], rel=1e-3, abs=0)


def test_ring_too_slow_for_the_longer_run_fails(ring_inputs, monkeypatch):
    run, _ = fake_ring(0.2e9)
    monkeypatch.setattr(parameters.ngspice, "run", run)
    with pytest.raises(ValueError, match="rising crossing"):
        parameters.ring_frequencies(ring_inputs, [(0, 0.45, 0.22)], "slowest")


def test_ring_run_again_at_the_fine_step(ring_inputs, monkeypatch):
    run, decks = fake_ring(5e9, stopped={"fine_1"})
    monkeypatch.setattr(parameters.ngspice, "run", run)
    frequencies = parameters.ring_frequencies(ring_inputs, [(6, 0.35, 0.3)] * 2, "fine")
    assert decks["fine_0"][1] == parameters.RING_STEP
    assert decks["fine_1"][1] == parameters.RING_FINE_STEP
    assert frequencies == pytest.approx([5e9, 5e9], rel=1e-3, abs=0)


def test_ring_run_measured_from_its_own_start(ring_inputs, monkeypatch):
    run, _ = fake_ring(4e9, start_up=0.9e-9)
    monkeypatch.setattr(parameters.ngspice, "run", run)
    points = [(3, 0.35, 0.3)] * 2
    frequencies = parameters.ring_frequencies(ring_inputs, points, "start", stops=[2.5e-9] * 2,
                                              settles=[1.0e-9, 0.2e-9])
    assert frequencies[0] == pytest.approx(4e9, rel=1e-3, abs=0)
    assert frequencies[1] < 3.8e9


# core decks

def core_inputs(tmp_path):
    return {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": Path("spice/lockwin.sp").resolve(),
            "vdd": 0.7}


def test_comparison_deck_starts_powered_up_from_zero(tmp_path):
    levels = {"vctrl": np.array([0.2, 0.4]), "vbp": np.array([0.3, 0.4]), "vbn": np.array([0.25, 0.35])}
    deck, pumps, _ = parameters.compare_deck(core_inputs(tmp_path), levels, 0.3, 300e-12, "lag")
    assert pumps == [("xcp1", "vctrl"), ("xcp2", "vbp")]
    assert "vsupply vdd 0 pwl(0 0 100p {vdd})" in deck and "vbench vbench 0 pwl(0 0 100p {vdd})" in deck
    assert ".ic v(vctrl)=0.30000 v(vbp)=0.35000 v(vbn)=0.30000" in deck
    assert next(line for line in deck.splitlines() if line.startswith("tran ")).endswith(" uic")
    assert "rshunt" not in deck


def test_core_decks_stand_the_lock_window_in(tmp_path):
    levels = {"vctrl": np.array([0.2, 0.4]), "vbp": np.array([0.3, 0.4]), "vbn": np.array([0.25, 0.35])}
    deck, _, _ = parameters.compare_deck(core_inputs(tmp_path), levels, 0.3, -300e-12, "lead")
    instances = [line for line in deck.splitlines() if line.lower().startswith("xlockwin")]
    assert instances == ["xlockwin ref_clk up dn inwin vdd vss lockwin_input"]
    assert deck.count(".subckt lockwin_input") == 1
