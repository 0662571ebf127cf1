import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ccii import model, model_bench, model_fit
from ccii.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture
def parameters():
    return model.load(CASES / "parameters.json")


def with_values(parameters, **values):
    return {**parameters, **values}


# x port and transducer

def test_series_port_at_1mhz(parameters):
    p = with_values(parameters, r0_ohm=50.0, l_h=4.8e-6, rp_ohm=1e15, cp_f=0.0)
    assert model.port_impedance(1e6, p) == pytest.approx(50 + 30.159289j, rel=1e-6)


def test_parallel_terms(parameters):
    l_h = 300 / (2 * np.pi * 1e6)
    p = with_values(parameters, r0_ohm=40.0, l_h=l_h, rp_ohm=300.0, cp_f=0.0)
    assert model.port_impedance(1e6, p) == pytest.approx(190 + 150j, rel=1e-9)

    # at the resonance of L and Cp only Rp is left
    p["cp_f"] = 1 / (300 * 2 * np.pi * 1e6)
    assert model.port_impedance(1e6, p) == pytest.approx(340 + 0j, rel=1e-9)


def test_port_at_dc(parameters):
    assert model.port_impedance(0.0, parameters) == pytest.approx(49.0 + 0j)
    assert model.port_transfer(0.0, parameters) == pytest.approx(20e3 / (20e3 + 49.0))


def test_transducer_corner():
    corner = 1 / (2 * np.pi * 20e3 * 10e-12)
    assert model.transducer_impedance(corner) == pytest.approx(10e3 - 10e3j, rel=1e-9)


def test_pole_is_3db_down(parameters):
    at_pole = model.conveyor_transfer(parameters["pole_hz"], parameters)
    assert model.db(at_pole) == pytest.approx(20 * np.log10(0.9942) - 3.0103, abs=1e-4)
    assert np.degrees(np.angle(at_pole)) == pytest.approx(-45.0)


def test_z_node_pole_counts_the_source(parameters):
    # 3900 ohm of load and the 100 ohm source put the pole of 1/(2 pi 4 kohm 7.96 pF) at 5 MHz
    p = with_values(parameters, load_ohm=3900.0, cz_f=1 / (2 * np.pi * 4000 * 5e6))
    assert model.z_node_transfer(5e6, p) == pytest.approx(0.5 - 0.5j, rel=1e-9)
    assert model.z_node_transfer(0.0, p) == pytest.approx(1.0)


def test_z_node_at_5mhz(parameters):
    # 4086 ohm and 0.666 pF, the tt figures, lag by 4.9 degrees
    assert np.degrees(np.angle(model.z_node_transfer(5e6, parameters))) == pytest.approx(-4.88, abs=0.01)
    assert model.z_node_transfer(5e6, with_values(parameters, cz_f=0.0)) == 1.0


def test_system_is_port_times_conveyor_times_z_node(parameters):
    freq = np.array([1e6, 5e6])
    expected = (model.port_transfer(freq, parameters) * model.conveyor_transfer(freq, parameters)
                * model.z_node_transfer(freq, parameters))
    assert model.system_transfer(freq, parameters) == pytest.approx(expected)

    # the transducer's 10 pF takes a share of the current at 5 MHz, and the port's inductance gives some back
    assert abs(model.port_transfer(5e6, parameters)) == pytest.approx(1.047, abs=0.002)


@pytest.mark.parametrize("gain", [0.9926, 1.0074])
def test_follower_gain_error_both_sides(parameters, gain):
    assert model.follower_gain_error(with_values(parameters, follower_gain=gain)) == pytest.approx(0.0074)


# trim search

@pytest.mark.parametrize("offset, comparator_v, code, after", [
    (0.146e-6, 0.0, 31, -0.354e-6),
    (-9.81e-6, 0.0, 51, -0.31e-6),
    (0.0, 0.0, 32, 0.0),
    (20e-6, 0.0, 0, 4e-6),
    (-20e-6, 0.0, 63, -4.5e-6),
    (0.146e-6, 2e-3, 32, 0.146e-6),
    (0.146e-6, -2e-3, 30, -0.854e-6),
])
def test_trim_search(parameters, offset, comparator_v, code, after):
    p = with_values(parameters, load_ohm=4000.0, comparator_offset_v=comparator_v)
    assert model.trim_code(offset, p) == code
    assert model.offset_after(offset, p) == pytest.approx(after, abs=1e-12)


def test_dac_reach():
    assert model.dac_current(0) == pytest.approx(-16e-6)
    assert model.dac_current(63) == pytest.approx(15.5e-6)


# noise

def test_white_and_flicker(parameters):
    p = with_values(parameters, noise_white_a=10e-12, noise_corner_hz=1e6)
    assert model.noise_density(1e6, p) == pytest.approx(10e-12 * np.sqrt(2))
    assert model.noise_density(10e3, p) == pytest.approx(10e-12 * np.sqrt(101))
    assert model.noise_density(1e9, p) == pytest.approx(10e-12, rel=1e-3)


# parameter file

def test_round_trip(tmp_path, parameters):
    model.save(tmp_path / "model.json", parameters)
    assert model.load(tmp_path / "model.json") == parameters


@pytest.mark.parametrize("name, message", [
    ("absent.json", "no such parameter file"),
    ("garbled.json", "not a JSON parameter file"),
    ("missing_key.json", "missing load_ohm"),
    ("not_a_number.json", "offset_before_a"),
])
def test_bad_parameter_file(name, message):
    with pytest.raises(ModelError, match=message):
        model.load(CASES / name)


@pytest.mark.parametrize("key, value", [("pole_hz", -63e6), ("gain", True), ("load_ohm", "4k"), ("cz_f", -0.6e-12),
                                        ("extra", 1.0)])
def test_bad_parameter(tmp_path, parameters, key, value):
    (tmp_path / "model.json").write_text(json.dumps({**parameters, key: value}))
    with pytest.raises(ModelError, match=key):
        model.load(tmp_path / "model.json")


# fits on synthetic data

def test_slope():
    current = np.array([-10e-6, 0.0, 10e-6])
    assert model_fit.slope(current, 0.99425 * current - 0.15e-6) == pytest.approx(0.99425)
    assert model_fit.slope(current, -0.99425 * current) == pytest.approx(-0.99425)
    with pytest.raises(ModelError):
        model_fit.slope([1e-6, 1e-6], [0.0, 1.0])
    with pytest.raises(ModelError):
        model_fit.slope(current, [0.0, np.nan, 1.0])


def test_port_fit(parameters):
    z_low, z_high = model.port_impedance([1e6, 5e6], parameters)
    fitted = model_fit.port(1e6, z_low, 5e6, z_high)
    for key in ("r0_ohm", "l_h", "rp_ohm", "cp_f"):
        assert fitted[key] == pytest.approx(parameters[key], rel=1e-6)
    with pytest.raises(ModelError):
        model_fit.port(5e6, z_high, 1e6, z_low)


def test_port_fit_capacitive():
    with pytest.raises(ModelError):
        model_fit.port(1e6, 49 - 30j, 5e6, 50 - 6j)


def test_capacitance_fit():
    freq = np.arange(1, 6) * 1e6
    admittance = 2e-6 + 2j * np.pi * freq * 0.666e-12
    assert model_fit.capacitance(freq, admittance) == pytest.approx(0.666e-12, rel=1e-9)
    assert model_fit.capacitance(freq[:1], admittance[:1]) == pytest.approx(0.666e-12, rel=1e-9)


@pytest.mark.parametrize("freq, admittance", [
    ([1e6, 2e6], [1e-6 - 4e-6j, 1e-6 - 8e-6j]),
    ([1e6, 2e6], [1e-6 + 4e-6j, np.nan]),
    ([1e6, 2e6], [1e-6 + 4e-6j]),
    ([], []),
    ([0.0], [4e-6j]),
])
def test_capacitance_fit_garbled(freq, admittance):
    with pytest.raises(ModelError, match="capacitance"):
        model_fit.capacitance(freq, admittance)


def test_pole_fit(parameters):
    freq = 10e6 * 10 ** (np.arange(81) / 40)
    magnitude = np.abs(model.conveyor_transfer(freq, parameters))
    assert model_fit.pole(freq, magnitude, 0.9942) == pytest.approx(63.1e6, rel=3e-3)

    assert model_fit.pole(freq, 0.5 * magnitude, 0.5 * 0.9942) == pytest.approx(63.1e6, rel=3e-3)
    with pytest.raises(ModelError, match="already 3 dB down"):
        model_fit.pole(freq, magnitude, 2 * 0.9942)


@pytest.mark.parametrize("pole_hz", [5e6, 10e9])
def test_pole_out_of_range(parameters, pole_hz):
    freq = 10e6 * 10 ** (np.arange(81) / 40)
    magnitude = np.abs(model.conveyor_transfer(freq, with_values(parameters, pole_hz=pole_hz)))
    with pytest.raises(ModelError):
        model_fit.pole(freq, magnitude, 0.9942)


def test_noise_fit(parameters):
    freq = 300e3 * 2.0 ** np.arange(5)
    fitted = model_fit.noise(freq, model.noise_density(freq, parameters))
    assert fitted["noise_white_a"] == pytest.approx(9.85e-12, rel=1e-6)
    assert fitted["noise_corner_hz"] == pytest.approx(1.38e6, rel=1e-6)

    flat = model_fit.noise(freq, np.full(5, 12e-12))
    assert flat == {"noise_white_a": pytest.approx(12e-12), "noise_corner_hz": 0.0}


def test_noise_fit_rising():
    freq = 300e3 * 2.0 ** np.arange(5)
    with pytest.raises(ModelError):
        model_fit.noise(freq, 10e-12 * np.sqrt(1 + freq / 1e6))


# bench reading and figures

def wrdata(path, names, rows):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def synthetic_run(folder, p, bend_at=None):
    current = np.array([-10e-6, 0.0, 10e-6])
    transistors = p["gain"] * current + p["offset_before_a"]
    wrdata(folder / "dc.txt", ["i-sweep", "ix", "iz", "iload", "vload"],
           np.column_stack([current, current, transistors, transistors, transistors * p["load_ohm"]]))
    bias = np.linspace(1.05, 1.55, 11)
    wrdata(folder / "follower.txt", ["v-sweep", "v(y)", "v(x)"], np.column_stack([bias, bias, p["follower_gain"] * bias]))
    port_freq = np.arange(1, 6) * 1e6
    impedance = model.port_impedance(port_freq, p)
    if bend_at is not None:
        impedance[bend_at] *= 1.01
    wrdata(folder / "port.txt", ["frequency", "zx_real", "zx_imag"], np.column_stack([port_freq, impedance.real, impedance.imag]))
    pole_freq = 10e6 * 10 ** (np.arange(81) / 40)
    wrdata(folder / "conveyed.txt", ["frequency", "conveyed"],
           np.column_stack([pole_freq, np.abs(model.conveyor_transfer(pole_freq, p))]))
    noise_freq = 300e3 * 2.0 ** np.arange(5)
    wrdata(folder / "noise.txt", ["frequency", "inoise_spectrum"], np.column_stack([noise_freq, model.noise_density(noise_freq, p)]))
    node = 2e-6 + 2j * np.pi * port_freq * p["cz_f"]
    wrdata(folder / "znode.txt", ["frequency", "yz_real", "yz_imag"], np.column_stack([port_freq, node.real, node.imag]))
    return "offset_mv = 7.5e-01\nhysteresis_mv = 5.0e-01\n"


def test_fit_from_a_run(tmp_path, parameters):
    comparator = synthetic_run(tmp_path, parameters)
    fitted, port_error = model_bench.fit(tmp_path, comparator)
    assert port_error == pytest.approx(0.0, abs=1e-7)
    assert fitted["comparator_offset_v"] == pytest.approx(0.75e-3)
    for key in model.KEYS:
        if key != "comparator_offset_v":
            assert fitted[key] == pytest.approx(parameters[key], rel=3e-3, abs=1e-15), key


@pytest.mark.parametrize("bend_at", [1, 3])
def test_port_error_is_the_worst_point(tmp_path, parameters, bend_at):
    comparator = synthetic_run(tmp_path, parameters, bend_at=bend_at)
    assert model_bench.fit(tmp_path, comparator)[1] == pytest.approx(1 - 1 / 1.01, rel=1e-6)


def test_port_without_5mhz(tmp_path, parameters):
    comparator = synthetic_run(tmp_path, parameters)
    text = (tmp_path / "port.txt").read_text().splitlines()
    (tmp_path / "port.txt").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ModelError, match="no point at 5e"):
        model_bench.fit(tmp_path, comparator)


def test_comparator_without_its_offset(tmp_path, parameters):
    synthetic_run(tmp_path, parameters)
    with pytest.raises(ModelError, match="offset_mv was not printed"):
        model_bench.fit(tmp_path, "hysteresis_mv = 5.0e-01\n")


def test_comparator_body_of_the_bench():
    body = model_bench.comparator_body()
    assert "xdut vdd 0 inp inn strobe out ccii_comparator" in body
    assert "print offset_mv hysteresis_mv" in body
    assert "quit 1" in body
    for line in body.splitlines():
        assert not line.startswith((".lib", ".include", ".param vdd="))
    assert body.splitlines()[-1] == ".endc"


@pytest.mark.parametrize("text, message", [
    ("* bench\n.lib x tt\n.include a\n.include b\n.param vdd=3.3\nr1 a 0 1k\n", "does not end"),
    ("* bench\n.lib x tt\n.include a\n.param vdd=3.3\nr1 a 0 1k\n.end\n", "expected one .lib"),
])
def test_comparator_body_garbled(tmp_path, text, message):
    (tmp_path / "comparator.sp").write_text(text)
    with pytest.raises(ModelError, match=message):
        model_bench.comparator_body(tmp_path / "comparator.sp")


@pytest.mark.parametrize("missing", ["dc.txt", "noise.txt", "znode.txt"])
def test_fit_without_a_file(tmp_path, parameters, missing):
    comparator = synthetic_run(tmp_path, parameters)
    (tmp_path / missing).unlink()
    with pytest.raises(ModelError, match="not written"):
        model_bench.fit(tmp_path, comparator)


@pytest.mark.parametrize("text, message", [
    ("frequency       magnitude\n1e6 0.99\n", "columns"),
    ("frequency       conveyed\n1e6 nan\n", "non-finite"),
    ("frequency       conveyed\n1e6 abc\n", "non-numeric"),
    ("frequency       conveyed\n1e6 0.99\n2e6\n", "3: 1 fields"),
    ("frequency       conveyed\n", "no data"),
])
def test_garbled_table(tmp_path, text, message):
    (tmp_path / "conveyed.txt").write_text(text)
    with pytest.raises(ModelError, match=message):
        model_bench.table(tmp_path / "conveyed.txt", ["frequency", "conveyed"])


# printed figures

def test_printed_figure():
    assert model_bench.printed("x\noffset_mv = -2.414062500e+00\n", "offset_mv") == pytest.approx(-2.4140625)
    assert model_bench.printed("  port_l_uh=4.8 \nport_l_uh = 4.8\n", "port_l_uh") == pytest.approx(4.8)
    assert model_bench.printed("port_l_uh2 = 9\nport_l_uh = 4.8\n", "port_l_uh") == pytest.approx(4.8)


@pytest.mark.parametrize("text, message", [
    ("rx_ohm = 57.8\n", "was not printed"),
    ("", "was not printed"),
    ("port_l_uh = 4.8\nport_l_uh = 5.1\n", "2 values"),
    ("port_l_uh = four\n", "unread value"),
    ("port_l_uh = 4.8 5.1\n", "was not printed"),
    ("port_l_uh = nan\n", "is nan"),
])
def test_printed_figure_that_cannot_be_read_fails(text, message):
    with pytest.raises(ModelError, match=message):
        model_bench.printed(text, "port_l_uh")


# compared figures

@pytest.mark.parametrize("transistor_db", [-0.03, -0.07])
def test_error_either_side(parameters, transistor_db):
    p = with_values(parameters, gain=10 ** (-0.05 / 20), pole_hz=1e12)
    system = model.system_transfer(5e6, p)
    results = model_bench.figures(p, 0.0, 10 ** (transistor_db / 20) * np.exp(-0.02j), system)
    assert results["model_db"] == pytest.approx(-0.05, abs=1e-9)
    assert results["error_db"] == pytest.approx(0.02, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_5mhz_errors_either_side(parameters, sign):
    system = model.system_transfer(5e6, parameters)
    transistors = system * 10 ** (sign * 0.05 / 20) * np.exp(sign * 1j * np.radians(1.2))
    results = model_bench.figures(parameters, 0.0, 1.0, transistors)
    assert results["magnitude_error_db"] == pytest.approx(0.05, abs=1e-9)
    assert results["phase_error_deg"] == pytest.approx(1.2, abs=1e-9)
    assert results["transistor_5mhz_deg"] - results["model_5mhz_deg"] == pytest.approx(sign * 1.2, abs=1e-9)


def test_5mhz_figures_of_the_model(parameters):
    results = model_bench.figures(parameters, 0.0, 1.0, model.system_transfer(5e6, parameters))
    assert results["model_5mhz_deg"] == pytest.approx(-10.94, abs=0.02)
    assert results["model_5mhz_db"] == pytest.approx(0.29, abs=0.01)
    assert results["cz_pf"] == pytest.approx(0.666)
    assert results["magnitude_error_db"] == pytest.approx(0.0, abs=1e-12)
    assert results["phase_error_deg"] == pytest.approx(0.0, abs=1e-12)


def agreement(folder, freq, system):
    conveyed = np.full(len(freq), 0.994 - 0.02j)
    wrdata(folder / "agreement.txt", ["frequency", "conveyed_real", "conveyed_imag", "system_real", "system_imag"],
           np.column_stack([freq, conveyed.real, conveyed.imag, system.real, system.imag]))


def test_compared_points(tmp_path):
    freq = np.arange(1, 6) * 1e6
    agreement(tmp_path, freq, 1.0 + 0.01j * np.arange(1, 6))
    conveyed, system = model_bench.compared(tmp_path)
    assert conveyed == pytest.approx(0.994 - 0.02j)
    assert system == pytest.approx(1.0 + 0.05j)


def test_compared_without_5mhz(tmp_path):
    freq = np.arange(1, 5) * 1e6
    agreement(tmp_path, freq, np.ones(4, dtype=complex))
    with pytest.raises(ModelError, match="no point at 5e"):
        model_bench.compared(tmp_path)


def test_ngspice_error_fails(tmp_path):
    deck = "* failing deck\nr1 a 0 1k\n.control\nop\nprint v(nosuchnode)\n.endc\n.end\n"
    with pytest.raises(ModelError, match="ngspice failed"):
        model_bench.ngspice(tmp_path, "failing", deck)


def test_ngspice_quit_fails(tmp_path):
    deck = "* deck that gives up\nr1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n"
    with pytest.raises(ModelError, match="exit 1"):
        model_bench.ngspice(tmp_path, "quitting", deck)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "ccii.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
