import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ccii import echo, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

IDEAL = {
    "gain": 1.0,
    "pole_hz": 1e15,
    "r0_ohm": 0.0,
    "l_h": 1e-18,
    "rp_ohm": 1e12,
    "cp_f": 0.0,
    "follower_gain": 1.0,
    "offset_before_a": 0.0,
    "comparator_offset_v": 0.0,
    "load_ohm": 4000.0,
    "cz_f": 0.0,
    "noise_white_a": 1e-18,
    "noise_corner_hz": 0.0,
}


def test_ideal_conveyor():
    results = echo.figures(echo.record(IDEAL))
    assert results["largest_echo_ua"] == pytest.approx(10.0, rel=5e-3)
    assert results["smallest_echo_na"] == pytest.approx(100.0, rel=5e-3)
    assert results["offset_after_ua"] == 0.0
    assert results["transfer_error_db"] < -100
    assert results["dynamic_range_db"] > 150


def test_half_gain():
    results = echo.figures(echo.record({**IDEAL, "gain": 0.5}))
    assert results["largest_echo_ua"] == pytest.approx(5.0, rel=5e-3)
    assert results["transfer_error_db"] == pytest.approx(-6.02, abs=0.01)


def test_z_node_pole_at_the_echo_frequency():
    # 3900 ohm and the 100 ohm source with 7.96 pF put the z node's pole at 5 MHz
    p = {**IDEAL, "load_ohm": 3900.0, "cz_f": 1 / (2 * np.pi * 4000 * 5e6)}
    results = echo.figures(echo.record(p))
    assert results["largest_echo_ua"] == pytest.approx(10.0 / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_echoes_in_either_order(order):
    amplitudes = echo.falling_amplitudes()[::order]
    results = echo.figures(echo.record(IDEAL, amplitudes=amplitudes))
    assert results["largest_echo_ua"] == pytest.approx(10.0, rel=5e-3)
    assert results["smallest_echo_na"] == pytest.approx(100.0, rel=5e-3)


def test_offset_after_trim():
    results = echo.figures(echo.record({**IDEAL, "offset_before_a": 0.146e-6}))
    assert results["offset_after_ua"] == pytest.approx(-0.354)


def spectral_density(noise, low, high):
    freq = echo.frequencies(len(noise))
    power = 2 * np.abs(np.fft.rfft(noise)) ** 2 / (echo.SAMPLE_HZ * len(noise))
    return np.sqrt(np.mean(power[(freq >= low) & (freq < high)]))


def test_noise_spectrum():
    p = {**IDEAL, "noise_white_a": 10e-12, "noise_corner_hz": 1e6}
    noise = echo.input_noise(2**20, p, np.random.default_rng(1))
    assert spectral_density(noise, 20e6, 40e6) == pytest.approx(10e-12 * np.sqrt(1 + 1 / 30), rel=0.03)
    assert spectral_density(noise, 95e3, 105e3) == pytest.approx(10e-12 * np.sqrt(11), rel=0.1)


def test_seeded_record():
    p = model.load(CASES / "parameters.json")
    first = echo.record(p)["output"]
    assert np.array_equal(first, echo.record(p)["output"])
    assert not np.array_equal(first, echo.record(p, seed=echo.SEED + 1)["output"])


def test_record_with_fitted_parameters(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ccii.echo", str(CASES / "parameters.json"), "--plot",
                             str(tmp_path / "echo.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    at_5mhz = abs(model.system_transfer(5e6, model.load(CASES / "parameters.json")))
    assert float(figures["largest_echo_ua"]) == pytest.approx(10 * at_5mhz, rel=0.01)
    assert 0 < (tmp_path / "echo.png").stat().st_size < 40_000


@pytest.mark.parametrize("name", ["absent.json", "garbled.json", "missing_key.json"])
def test_bad_parameter_file(name):
    result = subprocess.run([sys.executable, "-m", "ccii.echo", str(CASES / name)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert result.stdout == ""
