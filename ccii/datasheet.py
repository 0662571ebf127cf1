import argparse
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ccii import flow, measure, model_bench, results
from ccii.model import ModelError

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}

# parameter, source (a row, or bench.figure read from each corner's run log), unit, netlist
CORE = "extracted core"
BLOCK = "schematic"
CHARACTERISTICS = [
    ("X input impedance at 1 MHz", "rx", "ohm", CORE),
    ("Real part of Z_X at 1 MHz", "rx_real", "ohm", CORE),
    ("Magnitude of Z_X at 5 MHz", "rx.zx_5mhz_ohm", "ohm", CORE),
    ("Series inductance of the X port", "rx.port_l_uh", "uH", CORE),
    ("i_Z/i_X -3 dB bandwidth", "bandwidth", "MHz", CORE),
    ("System -3 dB bandwidth, i_Z over the transducer current", "bw.system_bw_mhz", "MHz", CORE),
    ("System peaking", "bw.system_peaking_db", "dB", CORE),
    ("5 MHz gain after trim, signed", "function", "", CORE),
    ("5 MHz gain after trim, in-phase part", "system.gain_real", "", CORE),
    ("5 MHz gain after trim, phase", "system.gain_phase_deg", "deg", CORE),
    ("Overshoot about the settled value, 1 uA step", "stability", "%", CORE),
    ("Systematic offset, v_X - v_Y", "offset", "mV", CORE),
    ("Random offset sigma, v_X - v_Y", "offset_sigma", "mV", CORE),
    ("Voltage-follower gain error", "gain_error", "%", CORE),
    ("Input-referred current noise at 1 MHz", "noise", "pA/rtHz", CORE),
    ("Z offset current before trim", "offset_before_trim", "uA", CORE),
    ("Z offset current after trim, magnitude", "trim_offset", "uA", CORE),
    ("Z offset current after trim with 0.05 pF at Z, magnitude", "trim_offset_light_load", "uA", CORE),
    ("Change of the Z offset current with VDD after trim", "supply_drift", "uA/V", CORE),
    ("Trim code", "trim_code", "", CORE),
    ("Trim time after PGOOD", "trim_time", "us", CORE),
    ("Z offset current after trim, PGOOD at the end of the ramps, magnitude", "trim_offset_early_pgood", "uA", CORE),
    ("Trim time after PGOOD at the end of the ramps", "trim_time_early_pgood", "us", CORE),
    ("Supply power, both rails", "power", "mW", CORE),
    ("VDD ripple at 1 MHz, referred to the input", "ripple_vdd", "pA/mV", CORE),
    ("VDD18 ripple at 1 MHz, referred to the input", "ripple_vdd18", "pA/mV", CORE),
    ("Saturation margin of the core", "saturation", "mV", CORE),
    ("Start-up time after a 1 ms supply ramp", "startup", "us", CORE),
    ("Start-up time after IREF is enabled on a full supply", "startup_enable", "us", CORE),
    ("Core supply current after a 1 ms ramp", "startup_current", "uA", CORE),
    ("Comparator offset sigma", "comparator_offset_sigma", "mV", BLOCK),
    ("DAC current at code 0", "dac_low", "uA", BLOCK),
    ("DAC current at code 63", "dac_high", "uA", BLOCK),
    ("DAC step error", "dac_step", "uA", BLOCK),
    ("Systematic Z offset before trim", "offset_before_model", "uA", "model of the extracted core"),
    ("Systematic Z offset after the model's trim", "offset_after_model", "uA", "model of the extracted core"),
    ("Model against transistors, i_Z/i_X at 1 MHz", "model_agreement", "dB", "model and extracted core"),
    ("Model against transistors, i_L/i_source at 5 MHz, magnitude", "model_system_magnitude", "dB",
     "model and extracted core"),
    ("Model against transistors, i_L/i_source at 5 MHz, phase", "model_system_phase", "deg", "model and extracted core"),
]

# signoff heads each extracted cell that it hands a bench with this line
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic$", re.M)

# figure printed by the model bench, label, format
MODEL_FIGURES = [
    ("gain", "G", ".5f"),
    ("pole_mhz", "f_p (MHz)", ".1f"),
    ("r0_ohm", "R0 (ohm)", ".1f"),
    ("l_uh", "L (uH)", ".2f"),
    ("rp_ohm", "Rp (ohm)", ".0f"),
    ("cp_pf", "Cp (pF)", ".2f"),
    ("port_fit_error_pct", "Z_X fit error at 2 to 4 MHz (%)", ".2f"),
    ("load_ohm", "R_L (ohm)", ".0f"),
    ("cz_pf", "C_Z (pF)", ".3f"),
    ("comparator_offset_mv", "comparator offset (mV)", ".2f"),
    ("noise_white_pa", "i_w (pA/rtHz)", ".2f"),
    ("noise_corner_khz", "f_c (kHz)", ".0f"),
    ("follower_gain_error_pct", "follower gain error (%)", ".2f"),
    ("offset_before_ua", "I_os before trim (uA)", ".3f"),
    ("code", "trim code", ".0f"),
    ("offset_after_ua", "I_os after trim (uA)", ".3f"),
    ("noise_1mhz_pa", "i_n at 1 MHz (pA/rtHz)", ".2f"),
    ("model_db", "i_Z/i_X at 1 MHz, model (dB)", ".4f"),
    ("transistor_db", "i_Z/i_X at 1 MHz, transistors (dB)", ".4f"),
    ("error_db", "model_agreement figure (dB)", ".4f"),
    ("model_5mhz_db", "i_L/i_source at 5 MHz, model (dB)", ".3f"),
    ("transistor_5mhz_db", "i_L/i_source at 5 MHz, transistors (dB)", ".3f"),
    ("magnitude_error_db", "model_system_magnitude figure (dB)", ".3f"),
    ("model_5mhz_deg", "i_L/i_source at 5 MHz, model (deg)", ".2f"),
    ("transistor_5mhz_deg", "i_L/i_source at 5 MHz, transistors (deg)", ".2f"),
    ("phase_error_deg", "model_system_phase figure (deg)", ".2f"),
]

ECHO_FIGURES = [
    ("largest_echo_ua", "largest echo at Z", "uA", ".2f"),
    ("smallest_echo_na", "smallest echo at Z", "nA", ".1f"),
    ("noise_rms_na", "noise at Z, 2.5 to 7.5 MHz", "nA rms", ".1f"),
    ("dynamic_range_db", "dynamic range, largest echo over noise", "dB", ".1f"),
    ("smallest_echo_snr_db", "smallest echo over noise", "dB", ".1f"),
    ("offset_after_ua", "offset after trim", "uA", ".3f"),
    ("transfer_error_db", "error of the noiseless echoes against i_Z = i_source, over the source's rms", "dB", ".1f"),
    ("error_db", "whole error with noise and offset, over the source's rms", "dB", ".1f"),
    ("error_rms_na", "whole error", "nA rms", ".0f"),
]

FLOW_LIBRARIES = [
    ("slow_cold", "ss, 1.60 V, -40 C"),
    ("slow_hot", "ss, 1.60 V, 100 C"),
    ("fast_cold", "ff, 1.95 V, -40 C"),
    ("fast_hot", "ff, 1.95 V, 100 C"),
]

MARK = ".. generated by ccii/datasheet.py from {run}: {part}, do not edit by hand"
END = ".. end of generated {part}"


class DatasheetError(Exception):
    pass


def read_printed(log, name):
    """One figure that a bench printed as 'name = number' in its run log."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    try:
        return model_bench.printed(log.read_text(errors="replace"), name)
    except ModelError as error:
        raise DatasheetError(f"{log}: {error}") from None


def read_bench_figure(folder, name):
    """A figure from a bench's run log, or from the log of its post command where it has one."""
    post = Path(folder) / "post.log"
    try:
        return read_printed(Path(folder) / "run.log", name)
    except DatasheetError:
        if not post.is_file():
            raise
    return read_printed(post, name)


def corner_values(source, values, spec):
    """Values of a row or a printed figure at each corner, seeds pooled."""
    by_corner = {corner: [] for corner in CORNERS}
    if "." in source:
        bench, name = source.split(".")
        for corner in CORNERS:
            by_corner[corner].append(read_bench_figure(spec / bench / corner, name))
        return by_corner
    if source not in values:
        raise DatasheetError(f"row {source} is not in the run")
    # a row held only at its own conditions (at = {...}) is shown at them
    plain = [(where, value) for where, value, _ in values[source] if "=" not in where]
    for where, value in plain or [(where, value) for where, value, _ in values[source]]:
        corner = results.corner_of(where)
        if corner in by_corner:
            by_corner[corner].append(value)
    return by_corner


def characteristic(source, values, spec, limits):
    """Min, Typ and Max: the extremes over the corners and seeds, and the tt figure or median of its seeds."""
    present = {corner: found for corner, found in corner_values(source, values, spec).items() if found}
    if not present:
        raise DatasheetError(f"{source}: no value at {', '.join(CORNERS)}")
    pooled = [value for found in present.values() for value in found]
    typical = float(statistics.median_low(present["tt"])) if "tt" in present else None
    low, high = (min(pooled), max(pooled)) if len(pooled) > 1 else (None, None)
    if len(pooled) == 1 and typical is None:
        # a row held at one corner other than tt shows on the side of its limit
        low = pooled[0] if "min" in limits else None
        high = pooled[0] if "min" not in limits else None
    return low, typical, high


def figure_text(value):
    return "" if value is None else results.number(value)


def rst_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def characteristics_table(values, spec, rows_by_name):
    rows = []
    for parameter, source, unit, netlist in CHARACTERISTICS:
        low, typical, high = characteristic(source, values, spec, rows_by_name.get(source, {}))
        rows.append([parameter, figure_text(low), figure_text(typical), figure_text(high), unit or "-", netlist])
    return rst_table(["Parameter", "Min", "Typ", "Max", "Unit", "From"], rows)


def netlist_of(spec, bench):
    """The extracted core or the schematic, as the bench's runs were given their cells."""
    files = sorted((Path(spec) / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{Path(spec) / bench}: no cells.spice in any run")
    kinds = {"extracted core" if EXTRACTED.search(path.read_text(errors="replace")) else "schematic" for path in files}
    if len(kinds) > 1:
        raise DatasheetError(f"{Path(spec) / bench}: some runs on the extracted core and some on the schematic")
    return kinds.pop()


def minus_characteristics(rows_by_name):
    """The characteristics whose row or bench the variant's configuration has, its netlist read from its own runs."""
    benches = {results.bench_of(row) for row in rows_by_name.values()}
    return [(parameter, source, unit) for parameter, source, unit, _ in CHARACTERISTICS
            if (source.split(".")[0] in benches if "." in source else source in rows_by_name)]


def minus_table(values, spec, rows_by_name):
    netlists = {}
    rows = []
    for parameter, source, unit in minus_characteristics(rows_by_name):
        bench = source.split(".")[0] if "." in source else results.bench_of(rows_by_name[source])
        if bench not in netlists:
            netlists[bench] = netlist_of(spec, bench)
        low, typical, high = characteristic(source, values, spec, rows_by_name.get(source, {}))
        rows.append([parameter, figure_text(low), figure_text(typical), figure_text(high), unit or "-", netlists[bench]])
    return rst_table(["Parameter", "Min", "Typ", "Max", "Unit", "From"], rows)


def runs_text(plus, plus_name, minus, minus_name):
    plus_netlist, minus_netlist = netlist_of(plus, "step"), netlist_of(minus, "step")
    if (plus_name, plus_netlist) == (minus_name, minus_netlist):
        return f"{plus_name}, both on the {plus_netlist}"
    return f"CCII+ from {plus_name} on the {plus_netlist}, CCII- from {minus_name} on the {minus_netlist}"


def minus_part(values, spec, rows_by_name, name, plus, plus_name):
    """The variant's characteristics, and the figure of both channels' steps that main draws beside them."""
    return "\n".join([
        minus_table(values, spec, rows_by_name),
        "",
        ".. figure:: figures/step_channels.png",
        "",
        "   Change of i_Z for a 1 uA step of the transducer current with a 0.5 ns edge (step bench), CCII+ solid and "
        f"CCII- dashed, each corner from its own level before the step ({runs_text(plus, plus_name, spec, name)}).",
    ])


def linear_table(values, spec):
    low = corner_values("linear_low", values, spec)
    high = corner_values("linear_high", values, spec)
    rows = []
    for corner in CORNERS:
        if not low[corner] or not high[corner]:
            raise DatasheetError(f"linear range: no value at {corner}")
        rows.append([corner, figure_text(low[corner][0]), figure_text(high[corner][0])])
    return rst_table(["Corner", "From (uA)", "To (uA)"], rows)


def model_table(spec):
    rows = []
    for name, label, style in MODEL_FIGURES:
        rows.append([label] + [format(read_printed(spec / "model" / corner / "command.log", name), style) for corner in CORNERS])
    return rst_table(["Figure"] + list(CORNERS), rows)


def echo_table(log):
    rows = [[label, format(read_printed(log, name), style), unit] for name, label, unit, style in ECHO_FIGURES]
    return rst_table(["Figure (model, tt)", "Value", "Unit"], rows)


def flow_table(sta):
    rows = []
    for corner, library in FLOW_LIBRARIES:
        try:
            setup, hold = flow.corner_slack(sta / f"{corner}.log")
        except flow.FlowError as error:
            raise DatasheetError(str(error)) from None
        rows.append([library, f"{setup:.3f}", f"{hold:.3f}"])
    return rst_table(["Library", "Setup slack (ns)", "Hold slack (ns)"], rows)


def read_curve(path, columns):
    try:
        return measure.read_wrdata(path, columns)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def plot_response(spec, path):
    figure, (port, response) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        zx = read_curve(spec / "rx" / corner / "zx.txt", 4)
        port.loglog(zx[:, 0], np.hypot(zx[:, 1], zx[:, 3]), color=COLOURS[corner], label=corner)
        gain = read_curve(spec / "bw" / corner / "bw.txt", 4)
        response.semilogx(gain[:, 0], gain[:, 1], color=COLOURS[corner], label=f"i_Z/i_X {corner}")
        response.semilogx(gain[:, 2], gain[:, 3], color=COLOURS[corner], linestyle="--", label=f"system {corner}")
    port.set(xlabel="frequency (Hz)", ylabel="|Z_X| (ohm)", title="X input impedance")
    response.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="i_Z/i_X and i_Z over the transducer current",
                 ylim=(-30, 12))
    for axes in (port, response):
        axes.grid(True, which="both", linewidth=0.3)
    port.legend(fontsize=7)
    response.legend(fontsize=6, ncol=2)
    save(figure, path)


def step_change(spec, corner):
    step = read_curve(spec / "step" / corner / "step.txt", 2)
    before = (step[:, 0] >= 150e-9) & (step[:, 0] < 200e-9)
    if not np.any(before):
        raise DatasheetError(f"{spec / 'step' / corner}: no samples before the step")
    return step[:, 0], step[:, 1] - np.mean(step[before, 1])


def plot_step(spec, path):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        time, change = step_change(spec, corner)
        axes.plot(1e9 * time, 1e6 * change, color=COLOURS[corner], label=corner)
    axes.set(xlabel="time (ns)", ylabel="change of i_Z (uA)", title="1 uA step of the transducer current at 200 ns",
             xlim=(150, 600))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def plot_channels_step(plus, minus, path):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for spec, style, channel in ((plus, "-", "CCII+"), (minus, "--", "CCII-")):
        for corner in CORNERS:
            time, change = step_change(spec, corner)
            axes.plot(1e9 * time, 1e6 * change, color=COLOURS[corner], linestyle=style, label=f"{channel} {corner}")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set(xlabel="time (ns)", ylabel="change of i_Z (uA)", title="1 uA step of the transducer current at 200 ns",
             xlim=(150, 600))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_noise(spec, path):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        noise = read_curve(spec / "noise" / corner / "noise.txt", 2)
        axes.loglog(noise[:, 0], noise[:, 1], color=COLOURS[corner], label=corner)
    axes.axhline(20, color="grey", linewidth=0.8, linestyle=":")
    axes.set(xlabel="frequency (Hz)", ylabel="pA/rtHz", title="input-referred current noise, transducer at X")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def seeds(values, row):
    found = {corner: {} for corner in CORNERS}
    for where, value, _ in values.get(row, []):
        match = re.fullmatch(r"(tt|ss|ff) sample (\d+)", where)
        if match:
            found[match.group(1)][int(match.group(2))] = value
    if not any(found.values()):
        raise DatasheetError(f"row {row}: no seeded values")
    return found


def plot_trim(values, path):
    code, before, after = seeds(values, "trim_code"), seeds(values, "offset_before_trim"), seeds(values, "trim_offset")
    figure, (codes, offsets) = plt.subplots(1, 2, figsize=(9, 3.4))
    for shift, corner in zip((-0.2, 0, 0.2), CORNERS):
        numbers = sorted(code[corner])
        codes.plot([seed + shift for seed in numbers], [code[corner][seed] for seed in numbers], "o",
                   color=COLOURS[corner], label=corner)
        numbers = sorted(before[corner])
        offsets.plot([seed + shift for seed in numbers], [before[corner][seed] for seed in numbers], "x",
                     color=COLOURS[corner], label=f"before, {corner}")
        numbers = sorted(after[corner])
        offsets.plot([seed + shift for seed in numbers], [after[corner][seed] for seed in numbers], "o",
                     color=COLOURS[corner], label=f"|after|, {corner}")
    codes.set(xlabel="seed", ylabel="code", title="trim code", ylim=(0, 63))
    offsets.set(xlabel="seed", ylabel="uA", title="Z offset current before and after trim")
    offsets.axhline(3, color="grey", linewidth=0.8, linestyle=":")
    offsets.axhline(0, color="black", linewidth=0.5)
    for axes in (codes, offsets):
        axes.grid(True, linewidth=0.3)
    codes.legend(fontsize=7)
    offsets.legend(fontsize=6, ncol=2)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def replace_part(text, part, run, block):
    begin = MARK.format(run=r"[^\n]*", part=re.escape(part))
    end = re.escape(END.format(part=part))
    pattern = re.compile(rf"{begin}\n.*?\n{end}", re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"the datasheet must hold the markers of its {part} once")
    mark = MARK.format(run=run, part=part)
    return pattern.sub(lambda _: f"{mark}\n\n{block}\n\n{END.format(part=part)}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ccii.datasheet")
    parser.add_argument("--rows", nargs="+", required=True, help="limits and configuration files with [[spec]] rows")
    parser.add_argument("--run", required=True, type=Path, help="spec folder of the sign-off run")
    parser.add_argument("--name", required=True, help="words that name the sign-off run")
    parser.add_argument("--schematic", required=True, type=Path, help="spec folder of the schematic run")
    parser.add_argument("--flow", required=True, type=Path, help="timing logs of the flow in the sign-off run")
    parser.add_argument("--echo", required=True, type=Path, help="what the echo-train record printed")
    parser.add_argument("--echo-name", required=True, help="words that name the echo-train run")
    parser.add_argument("--minus-rows", nargs="+", required=True, help="the CCII- variant's limits and configuration")
    parser.add_argument("--minus-run", required=True, type=Path, help="spec folder of the variant's sign-off run")
    parser.add_argument("--minus-name", required=True, help="words that name the variant's sign-off run")
    parser.add_argument("--minus-schematic", required=True, type=Path, help="spec folder of the variant's schematic run")
    parser.add_argument("--readme", required=True, type=Path)
    parser.add_argument("--datasheet", required=True, type=Path)
    parser.add_argument("--logic", required=True, type=Path, help="the trim logic's document")
    parser.add_argument("--figures", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        rows = results.read_rows(args.rows)
        run = results.run(args.run)
        readme = results.replace_block(args.readme.read_text(), results.build(rows, results.run(args.schematic), run))
        minus_rows = results.read_rows(args.minus_rows)
        minus_run = results.run(args.minus_run)
        minus_block = results.build(minus_rows, results.run(args.minus_schematic), minus_run)
        readme = results.replace_block(readme, minus_block, results.MINUS_BEGIN, results.MINUS_END)

        datasheet = args.datasheet.read_text()
        parts = {
            "characteristics": characteristics_table(run["values"], args.run, {row["name"]: row for row in rows}),
            "linear range": linear_table(run["values"], args.run),
            "model parameters": model_table(args.run),
        }
        for part, block in parts.items():
            datasheet = replace_part(datasheet, part, args.name, block)
        datasheet = replace_part(datasheet, "echo train", args.echo_name, echo_table(args.echo))
        minus = minus_part(minus_run["values"], args.minus_run, {row["name"]: row for row in minus_rows}, args.minus_name,
                           args.run, args.name)
        datasheet = replace_part(datasheet, "CCII- characteristics", args.minus_name, minus)
        logic = replace_part(args.logic.read_text(), "flow slack", args.name, flow_table(args.flow))

        args.figures.mkdir(parents=True, exist_ok=True)
        plot_response(args.run, args.figures / "response.png")
        plot_step(args.run, args.figures / "step.png")
        plot_noise(args.run, args.figures / "noise.png")
        plot_trim(run["values"], args.figures / "trim.png")
        plot_channels_step(args.run, args.minus_run, args.figures / "step_channels.png")
    except (DatasheetError, results.ResultsError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    args.readme.write_text(readme)
    args.datasheet.write_text(datasheet)
    args.logic.write_text(logic)
    return 0


if __name__ == "__main__":
    sys.exit(main())
