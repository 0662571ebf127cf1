import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ccii import measure

ROOT = Path(__file__).resolve().parents[1]
FREQ = 5e6
AMPLITUDE = 10e-6
START = 0.4e-6
STOP = 2.4e-6


def burst(path, gain=0.97, phase_deg=0.0, on=(0.2e-6, 2.8e-6), header=True, even=False):
    rng = np.random.default_rng(7)
    if even:
        time = np.arange(3001) * 1e-9
    else:
        time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.2e-9, 1.8e-9, 3200))])
    omega = 2 * np.pi * FREQ
    active = (time >= on[0]) & (time <= on[1])
    source = np.where(active, AMPLITUDE * np.sin(omega * time), 0.0)
    load = np.where(active, gain * AMPLITUDE * np.sin(omega * time + np.radians(phase_deg)), 0.0)

    # harmonic and offset that the measurement must reject
    load += 0.3 * AMPLITUDE * np.sin(3 * omega * time) + 2e-6

    names = "time            i(vy)           time            i(vsense)" if header else ""
    np.savetxt(path, np.column_stack([time, load, time, source]), fmt="%.8e", header=names, comments=" ")
    return path


def measured(path):
    data = measure.read_wrdata(path)
    return measure.burst_gain(data, START, STOP, FREQ)


@pytest.mark.parametrize("even", [False, True])
@pytest.mark.parametrize("header", [True, False])
def test_known_gain(tmp_path, even, header):
    gain = measured(burst(tmp_path / "burst.txt", header=header, even=even))
    assert gain.real == pytest.approx(0.97, rel=0.002)
    assert np.degrees(np.angle(gain)) == pytest.approx(0.0, abs=0.2)


def test_inverted_load(tmp_path):
    gain = measured(burst(tmp_path / "burst.txt", gain=-0.97))
    assert gain.real == pytest.approx(-0.97, rel=0.002)


@pytest.mark.parametrize("phase_deg", [-30.0, 30.0])
def test_phase_shift(tmp_path, phase_deg):
    gain = measured(burst(tmp_path / "burst.txt", phase_deg=phase_deg))
    assert gain.real == pytest.approx(0.97 * np.cos(np.radians(30)), rel=0.002)
    assert np.degrees(np.angle(gain)) == pytest.approx(phase_deg, abs=0.2)


def test_command_line(tmp_path):
    path = burst(tmp_path / "burst.txt", gain=0.5)
    result = subprocess.run(
        [sys.executable, "-m", "ccii.measure", "burst", str(path), "--start", str(START), "--stop", str(STOP)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("gain = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(0.5, rel=0.002)
    assert lines[1].startswith("gain_real = ")
    assert lines[2].startswith("gain_phase_deg = ")


@pytest.mark.parametrize("phase_deg", [-30.0, 30.0])
def test_command_line_magnitude_and_phase(tmp_path, phase_deg):
    path = burst(tmp_path / "burst.txt", gain=0.97, phase_deg=phase_deg)
    result = subprocess.run(
        [sys.executable, "-m", "ccii.measure", "burst", str(path), "--start", str(START), "--stop", str(STOP)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain"]) == pytest.approx(0.97, rel=0.002)
    assert float(figures["gain_real"]) == pytest.approx(0.97 * np.cos(np.radians(30)), rel=0.002)
    assert float(figures["gain_phase_deg"]) == pytest.approx(phase_deg, abs=0.2)


def fails(path, match, start=START, stop=STOP):
    with pytest.raises(SystemExit) as error:
        measure.main(["burst", str(path), f"--start={start}", f"--stop={stop}"])
    assert error.value.code != 0
    assert match in str(error.value.code)


def test_missing_file(tmp_path):
    fails(tmp_path / "absent.txt", "no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    fails(path, "no data")


def test_non_numeric_field(tmp_path):
    path = burst(tmp_path / "burst.txt")
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "1.2e-6x"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    fails(path, ":101: non-numeric field")


def test_wrong_column_count(tmp_path):
    path = burst(tmp_path / "burst.txt")
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    fails(path, ":51: 3 fields, expected 4")


@pytest.mark.parametrize("start, stop", [(-0.2e-6, 1.0e-6), (2.4e-6, 3.6e-6)])
def test_window_outside_data(tmp_path, start, stop):
    fails(burst(tmp_path / "burst.txt"), "outside the data", start, stop)


def test_partial_cycle_window(tmp_path):
    fails(burst(tmp_path / "burst.txt"), "not a whole number", START, START + 2.5 / FREQ)


def test_silent_source(tmp_path):
    fails(burst(tmp_path / "burst.txt", on=(0.0, 0.3e-6)), "below 1 %")


def ramp(path, descending=False, sweep=(-150e-6, 150e-6), gain=0.99):
    source = np.linspace(sweep[0], sweep[1], 3001)
    if descending:
        source = source[::-1]
    conveyed = gain * np.clip(source, -80e-6, None)
    conveyed = np.where(source > 50e-6, gain * 50e-6 + 0.5 * gain * (source - 50e-6), conveyed) - 3e-6
    time = np.arange(source.size) * 1e-8
    np.savetxt(path, np.column_stack([time, source, time, conveyed]), fmt="%.10e")
    return path


@pytest.mark.parametrize("descending", [False, True])
def test_linear_range_known_ends(tmp_path, descending):
    low, high, gain = measure.linear_range(measure.read_wrdata(ramp(tmp_path / "linear.txt", descending)))

    # clipped at -80 ua, the 1 % point is at -80 / 0.99 ua; halved slope above 50 ua, at 50 / 0.98 ua
    assert low == pytest.approx(-80.81e-6, abs=0.15e-6)
    assert high == pytest.approx(51.02e-6, abs=0.15e-6)
    assert gain == pytest.approx(0.99, rel=1e-6)


def test_linear_range_sweep_inside_range_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="inside the linear range"):
        measure.linear_range(measure.read_wrdata(ramp(tmp_path / "linear.txt", sweep=(-60e-6, 45e-6))))


def test_linear_range_one_sided_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not cross zero"):
        measure.linear_range(measure.read_wrdata(ramp(tmp_path / "linear.txt", sweep=(1e-6, 150e-6))))


def test_linear_range_command_prints_microamps(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "ccii.measure", "linear", str(ramp(tmp_path / "linear.txt"))],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["low_ua"]) == pytest.approx(-80.8, abs=0.15)
    assert float(figures["high_ua"]) == pytest.approx(51.0, abs=0.15)


def test_linear_range_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "ccii.measure", "linear", str(tmp_path / "none.txt")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "no such file" in result.stderr


def ringing_step(path, size=1e-6, zeta=0.5, offset=0.3e-6, step_at=200e-9, stop=600e-9):
    # second-order step with a 50 ns natural period, whose overshoot is exp(-pi zeta / sqrt(1 - zeta^2))
    time = np.arange(0, stop, 50e-12)
    omega = 2 * np.pi / 50e-9
    damped = omega * np.sqrt(1 - zeta**2)
    since = np.clip(time - step_at, 0, None)
    shape = 1 - np.exp(-zeta * omega * since) * (np.cos(damped * since) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * since))
    np.savetxt(path, np.column_stack([time, offset + size * shape]), fmt="%.10e")
    return path


def step_figures(path, *extra):
    result = subprocess.run(
        [sys.executable, "-m", "ccii.measure", "step", str(path), "--at", "200e-9", "--settled", "500e-9", *extra],
        cwd=ROOT, capture_output=True, text=True,
    )
    return result


@pytest.mark.parametrize("size", [1e-6, -1e-6])
def test_step_overshoot_about_settled_value(tmp_path, size):
    # zeta 0.5 overshoots by 16.3 %; an inverted step read as a maximum would give about -100 %
    result = step_figures(ringing_step(tmp_path / "step.txt", size=size))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["overshoot_pct"]) == pytest.approx(16.30, abs=0.1)
    assert float(figures["step_ua"]) == pytest.approx(1e6 * size, rel=1e-3)


@pytest.mark.parametrize("zeta, expected", [(0.3, 37.23), (0.7, 4.60)])
def test_step_overshoot_unequal_dampings(tmp_path, zeta, expected):
    for size in (1e-6, -1e-6):
        data = measure.read_wrdata(ringing_step(tmp_path / "step.txt", size=size, zeta=zeta), columns=2)
        overshoot, _ = measure.step_overshoot(data, 200e-9, 500e-9)
        assert overshoot == pytest.approx(expected, abs=0.1)


def test_step_without_step_fails(tmp_path):
    result = step_figures(ringing_step(tmp_path / "step.txt", size=0.0))
    assert result.returncode != 0
    assert "does not step" in result.stderr


def test_step_garbled_file_fails(tmp_path):
    path = ringing_step(tmp_path / "step.txt")
    lines = path.read_text().splitlines()
    lines[300] = lines[300].split()[0] + " 4.1e-7q"
    path.write_text("\n".join(lines) + "\n")
    result = step_figures(path)
    assert result.returncode != 0
    assert ":301: non-numeric field" in result.stderr


def test_step_missing_file_fails(tmp_path):
    result = step_figures(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_step_window_outside_data_fails(tmp_path):
    result = step_figures(ringing_step(tmp_path / "step.txt", stop=400e-9))
    assert result.returncode != 0
    assert "outside the data" in result.stderr


@pytest.mark.parametrize("phase_deg", [-30.0, 30.0])
def test_signed_gain_of_inverted_burst(tmp_path, phase_deg):
    # the magnitude with the sign of the in-phase part: 0.97 at 150 or 210 degrees reads -0.97
    path = burst(tmp_path / "burst.txt", gain=-0.97, phase_deg=phase_deg)
    result = subprocess.run(
        [sys.executable, "-m", "ccii.measure", "burst", str(path), "--start", str(START), "--stop", str(STOP)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain"]) == pytest.approx(-0.97, rel=0.002)
    assert float(figures["gain_real"]) == pytest.approx(-0.97 * np.cos(np.radians(30)), rel=0.002)


def test_signed_gain_in_quadrature_fails():
    with pytest.raises(measure.MeasureError, match="sign is undefined"):
        measure.signed_gain(0.0 + 0.97j)
