import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ccii.results import signoff_limit

CONFIG = "crossings/ccii.toml"
ROWS = ["signoff/ccii.limits.toml", "signoff/ccii.toml", CONFIG]
BLOCKS = [
    ("Conveyor core", ["op", "offset", "gain", "rx", "bw", "step", "noise"]),
    ("DAC", ["dac"]),
    ("Comparator", ["comparator"]),
    ("Bias, level shifters and trim logic", ["trim"]),
    ("Whole circuit", ["system"]),
]

EVERY = [bench for _, benches in BLOCKS for bench in benches]

# only the shifters, the comparator's decision and the trim logic see VDD18
ACROSS_DOMAINS = ["comparator", "trim", "system"]

CHOSEN = {
    "ss_cold_3v6_1v62": ACROSS_DOMAINS,
    "ff_hot_3v0_1v98": ACROSS_DOMAINS,
}

ROW_LINE = re.compile(
    r"row (?P<name>\w+), (?P<verdict>met|missed|measured) on the (?P<netlist>\w+): "
    r"(?P<value>[-+0-9.eE]+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<corner>\S+)(?P<conditions>(?: \S+=\S+)*)$"
)


class CrossingsError(Exception):
    pass


def read_rows(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def read_locked(path):
    return tomllib.loads(Path(path).read_text()).get("corner", [])


def benches_at(name):
    return CHOSEN.get(name, EVERY)


def own_row(row, corner, rows, locked):
    """The row with conditions of its own that already judges this figure at the crossing's process, supply and temperature."""
    for other in rows.values():
        if other is row or other["figure"] != row["figure"] or "at" not in other:
            continue
        if (other.get("min"), other.get("max")) != (row.get("min"), row.get("max")):
            continue
        for base in locked:
            if "corners" in other and base["name"] not in other["corners"]:
                continue
            temps = other["at"].get("temp", [base["temp"]])
            supplies = other["at"].get("vdd", [base["vdd"]])
            temps = temps if isinstance(temps, list) else [temps]
            supplies = supplies if isinstance(supplies, list) else [supplies]
            if base["process"] == corner["process"] and corner["temp"] in temps and corner["vdd"] in supplies:
                return other["name"]
    return None


def binds(row, corner, processes):
    """A row that names only some locked corners binds at a crossing of the same process."""
    if "corners" not in row or corner["name"] in row["corners"]:
        return True
    return corner["process"] in {processes.get(name) for name in row["corners"]}


def shown(row, rows):
    """A sampled row is left out where a single-run twin judges its figure."""
    if "samples" not in row or "statistic" in row:
        return True
    return not any(other["figure"] == row["figure"] and "samples" not in other for other in rows.values())


def read_corners(path):
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise CrossingsError(f"{path}: no [[corner]] entries")
    return corners


def parse_run(text, bench, corner):
    """Figures and row verdicts from the output of one signoff sim run."""
    figures = {}
    verdicts = {}
    heading = f"{bench} {corner}: "
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(heading):
            for item in line[len(heading):].split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    raise CrossingsError(f"unread figure {item!r} in {line!r}")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise CrossingsError(f"unread figure {item!r} in {line!r}") from None
        elif line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match or match["corner"] != corner:
                raise CrossingsError(f"unread row line {line!r}")
            verdicts[match["name"]] = {
                # a row with conditions of its own (at = ...) runs beside the crossing, not at it
                "aside": bool(match["conditions"]),
                "met": match["verdict"] != "missed",
                "value": float(match["value"]),
                "unit": match["unit"] or "",
                "limit": match["limit"],
            }
    if not figures:
        raise CrossingsError(f"{bench} at {corner} printed no figures")
    return figures, verdicts


def run_bench(bench, corner, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / corner / bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out / f"{corner}.{bench}.log").write_text(text)
    try:
        figures, verdicts = parse_run(text, bench, corner)
    except CrossingsError as error:
        return {"error": f"{error} (exit {result.returncode})"}
    if result.returncode != 0 and all(verdict["met"] for verdict in verdicts.values()):
        return {"error": f"signoff sim exited {result.returncode} with no missed row"}
    return {"figures": figures, "verdicts": verdicts}


def number(value):
    return f"{value:.4g}"


def cell(result, row, binding):
    if result is None:
        return "not run"
    if "error" in result:
        return "run failed"
    verdict = result["verdicts"].get(row["name"])
    if verdict is not None and verdict["aside"]:
        return "own conditions"
    if verdict is None:
        figure = row["figure"].split(".", 1)[1]
        if figure in result["figures"]:
            kind = "systematic" if "statistic" in row else "printed"
            return f"{number(result['figures'][figure])} ({kind})"
        return "not judged"
    text = number(verdict["value"])
    if verdict["limit"] == "no limit":
        return f"{text} (printed)"
    if verdict["met"]:
        return text
    if row.get("stretch"):
        return f"{text} (stretch)"
    if not binding:
        return f"{text} (not binding)"
    return f"**{text} missed**"


def limit_text(row):
    if "min" not in row and "max" not in row:
        return "printed"
    unit = row.get("unit")
    text = signoff_limit(row)
    return f"{text} {unit}" if unit else text


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {field}" for field in line[1:])
    return out + [""]


def describe(corner):
    passives = corner.get("res", "typical")
    return [corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['params']['vdd18']:g}",
            f"{corner['temp']:g}", passives]


def write_table(path, corners, rows, processes, results, command, revision, locked=()):
    names = [corner["name"] for corner in corners]
    misses = []
    kept = []
    short = []
    failures = []

    text = [
        ".. This file is generated by ccii/crossings.py (make crossings). Rerun the target rather than edit it.",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners pair the slow process with the low supply and the cold end, and the fast process "
        "with the high supply and the hot end. The crossings below take the other ends of the specification's "
        "ranges (0 to 85 C, VDD 3.0 to 3.6 V, VDD18 1.62 to 1.98 V) and set the passives against the "
        "transistors. The benches run once at each crossing, without mismatch, with the core from its "
        "capacitance-only extraction and the other blocks on their schematics with estimated wire loads.",
        "",
        f"The table was made by ``{command}`` on {revision}. Each figure is judged by ``signoff sim`` against "
        "the rows of the locked limits and the project's own rows. The configuration "
        "``crossings/ccii.toml`` includes the sign-off configuration and adds the crossings, so that CI, "
        "which runs every configuration in ``signoff/``, never runs it.",
        "",
        "Corners",
        "-------",
        "",
    ]
    text += list_table(["Crossing", "Process", "VDD (V)", "VDD18 (V)", "Temperature (C)", "Res and cap"],
                       [describe(corner) for corner in corners], [24, 10, 10, 10, 14, 12])
    text += [
        "VDD18 follows the end of the VDD range except at the two crossings named for their VDD18. "
        "ss_hot_3v0 is the slow process at 3.0 V once the die is warm. ss_cold_3v6_1v62 pairs the high VDD "
        "with the low VDD18, where the up shifter's pull-down nMOS has only VDD18 on its gate against the "
        "latch's pMOS at the full VDD. The slow process at 0 C leaves that nMOS its least overdrive and makes "
        "the down shifter's thick-oxide inverter on VDD18 slowest. ff_hot_3v0_1v98 is ff_hot_3v0 with VDD18 at "
        "the high end, so the pair shows what VDD18 alone moves. The trim logic runs from its RTL, so VDD18 acts "
        "in these benches through the level shifters and the logic's output levels only.",
        "",
        "The core, the bias and the DAC run from VDD alone, so the two crossings named for their VDD18 run the comparator, trim and system "
        "benches, and their other figures are those of ss_cold_3v6 and ff_hot_3v0. A bench that does not run "
        "at a crossing is marked not run.",
        "",
        "A figure in bold misses its row. ``signoff sim`` judges every "
        "row at the corner that it is given, so a row that the limits hold at some corners only is taken as "
        "binding at the crossings of the same process and marked not binding elsewhere. The power and "
        "function_typical rows are therefore not binding at any crossing, and the saturation row binds at the "
        "slow crossings only. ``signoff sim`` judges a sampled row only over its seeds, so the crossings "
        "configuration repeats trim_offset, trim_time and the DAC rows with their limits for one run "
        "(the rows ending in _single). A stretch row gates nothing. A sigma row needs seeds, so its figure "
        "here is the systematic value. A row with conditions of its own runs beside each crossing at those "
        "conditions and is marked own conditions.",
        "",
        "Results",
        "-------",
        "",
    ]

    for block, benches in BLOCKS:
        lines = []
        for bench in benches:
            for row in rows.values():
                if row["figure"].split(".", 1)[0] != bench or not shown(row, rows):
                    continue
                fields = []
                for corner in corners:
                    name = corner["name"]
                    result = results.get((name, bench))
                    binding = binds(row, corner, processes)
                    fields.append(cell(result, row, binding))
                    verdict = (result or {}).get("verdicts", {}).get(row["name"])
                    if not verdict or verdict["met"] or row.get("stretch") or verdict["aside"]:
                        continue
                    line = f"``{row['name']}`` at {name}: {number(verdict['value'])} {verdict['unit']}".rstrip()
                    judged = own_row(row, corner, rows, locked) if binding else None
                    if judged:
                        kept.append(f"{line} (own row {judged})")
                    else:
                        (misses if binding else short).append(line)
                lines.append([bench, row["name"], limit_text(row)] + fields)
            for name in names:
                result = results.get((name, bench), {})
                if "error" in result:
                    failures.append(f"``{bench}`` at {name}: {result['error']}")
        text += [block, "~" * len(block), ""]
        text += list_table(["Bench", "Row", "Limit"] + names, lines, [8, 16, 12] + [10] * len(names))

    text += ["Misses", "------", ""]
    if not misses and not failures:
        text += ["Every binding row is met at every crossing.", ""]
    text += [f"- {miss}" for miss in misses]
    text += [f"- run failed: {failure}" for failure in failures]
    text += [""]
    if kept:
        text += ["These misses are judged in the sign-off run by an own row at the same process, supply and "
                 "temperature:", ""]
        text += [f"- {line}" for line in kept]
        text += [""]
    if short:
        text += ["These figures fall short of a row that does not bind at their crossing:", ""]
        text += [f"- {line}" for line in short]
        text += [""]
    Path(path).write_text("\n".join(text))
    return misses, failures, kept


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "analog", "benches", "signoff", "crossings"],
                           capture_output=True, text=True).stdout.strip()
    if not commit:
        raise CrossingsError("not in a git checkout")
    return f"the circuit of commit {commit}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ccii.crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    corners = read_corners(CONFIG)
    rows = read_rows(ROWS)
    locked = read_locked(ROWS[0])
    processes = {corner["name"]: corner["process"] for corner in locked}
    if unknown := set(CHOSEN) - {corner["name"] for corner in corners}:
        raise CrossingsError(f"benches chosen for crossings that {CONFIG} lacks: {', '.join(sorted(unknown))}")
    circuit = revision()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(corner["name"], bench) for corner in corners for bench in benches_at(corner["name"])]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {job: pool.submit(run_bench, job[1], job[0], out) for job in jobs}
    results = {job: future.result() for job, future in futures.items()}

    misses, failures, kept = write_table(args.table, corners, rows, processes, results, "make crossings", circuit,
                                         locked)
    print(f"{args.table}: {len(misses)} missed rows, {len(kept)} judged by own rows, {len(failures)} failed runs")
    for line in misses + kept + failures:
        print(line)
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
