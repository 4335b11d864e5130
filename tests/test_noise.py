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
    assert noise.dbc_to_rad2(-150) == pytest.approx(2e-15)
    assert noise.rad2_to_dbc(2e-15) == pytest.approx(-150)
    assert noise.rad2_to_dbc(noise.dbc_to_rad2(-123.4)) == pytest.approx(-123.4)


def test_edge_phase_noise_integrates_to_the_edge_variance():
    # 1 ps rms per edge at 250 mhz: 2 (2 pi f sigma)^2 / f over 0 to f/2
    freqs = np.linspace(1e3, 125e6, 11)
    psd = noise.edge_phase_noise(1e-12, 250e6, freqs)
    assert psd[0] == pytest.approx(1.9739e-14, rel=1e-4)
    assert psd[0] * 125e6 == pytest.approx((2 * np.pi * 250e6 * 1e-12) ** 2)


def test_kt_over_c():
    assert noise.kt_over_c(1e-12, 27) == pytest.approx(BOLTZMANN * KELVIN / 1e-12)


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


# edge slews

def test_edge_slews_of_known_ramps(tmp_path):
    vdd = 0.7
    t = np.linspace(0, 10e-9, 20001)
    phase = (t % 2e-9) / 2e-9
    columns = {}
    for index, (node, edge) in enumerate(noise.EDGE_NODES.items()):
        # a trapezoid whose rising and falling ramps last 10 ps times (index + 1)
        ramp = 10e-12 * (index + 1) / 2e-9
        up = np.clip(phase / ramp, 0, 1)
        down = np.clip((phase - 0.5) / ramp, 0, 1)
        columns[f"v({node})"] = vdd * (up - down)
    header = "time " + " ".join(columns)
    rows = np.column_stack([t] + list(columns.values()))
    path = tmp_path / "edges.dat"
    np.savetxt(path, rows, header=header, comments="")
    slews = noise.edge_slews(path, vdd, stop=10e-9, settle=1e-9)
    for index, node in enumerate(noise.EDGE_NODES):
        assert slews[node] == pytest.approx(vdd / (10e-12 * (index + 1)), rel=0.02)


def test_edge_slews_fail_without_edges(tmp_path):
    t = np.linspace(0, 10e-9, 101)
    columns = " ".join(f"v({node})" for node in noise.EDGE_NODES)
    rows = np.column_stack([t] + [np.zeros_like(t)] * len(noise.EDGE_NODES))
    path = tmp_path / "edges.dat"
    np.savetxt(path, rows, header="time " + columns, comments="")
    with pytest.raises(SimulationError, match="edges"):
        noise.edge_slews(path, 0.7, stop=10e-9, settle=1e-9)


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
    assert psd[0] == pytest.approx(4 * BOLTZMANN * KELVIN * 1e3, rel=0.01)
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    assert np.interp(corner, freqs, psd) == pytest.approx(psd[0] / 2, rel=0.02)
    np.testing.assert_allclose(spectra["onoise_r1"], psd, rtol=1e-6)
    total = trapezoid(psd, freqs)
    assert total == pytest.approx(BOLTZMANN * KELVIN / 1e-12, rel=0.02)


TWO_RC = RC + """r2 in out2 1k
c2 out2 0 4p
"""


@needs_ngspice
def test_noise_of_two_outputs_in_one_run(tmp_path):
    freqs = np.logspace(3, 13, 201)
    first, second = noise.run_noises(TWO_RC, ["v(out2)", "v(out)"], "vin", freqs, tmp_path, "rc2")
    assert trapezoid(first["onoise_spectrum"], freqs) == pytest.approx(BOLTZMANN * KELVIN / 4e-12, rel=0.02)
    assert trapezoid(second["onoise_spectrum"], freqs) == pytest.approx(BOLTZMANN * KELVIN / 1e-12, rel=0.02)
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
    amplifier = same[noise.AMPLIFIER][0]
    assert amplifier == pytest.approx(i2 * (3e9 * 2e3 / 3 + 6e9 * 1e3 / 3) ** 2, rel=0.02)
    # opposite gains cancel this source, which only a sum taken inside the deck can show
    assert opposite[noise.AMPLIFIER][0] < 1e-6 * amplifier


@needs_ngspice
def test_pump_gives_short_circuit_current_noise(tmp_path):
    inputs = fake_inputs(tmp_path)
    psd = noise.pump(inputs, 0.3, [1e4, 1e6])
    np.testing.assert_allclose(psd, 4 * BOLTZMANN * KELVIN / 1e9, rtol=0.02)
