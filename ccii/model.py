import json
import math
from pathlib import Path

import numpy as np

# transducer at x
TRANSDUCER_OHM = 20e3
TRANSDUCER_FARAD = 10e-12

# y bias source
SOURCE_OHM = 100

# trim DAC and search
BITS = 6
RESET_CODE = 32
DAC_STEP_A = 0.5e-6

KEYS = (
    "gain",
    "pole_hz",
    "r0_ohm",
    "l_h",
    "rp_ohm",
    "cp_f",
    "follower_gain",
    "offset_before_a",
    "comparator_offset_v",
    "load_ohm",
    "cz_f",
    "noise_white_a",
    "noise_corner_hz",
)


class ModelError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error})") from None
    return check(parameters, path)


def check(parameters, where="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{where}: not a table of parameters")
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(KEYS))
    if unknown:
        raise ModelError(f"{where}: unknown {', '.join(unknown)}")
    for key in KEYS:
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {key} = {value!r} is not a finite number")
    for key in ("gain", "pole_hz", "l_h", "rp_ohm", "load_ohm", "noise_white_a"):
        if parameters[key] <= 0:
            raise ModelError(f"{where}: {key} = {parameters[key]!r} must be positive")
    for key in ("r0_ohm", "cp_f", "cz_f", "noise_corner_hz"):
        if parameters[key] < 0:
            raise ModelError(f"{where}: {key} = {parameters[key]!r} must not be negative")
    return {key: float(parameters[key]) for key in KEYS}


def save(path, parameters):
    parameters = check(parameters)
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")


# x port and transducer

def port_impedance(freq, p):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    inductor = 1j * omega * p["l_h"]

    # jwL || Rp || 1/jwCp, written so that it is zero at DC
    shunt = inductor / (1 + inductor / p["rp_ohm"] + inductor * 1j * omega * p["cp_f"])
    return p["r0_ohm"] + shunt


def transducer_impedance(freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / (1 / TRANSDUCER_OHM + 1j * omega * TRANSDUCER_FARAD)


def port_transfer(freq, p):
    """i_X / i_source, the transducer's current divided between its own shunt and the port"""
    source = transducer_impedance(freq)
    return source / (source + port_impedance(freq, p))


# conveyor

def conveyor_transfer(freq, p):
    """i_Z / i_X"""
    return p["gain"] / (1 + 1j * np.asarray(freq, dtype=float) / p["pole_hz"])


def z_node_transfer(freq, p):
    """i_L / i_Z, the conveyed current divided between the load and the capacitance at Z"""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / (1 + 1j * omega * (p["load_ohm"] + SOURCE_OHM) * p["cz_f"])


def system_transfer(freq, p):
    """i_L / i_source"""
    return port_transfer(freq, p) * conveyor_transfer(freq, p) * z_node_transfer(freq, p)


def follower_gain_error(p):
    return abs(1 - p["follower_gain"])


# z offset and trim

def dac_current(code):
    return (code - RESET_CODE) * DAC_STEP_A


def z_above_yr(offset, code, p):
    return (offset + dac_current(code)) * p["load_ohm"] > p["comparator_offset_v"]


def trim_code(offset, p):
    code = RESET_CODE
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        if z_above_yr(offset, code, p):
            code &= ~(1 << bit)
    return code


def offset_after(offset, p):
    return offset + dac_current(trim_code(offset, p))


# input-referred current noise

def noise_density(freq, p):
    freq = np.asarray(freq, dtype=float)
    return p["noise_white_a"] * np.sqrt(1 + p["noise_corner_hz"] / freq)


def db(value):
    return 20 * np.log10(np.abs(value))
