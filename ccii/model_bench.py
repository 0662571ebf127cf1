import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ccii import model, model_fit
from ccii.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "benches" / "ccii_channel_idle.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
NGSPICE_TIMEOUT_S = 600
OUTPUTS = ("dc.txt", "follower.txt", "port.txt", "znode.txt", "conveyed.txt", "noise.txt", "agreement.txt", "model.json")

# compared frequencies
CONVEYOR_HZ = 1e6
SYSTEM_HZ = 5e6

# every analysis of the extracted core needs gmin stepping, so that warning is the one expected
FAILURE = re.compile(r"error|fatal|abort|warning|no such vector|not available|timestep too small|singular matrix|"
                     r"can't find|could not find|unknown subckt|doanalyses", re.IGNORECASE)
EXPECTED = {"Warning: Dynamic gmin stepping failed"}

SUPPLIES = """\
* supplies and reference
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
iref vdd iref 10u

* y bias and load return
vbias bias 0 1.3
ry bias y 100
ryr bias yrsense 100
vyrsense yrsense yr 0
"""

TRANSDUCER = """\
* transducer
itransducer bias xt dc 0 ac 1
rtransducer xt bias 20k
ctransducer xt bias 10p
vxsense xt x 0
"""

CHANNEL_AT_RESET = """\
* channel at code 32, strobe off
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p
"""

CURRENTS = """\
let iz = -v.xchannel.vzsense#branch
let ix = i(vxsense)
"""

DECKS = {
    # offset, gain and load
    "dc": TRANSDUCER + CHANNEL_AT_RESET + """
.control
set wr_singlescale
set wr_vecnames
dc itransducer -10u 10u 10u
""" + CURRENTS + """let iload = -i(vyrsense)
let vload = v(z) - v(yr)
wrdata dc.txt ix iz iload vload
.endc
""",
    # follower gain
    "follower": """\
* test load
vload load 0 1.3
rload x load 10k
""" + CHANNEL_AT_RESET + """
.control
set wr_singlescale
set wr_vecnames
dc vbias 1.05 1.55 0.05
wrdata follower.txt v(y) v(x)
.endc
""",
    # port, z node and pole
    "ac": TRANSDUCER + CHANNEL_AT_RESET + """
.control
set wr_singlescale
set wr_vecnames
ac lin 5 1meg 5meg
let zx_real = real(v(x) / i(vxsense))
let zx_imag = imag(v(x) / i(vxsense))
wrdata port.txt zx_real zx_imag
""" + CURRENTS + """* the load current less the current into the core's z output charges the capacitance at z
let yz = (i(vyrsense) - iz) / v(z)
let yz_real = real(yz)
let yz_imag = imag(yz)
wrdata znode.txt yz_real yz_imag
ac dec 40 10meg 1g
""" + CURRENTS + """let conveyed = mag(iz / ix)
wrdata conveyed.txt conveyed
.endc
""",
    "noise": TRANSDUCER + CHANNEL_AT_RESET + """
.control
set wr_singlescale
set wr_vecnames
noise v(z, yr) itransducer oct 1 300k 5meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
""",
    # compared figures
    "agreement": TRANSDUCER + CHANNEL_AT_RESET + """
.control
set wr_singlescale
set wr_vecnames
ac lin 5 1meg 5meg
""" + CURRENTS + """let conveyed_real = real(iz / ix)
let conveyed_imag = imag(iz / ix)
* the transducer source is 1 A in ac, so the load current is the transfer from it
let system_real = real(i(vyrsense))
let system_imag = imag(i(vyrsense))
wrdata agreement.txt conveyed_real conveyed_imag system_real system_imag
.endc
""",
}

# the comparator's offset comes from the comparator bench itself, its corner lines left to the header
COMPARATOR = ROOT / "benches" / "comparator.sp"
CORNER_LINES = (".lib ", ".include ", ".param vdd=")


def comparator_body(path=COMPARATOR):
    """The comparator bench without its title, corner lines and .end."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[-1].strip() != ".end":
        raise ModelError(f"{path}: does not end with .end")
    dropped = [line for line in lines[1:-1] if line.startswith(CORNER_LINES)]
    if len(dropped) != len(CORNER_LINES) + 1:
        raise ModelError(f"{path}: expected one .lib, two .include and one .param vdd= line, found {dropped}")
    return "\n".join(line for line in lines[1:-1] if not line.startswith(CORNER_LINES)) + "\n"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff, {', '.join(missing)} unset")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def deck(name, body, header, netlist, channel=True):
    lines = [f"* model fit, {name}", f".include {header}", f".include {netlist}"]
    if channel:
        lines += [f".include {CHANNEL}", "", SUPPLIES]
    return "\n".join(lines) + "\n" + body + ".end\n"


def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran over {NGSPICE_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line) and line.strip() not in EXPECTED]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit {result.returncode}"
        raise ModelError(f"{name}: ngspice failed ({reason}), see {log}")
    return output


def table(path, names):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != names:
        raise ModelError(f"{path}: columns {lines[0] if lines else []}, expected {names}")
    if len(lines) < 2:
        raise ModelError(f"{path}: no data")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(names):
            raise ModelError(f"{path}:{number}: {len(line)} fields, expected {len(names)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: non-numeric field") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    return data


def printed(text, name):
    """The figure that a bench printed as 'name = number', the same value if printed more than once."""
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*")
    found = {match.group(1) for match in map(pattern.fullmatch, text.splitlines()) if match}
    if not found:
        raise ModelError(f"{name} was not printed")
    if len(found) > 1:
        raise ModelError(f"{name} printed with {len(found)} values")
    field = found.pop()
    try:
        value = float(field)
    except ValueError:
        raise ModelError(f"unread value {field!r} of {name}") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} is {field}")
    return value


def simulate(folder, header, netlist):
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    for name, body in DECKS.items():
        ngspice(folder, name, deck(name, body, header, netlist))
    comparator = ngspice(folder, "comparator", deck("comparator", comparator_body(), header, netlist, channel=False))
    return comparator


def index(freq, wanted, where):
    found = np.nonzero(np.abs(freq - wanted) < 1)[0]
    if len(found) != 1:
        raise ModelError(f"{where}: no point at {wanted:.4g} Hz")
    return int(found[0])


def fit(folder, comparator):
    dc = table(folder / "dc.txt", ["i-sweep", "ix", "iz", "iload", "vload"])
    if len(dc) != 3 or abs(dc[1, 0]) > 1e-12:
        raise ModelError("dc.txt: expected the sweep -10, 0 and +10 uA")
    follower = table(folder / "follower.txt", ["v-sweep", "v(y)", "v(x)"])
    port = table(folder / "port.txt", ["frequency", "zx_real", "zx_imag"])
    conveyed = table(folder / "conveyed.txt", ["frequency", "conveyed"])
    noise = table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    node = table(folder / "znode.txt", ["frequency", "yz_real", "yz_imag"])

    gain = model_fit.slope(dc[:, 1], dc[:, 2])
    parameters = {
        "gain": gain,
        "pole_hz": model_fit.pole(conveyed[:, 0], conveyed[:, 1], gain),
        "follower_gain": model_fit.slope(follower[:, 1], follower[:, 2]),
        "offset_before_a": dc[1, 3],
        "load_ohm": model_fit.slope(dc[:, 3], dc[:, 4]),
        "cz_f": model_fit.capacitance(node[:, 0], node[:, 1] + 1j * node[:, 2]),
    }

    impedance = port[:, 1] + 1j * port[:, 2]
    low, high = (index(port[:, 0], freq, "port.txt") for freq in (1e6, 5e6))
    parameters |= model_fit.port(port[low, 0], impedance[low], port[high, 0], impedance[high])
    parameters |= model_fit.noise(noise[:, 0], noise[:, 1])

    # the bench exits non-zero when its trip search hits the end of its range
    parameters["comparator_offset_v"] = 1e-3 * printed(comparator, "offset_mv")

    inner = [index for index in range(len(port)) if index not in (low, high)]
    port_error = np.abs(model.port_impedance(port[inner, 0], parameters) / impedance[inner] - 1)
    return parameters, float(np.max(port_error, initial=0.0))


def compared(folder):
    """i_Z/i_X at 1 MHz and i_L/i_source at 5 MHz on the transistors."""
    data = table(folder / "agreement.txt", ["frequency", "conveyed_real", "conveyed_imag", "system_real", "system_imag"])
    conveyor = index(data[:, 0], CONVEYOR_HZ, "agreement.txt")
    system = index(data[:, 0], SYSTEM_HZ, "agreement.txt")
    return complex(data[conveyor, 1], data[conveyor, 2]), complex(data[system, 3], data[system, 4])


def phase_deg(value):
    return float(np.degrees(np.angle(value)))


def figures(p, port_error, conveyed, system):
    freq = CONVEYOR_HZ
    model_db = float(model.db(model.conveyor_transfer(freq, p)))
    model_system_db = float(model.db(model.system_transfer(freq, p)))
    transistor_db = float(model.db(conveyed))
    model_system = model.system_transfer(SYSTEM_HZ, p)
    offset = p["offset_before_a"]
    return {
        # fitted parameters
        "gain": p["gain"],
        "pole_mhz": p["pole_hz"] / 1e6,
        "r0_ohm": p["r0_ohm"],
        "l_uh": p["l_h"] * 1e6,
        "rp_ohm": p["rp_ohm"],
        "cp_pf": p["cp_f"] * 1e12,
        "port_fit_error_pct": 100 * port_error,
        "load_ohm": p["load_ohm"],
        "cz_pf": p["cz_f"] * 1e12,
        "comparator_offset_mv": 1e3 * p["comparator_offset_v"],
        "noise_white_pa": p["noise_white_a"] * 1e12,
        "noise_corner_khz": p["noise_corner_hz"] / 1e3,
        # model figures
        "model_rx_ohm": float(abs(model.port_impedance(freq, p))),
        "follower_gain_error_pct": 100 * model.follower_gain_error(p),
        "offset_before_ua": offset * 1e6,
        "code": model.trim_code(offset, p),
        "offset_after_ua": model.offset_after(offset, p) * 1e6,
        "noise_1mhz_pa": float(model.noise_density(freq, p)) * 1e12,
        "model_db": model_db,
        "model_system_db": model_system_db,
        # agreement at 1 mhz
        "transistor_db": transistor_db,
        "error_db": abs(model_db - transistor_db),
        # agreement at 5 mhz
        "model_5mhz_db": float(model.db(model_system)),
        "model_5mhz_deg": phase_deg(model_system),
        "transistor_5mhz_db": float(model.db(system)),
        "transistor_5mhz_deg": phase_deg(system),
        "magnitude_error_db": float(abs(model.db(model_system) - model.db(system))),
        "phase_error_deg": abs(phase_deg(model_system / system)),
    }


def main():
    try:
        folder, header, netlist = environment()
        comparator = simulate(folder, header, netlist)
        fitted, port_error = fit(folder, comparator)
        path = folder / "model.json"
        model.save(path, fitted)
        parameters = model.load(path)
        results = figures(parameters, port_error, *compared(folder))
    except (ModelError, OSError) as error:
        sys.exit(f"ccii.model_bench: {error}")

    for name, value in results.items():
        if not np.isfinite(value):
            sys.exit(f"ccii.model_bench: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
