import shutil

import numpy as np
import pytest
from scipy.integrate import trapezoid

from bunsync import noise
from bunsync.waveform import SimulationError

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def write(path, text):
    path.write_text(text)
    return path


# conversions with known answers

def test_reference_floor_in_rad2():
    freqs = np.logspace(4, 8, 5)
    np.testing.assert_allclose(noise.reference(freqs), 2e-15, rtol=1e-12)
    assert noise.dbc_to_rad2(-150) == pytest.approx(2e-15, rel=1e-12)
    assert noise.rad2_to_dbc(2e-15) == pytest.approx(-150)
    assert noise.rad2_to_dbc(noise.dbc_to_rad2(-123.4)) == pytest.approx(-123.4)


def test_edge_phase_noise_integrates_to_the_edge_variance():
    # 1 ps rms per edge at 250 mhz: 2 (2 pi f sigma)^2 / f over 0 to f/2
    freqs = np.linspace(1e3, 125e6, 11)
    psd = noise.edge_phase_noise(1e-12, 250e6, freqs)
    assert psd[0] == pytest.approx(1.9739e-14, rel=1e-4, abs=0)
    assert psd[0] * 125e6 == pytest.approx((2 * np.pi * 250e6 * 1e-12) ** 2, rel=1e-12)


def test_kt_over_c():
    assert noise.kt_over_c(1e-12, 27) == pytest.approx(BOLTZMANN * KELVIN / 1e-12, rel=1e-12)


def test_grid_is_checked():
    for bad in ([], [1e4, 1e3], [0, 1e3], [1e3, np.nan], [[1e3, 1e4]]):
        with pytest.raises(ValueError):
            noise.reference(bad)


def test_groups_by_the_letter_after_the_element():
    assert noise.bias_group("Nrtail1") == noise.REPLICA
    assert noise.bias_group("Notail2") == noise.LOOP_RESISTOR
    assert noise.bias_group("Nami1") == noise.AMPLIFIER
    assert noise.bias_group("Npdvbn") == noise.AMPLIFIER
    assert noise.bias_group("Rofilter") == noise.LOOP_RESISTOR


def test_subckt_devices(tmp_path):
    netlist = write(tmp_path / "cells.sp", ".subckt other a b\nR1 a b 1k\n.ends other\n"
                    ".subckt bias a b\n* comment\nNami1 a b b b nmos_rvt nfin=1\nRload a b 1k\n"
                    "Cw_a a b 1f\n.ends bias\n")
    assert noise.subckt_devices(netlist, "bias") == ["Nami1", "Rload"]
    with pytest.raises(SimulationError):
        noise.subckt_devices(netlist, "cp")


# noise output files

def noise_file(tmp_path, text):
    return write(tmp_path / "case.noise", text)


GOOD = """ frequency onoise_spectrum onoise_r1
 1e3 4e-18 2e-18
 1e4 4e-18 2e-18
 1e5 1e-18 1e-18
"""


def test_reads_and_interpolates(tmp_path):
    path = noise_file(tmp_path, GOOD)
    spectra = noise.read_noise(path, ["onoise_spectrum", "onoise_r1"], [1e3, 10 ** 4.5, 1e5])
    np.testing.assert_allclose(spectra["onoise_spectrum"], [4e-18, 2.5e-18, 1e-18])
    np.testing.assert_allclose(spectra["onoise_r1"], [2e-18, 1.5e-18, 1e-18])


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1e3 4e-18\n 1e4\n",
    " frequency onoise_spectrum\n 1e3 4e-18\n 1e4 nan\n",
    " frequency onoise_spectrum\n 1e3 4e-18\n 1e4 -1e-18\n",
    " frequency onoise_spectrum\n 1e3 4e-18\n 1e4 x\n",
])
def test_garbled_noise_output_fails(tmp_path, text):
    path = noise_file(tmp_path, text)
    with pytest.raises(SimulationError):
        noise.read_noise(path, ["onoise_spectrum"], [1e3, 1e4])


def test_missing_vector_fails(tmp_path):
    path = noise_file(tmp_path, GOOD)
    with pytest.raises(SimulationError, match="onoise_r2"):
        noise.read_noise(path, ["onoise_spectrum", "onoise_r2"], [1e3, 1e4])


def test_sweep_short_of_the_grid_fails(tmp_path):
    path = noise_file(tmp_path, GOOD)
    with pytest.raises(SimulationError, match="short of"):
        noise.read_noise(path, ["onoise_spectrum"], [1e3, 1e6])


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_noise(tmp_path / "none.noise", ["onoise_spectrum"], [1e3])


# path edges

VDD = 0.7


def ramp_wave(t, start, duration, rising):
    """A full-swing ramp of the given duration that starts at start."""
    fraction = np.clip((t - start) / duration, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def chain_data(starts, durations, chain, stop=4e-9):
    t = np.linspace(0, stop, 40001)
    data = {"time": t}
    for (node, edge), start, duration in zip(chain, starts, durations):
        data[f"v({node})"] = ramp_wave(t, start, duration, edge == "rise")
    return data


CHAIN = (("a", "rise"), ("b", "fall"), ("c", "rise"))


def test_chain_edges_of_known_ramps():
    # crossings at the middle of each ramp, slews vdd over the ramp, ramp times half of it
    starts, durations = [3.0e-9, 3.01e-9, 3.03e-9], [10e-12, 20e-12, 40e-12]
    edges = noise.chain_edges(chain_data(starts, durations, CHAIN), CHAIN, VDD)
    assert [edge["node"] for edge in edges] == ["a", "b", "c"]
    for edge, start, duration in zip(edges, starts, durations):
        assert edge["time"] == pytest.approx(start + duration / 2, abs=0.2e-12)
        assert edge["slew"] == pytest.approx(VDD / duration, rel=0.02, abs=0)
        assert edge["ramp"] == pytest.approx(duration / 2, rel=0.03, abs=0)


def test_chain_edges_take_the_edge_just_before_the_next():
    # a rises twice within the stage delay before b, and the later edge is the one
    chain = (("a", "rise"), ("b", "rise"))
    data = chain_data([3.0e-9, 3.02e-9], [10e-12, 10e-12], chain)
    t = data["time"]
    data["v(a)"] = (ramp_wave(t, 2.9e-9, 10e-12, True) - ramp_wave(t, 2.95e-9, 10e-12, True)
                    + ramp_wave(t, 3.0e-9, 10e-12, True))
    edges = noise.chain_edges(data, chain, VDD)
    assert edges[0]["time"] == pytest.approx(3.005e-9, abs=0.2e-12)


@pytest.mark.parametrize("chain", [
    (("a", "fall"), ("b", "fall"), ("c", "rise")),
    (("a", "rise"), ("b", "fall"), ("d", "rise")),
])
def test_chain_edges_fail_on_a_wrong_edge_or_node(chain):
    data = chain_data([3.0e-9, 3.01e-9, 3.03e-9], [10e-12, 20e-12, 40e-12], CHAIN)
    with pytest.raises(SimulationError):
        noise.chain_edges(data, chain, VDD)


def test_chain_edges_fail_when_a_stage_is_too_slow():
    data = chain_data([3.0e-9, 3.3e-9, 3.31e-9], [10e-12, 20e-12, 40e-12], CHAIN)
    with pytest.raises(SimulationError, match="no rise edge of a"):
        noise.chain_edges(data, CHAIN, VDD)


def test_chain_edges_fail_before_the_ring_settles():
    data = chain_data([1.0e-9, 1.01e-9, 1.03e-9], [10e-12, 20e-12, 40e-12], CHAIN)
    with pytest.raises(SimulationError):
        noise.chain_edges(data, CHAIN, VDD, settle=2e-9)


def test_edge_slews_of_known_ramps():
    nodes = {"p": "rise", "q": "fall"}
    data = chain_data([1e-9, 2e-9], [10e-12, 30e-12], tuple(nodes.items()))
    slews = noise.edge_slews(data, nodes, VDD)
    assert slews["p"] == pytest.approx(VDD / 10e-12, rel=0.02, abs=0)
    assert slews["q"] == pytest.approx(VDD / 30e-12, rel=0.02, abs=0)


def test_edge_slews_fail_without_edges():
    t = np.linspace(0, 4e-9, 101)
    with pytest.raises(SimulationError, match="edge"):
        noise.edge_slews({"time": t, "v(p)": np.zeros_like(t)}, {"p": "rise"}, VDD)
    with pytest.raises(SimulationError, match="no vector"):
        noise.edge_slews({"time": t}, {"p": "rise"}, VDD)


# held currents of the frozen run

def held_files(tmp_path, held, stepped):
    for kind, values in (("held", held), ("stepped", stepped)):
        for index, value in enumerate(values):
            write(tmp_path / f"frozen_{index}.{kind}", f" vdd i(vedge{index})\n 7.0e-01 {value}\n")


def test_held_currents_and_conductances(tmp_path):
    # 2 mV more on the node: 1 ua less into it is 0.5 ms of conductance, a regenerating node the other way
    held_files(tmp_path, ["1.0e-05", "-2.0e-05"], ["9.0e-06", "-1.9e-05"])
    current, conductance = noise.read_held_currents(tmp_path, "frozen", 2)
    np.testing.assert_allclose(current, [1e-5, -2e-5])
    np.testing.assert_allclose(conductance, [0.5e-3, -0.5e-3])


@pytest.mark.parametrize("held, stepped", [
    (["1.0e-05"], []),
    (["x"], ["9.0e-06"]),
    (["0"], ["9.0e-06"]),
    (["nan"], ["9.0e-06"]),
])
def test_garbled_held_currents_fail(tmp_path, held, stepped):
    held_files(tmp_path, held, stepped)
    with pytest.raises(SimulationError):
        noise.read_held_currents(tmp_path, "frozen", 1)


def test_held_current_of_another_source_fails(tmp_path):
    write(tmp_path / "frozen_0.held", " vdd i(vedge1)\n 7.0e-01 1e-5\n")
    write(tmp_path / "frozen_0.stepped", " vdd i(vedge1)\n 7.0e-01 1e-5\n")
    with pytest.raises(SimulationError, match="vedge0"):
        noise.read_held_currents(tmp_path, "frozen", 1)


# edge time noise

def test_edge_windows():
    ramp = 10e-12
    # no memory limit: both integrals are the ramp, in either branch of the arithmetic
    for tau in (1e-3, 1e3 * ramp, 1e9 * ramp):
        slow, white = noise.edge_windows(ramp, tau)
        assert slow == pytest.approx(ramp, rel=2e-3, abs=0)
        assert white == pytest.approx(ramp, rel=2e-3, abs=0)
    slow, white = noise.edge_windows(ramp, ramp)
    assert slow == pytest.approx(ramp * (1 - np.exp(-1)), rel=1e-12)
    assert white == pytest.approx(ramp / 2 * (1 - np.exp(-2)), rel=1e-12)
    # a regenerating node gathers more than its ramp
    slow, white = noise.edge_windows(ramp, -ramp)
    assert slow == pytest.approx(ramp * (np.e - 1), rel=1e-12)
    with pytest.raises(ValueError):
        noise.edge_windows(ramp, -ramp / 4)
    with pytest.raises(ValueError):
        noise.edge_windows(0.0, ramp)


FREQS = np.logspace(4, 8, 9)


def test_edge_time_noise_without_conductance():
    # 1 ua into a 1 ff node: 1 v/ns; white noise averaged over half the 10 ps ramp, 1/f over all of it
    white, pink = 4e-24, 1e-20 * 1e4 / FREQS
    spectrum = noise.Spectrum(white + pink, pink)
    variance, flicker = noise.edge_time_noise(spectrum, 1e9, 10e-12, -1e-6, 0.0)
    assert variance == pytest.approx(white * 5e-12 / 1e-12, rel=1e-12)
    np.testing.assert_allclose(flicker, pink * (10e-12 / 1e-6) ** 2)


def test_edge_time_noise_with_conductance():
    # 1 ms against 1 ff is a 1 ps time constant, far shorter than the ramp
    spectrum = noise.Spectrum(np.full(FREQS.size, 4e-24), np.full(FREQS.size, 1e-24))
    variance, flicker = noise.edge_time_noise(spectrum, 1e9, 10e-12, 1e-6, 1e-3)
    assert variance == pytest.approx(3e-24 / 2 * 0.5e-12 / 1e-12, rel=1e-6, abs=0)
    np.testing.assert_allclose(flicker, 1e-24 * (1e-12 / 1e-6) ** 2, rtol=1e-3)


@pytest.mark.parametrize("total, flicker, current", [
    (np.full(9, 1e-24), np.full(9, 2e-24), 1e-6),
    (np.full(9, 1e-24), np.full(9, -1e-25), 1e-6),
    (np.full(9, np.nan), np.zeros(9), 1e-6),
    (np.full(9, 1e-24), np.zeros(8), 1e-6),
    (np.full(9, 1e-24), np.zeros(9), 0.0),
])
def test_edge_time_noise_rejects_bad_input(total, flicker, current):
    with pytest.raises(ValueError):
        noise.edge_time_noise(noise.Spectrum(total, flicker), 1e9, 10e-12, current, 0.0)


def test_chain_phase_noise_adds_the_edges():
    edges = [(1e-26, np.full(FREQS.size, 1e-34)), (3e-26, np.full(FREQS.size, 2e-34))]
    spectrum = noise.chain_phase_noise(edges, 5e9, FREQS)
    pink = (2 * np.pi * 5e9) ** 2 * 3e-34
    np.testing.assert_allclose(spectrum.flicker, pink)
    np.testing.assert_allclose(spectrum.total, noise.edge_phase_noise(2e-13, 5e9, FREQS) + pink)
    with pytest.raises(ValueError):
        noise.chain_phase_noise([], 5e9, FREQS)
    with pytest.raises(ValueError):
        noise.chain_phase_noise([(1e-26, np.ones(3))], 5e9, FREQS)


def test_scaled_spectrum():
    spectrum = noise.Spectrum(np.array([3.0, 5.0]), np.array([1.0, 2.0]))
    np.testing.assert_allclose(spectrum.scaled(1), [3.0, 5.0])
    np.testing.assert_allclose(spectrum.scaled(10), [12.0, 23.0])


# duty corrector and detector, on stand-in .noise results

def test_trim_loop_is_negative_feedback():
    # trim above mid-rail must lower clk's average and raise its complement
    inputs = {"header": "h.sp", "netlist": "c.sp", "vdd": VDD}
    deck = noise._trim_deck(inputs)
    coefficients = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] in ("eclk", "eclkb"):
            coefficients[words[0]] = (float(words[-2]), float(words[-1]))
    clk = lambda trim: coefficients["eclk"][0] + coefficients["eclk"][1] * trim  # noqa: E731
    clkb = lambda trim: coefficients["eclkb"][0] + coefficients["eclkb"][1] * trim  # noqa: E731
    assert clk(VDD / 2) == pytest.approx(VDD / 2, rel=1e-9, abs=0)
    assert clk(VDD / 2 + 0.1) - clk(VDD / 2) == pytest.approx(-0.1 * VDD * noise.DUTY_PER_TRIM, rel=1e-6, abs=0)
    assert clk(0.5) + clkb(0.5) == pytest.approx(VDD, rel=1e-9, abs=0)


def test_trim_phase_noise_gain(monkeypatch, tmp_path):
    # 1 mv of trim moves the rising edge by duty_per_trim/2 mv periods, pi*0.35 mrad
    netlist = write(tmp_path / "cells.sp", ".subckt dcc clk trim vdd vss\nNin1a a b c d pmos_lvt nfin=1\n"
                    "Rfiltp a b 1k\n.ends dcc\n")
    vector = "onoise_n.xdcc.nin1a_1overf"

    def fake(body, output, source, freqs, folder, name, vectors=()):
        assert list(vectors) == [vector]
        return {"onoise_spectrum": np.full(len(freqs), 1e-14), vector: np.full(len(freqs), 4e-15)}

    monkeypatch.setattr(noise, "run_noise", fake)
    spectrum = noise.trim_phase_noise({"header": "h", "netlist": netlist, "folder": tmp_path, "vdd": VDD}, FREQS)
    np.testing.assert_allclose(spectrum.total, (np.pi * 0.35) ** 2 * 1e-14)
    np.testing.assert_allclose(spectrum.flicker, (np.pi * 0.35) ** 2 * 4e-15)


def test_detector_is_kt_over_c_over_slew(monkeypatch, tmp_path):
    # 1 ff at each input, 10 v/ns and 20 v/ns
    kt = BOLTZMANN * KELVIN
    flat = kt / 1e-15 / (noise.KTC_FREQS[-1] - noise.KTC_FREQS[0])

    def fake(body, outputs, source, freqs, folder, name, vectors=()):
        return [{"onoise_spectrum": np.full(len(freqs), flat)} for _ in outputs]

    monkeypatch.setattr(noise, "run_noises", fake)
    slews = {"xpfd.fbn": 10e9, "xpfd.refn": 20e9}
    spectrum = noise.detector({"header": "h", "netlist": "c", "folder": tmp_path, "vdd": VDD}, slews, FREQS)
    sigma = np.sqrt(kt / 1e-15 * (1 / 10e9 ** 2 + 1 / 20e9 ** 2))
    np.testing.assert_allclose(spectrum.total, noise.edge_phase_noise(sigma, 250e6, FREQS), rtol=1e-6)
    assert not spectrum.flicker.any()


# .noise runs on decks with known answers

RC = """.temp 27
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
"""


@needs_ngspice
def test_rc_filter_gives_kt_over_c(tmp_path):
    freqs = np.logspace(3, 13, 201)
    spectra = noise.run_noise(RC, "v(out)", "vin", freqs, tmp_path, "rc", ["onoise_r1"])
    psd = spectra["onoise_spectrum"]
    assert psd[0] == pytest.approx(4 * BOLTZMANN * KELVIN * 1e3, rel=0.01, abs=0)
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    assert np.interp(corner, freqs, psd) == pytest.approx(psd[0] / 2, rel=0.02, abs=0)
    np.testing.assert_allclose(spectra["onoise_r1"], psd, rtol=1e-6)
    total = trapezoid(psd, freqs)
    assert total == pytest.approx(BOLTZMANN * KELVIN / 1e-12, rel=0.02, abs=0)


TWO_RC = RC + """r2 in out2 1k
c2 out2 0 4p
"""


@needs_ngspice
def test_noise_of_two_outputs_in_one_run(tmp_path):
    freqs = np.logspace(3, 13, 201)
    first, second = noise.run_noises(TWO_RC, ["v(out2)", "v(out)"], "vin", freqs, tmp_path, "rc2")
    assert trapezoid(first["onoise_spectrum"], freqs) == pytest.approx(BOLTZMANN * KELVIN / 4e-12, rel=0.02, abs=0)
    assert trapezoid(second["onoise_spectrum"], freqs) == pytest.approx(BOLTZMANN * KELVIN / 1e-12, rel=0.02, abs=0)
    with pytest.raises(ValueError):
        noise.run_noises(TWO_RC, [], "vin", freqs, tmp_path, "rc2")


@needs_ngspice
def test_aborted_noise_run_fails(tmp_path):
    # an input source with no ac value makes ngspice abort the noise analysis
    with pytest.raises(SimulationError):
        noise.run_noise(RC.replace("ac 1", ""), "v(out)", "vin", [1e3, 1e6], tmp_path, "rc")


# stand-in cells of resistors, so that the decks' wiring, gains and groups have closed forms
FAKE_HEADER = ".temp 27\n.param vdd=0.7\n.param cap_scale=1.0\n.param res_scale=1.0\n"
FAKE_CELLS = """.subckt bias vctrl vbp vbn pd vdd vss
Ramp vbn vss 1k
Rrep vbn vbp 1k
Rout vbp vss 1k
.ends bias
.subckt delay_cell inp inn outp outn vbp vbn vdd vss
Rload1 outp vss 1meg
Rload2 outn vss 1meg
.ends delay_cell
.subckt cp up upb dn dnb out vbn vbp vdd vss
Rpump out vss 1g
.ends cp
"""


def fake_inputs(tmp_path):
    return {"header": write(tmp_path / "header.sp", FAKE_HEADER),
            "netlist": write(tmp_path / "cells.sp", FAKE_CELLS),
            "folder": tmp_path, "vdd": 0.7, "corner": "tt"}


@needs_ngspice
def test_bias_generator_keeps_the_correlation(tmp_path):
    # at low frequency, ramp's current noise i splits between vbn and vbp through rrep and rout:
    # vbn = i * (2/3) k and vbp = i * (1/3) k
    inputs = fake_inputs(tmp_path)
    freqs = np.array([1e4, 1e5])
    four_kt = 4 * BOLTZMANN * KELVIN
    i2 = four_kt / 1e3
    same = noise.bias_generator(inputs, 0.3, 3e9, 6e9, freqs)
    opposite = noise.bias_generator(inputs, 0.3, 1e9, -2e9, freqs)
    assert set(same) == {noise.AMPLIFIER, noise.REPLICA, noise.LOOP_RESISTOR}
    amplifier = same[noise.AMPLIFIER].total[0]
    assert amplifier == pytest.approx(i2 * (3e9 * 2e3 / 3 + 6e9 * 1e3 / 3) ** 2, rel=0.02, abs=0)
    # opposite gains cancel this source, which only a sum taken inside the deck can show
    assert opposite[noise.AMPLIFIER].total[0] < 1e-6 * amplifier
    # resistors have no 1/f part
    assert not same[noise.AMPLIFIER].flicker.any()


@needs_ngspice
def test_pump_gives_short_circuit_current_noise(tmp_path):
    inputs = fake_inputs(tmp_path)
    psd = noise.pump(inputs, 0.3, [1e4, 1e6])
    np.testing.assert_allclose(psd.total, 4 * BOLTZMANN * KELVIN / 1e9, rtol=0.02)
    assert not psd.flicker.any()
