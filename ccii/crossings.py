import argparse
import dataclasses
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ccii.results import signoff_limit

CORNERS = "crossings/corners.toml"
BLOCKS = [
    ("Conveyor core", ["op", "offset", "gain", "rx", "bw", "step", "noise"]),
    ("DAC", ["dac"]),
    ("Comparator", ["comparator"]),
    ("Bias, level shifters and trim logic", ["trim"]),
    ("Whole circuit", ["system"]),
]

# only the shifters, the comparator's decision and the trim logic see VDD18
ACROSS_DOMAINS = ["comparator", "trim", "system"]

CHOSEN = {
    "ss_cold_3v6_1v62": ACROSS_DOMAINS,
    "ff_hot_3v0_1v98": ACROSS_DOMAINS,
}

# the variant's shortest benches, none of which sees VDD18
MINUS_BLOCKS = [BLOCKS[0], ("Start-up", ["startup"])]
MINUS_CHOSEN = {name: [] for name in CHOSEN}

ROW_LINE = re.compile(
    r"row (?P<name>\w+), (?P<verdict>met|missed|measured) on the (?P<netlist>\w+): "
    r"(?P<value>[-+0-9.eE]+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<corner>\S+)(?P<conditions>(?: \S+=\S+)*)$"
)


class CrossingsError(Exception):
    pass


@dataclasses.dataclass
class Channel:
    name: str
    title: str
    config: str
    rows: list
    blocks: list
    chosen: dict
    about: str = ""

    @property
    def every(self):
        return [bench for _, benches in self.blocks for bench in benches]

    def benches_at(self, crossing):
        return self.chosen.get(crossing, self.every)


@dataclasses.dataclass
class Outcome:
    channel: Channel
    rows: dict
    processes: dict
    results: dict
    locked: list = ()


PLUS = Channel("ccii", "CCII+ channel", "crossings/ccii.toml",
               ["signoff/ccii.limits.toml", "signoff/ccii.toml", "crossings/ccii.toml"], BLOCKS, CHOSEN)
MINUS = Channel(
    "ccii_minus", "CCII- variant", "crossings/ccii_minus.toml",
    ["signoff/ccii_minus.limits.toml", "signoff/ccii_minus.toml", "crossings/ccii_minus.toml"], MINUS_BLOCKS,
    MINUS_CHOSEN,
    "The CCII- variant runs its core and start-up benches at the crossings, judged against its own locked limits "
    "and its own rows. Its trim and system benches are left to the locked corners. Its benches run from VDD alone, "
    "so it is not run at the two crossings named for their VDD18. Its configuration ``crossings/ccii_minus.toml`` "
    "includes the variant's sign-off configuration and the same crossings.",
)
CHANNELS = [PLUS, MINUS]


def read_rows(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def read_locked(path):
    return tomllib.loads(Path(path).read_text()).get("corner", [])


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


def check_includes(config, corners=CORNERS):
    """Each channel's crossings come from the one shared list, so the channels can't drift apart."""
    included = tomllib.loads(Path(config).read_text()).get("include", [])
    if corners not in ([included] if isinstance(included, str) else included):
        raise CrossingsError(f"{config} does not include {corners}")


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


def run_bench(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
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


def judge(outcome, corners):
    """The channel's block tables and misses as text, and its misses, failed runs and misses kept by own rows."""
    rows, results = outcome.rows, outcome.results
    names = [corner["name"] for corner in corners]
    misses, failures, kept, short = [], [], [], []
    text = []
    for block, benches in outcome.channel.blocks:
        lines = []
        for bench in benches:
            for row in rows.values():
                if row["figure"].split(".", 1)[0] != bench or not shown(row, rows):
                    continue
                fields = []
                for corner in corners:
                    name = corner["name"]
                    result = results.get((name, bench))
                    binding = binds(row, corner, outcome.processes)
                    fields.append(cell(result, row, binding))
                    verdict = (result or {}).get("verdicts", {}).get(row["name"])
                    if not verdict or verdict["met"] or row.get("stretch") or verdict["aside"]:
                        continue
                    line = f"``{row['name']}`` at {name}: {number(verdict['value'])} {verdict['unit']}".rstrip()
                    judged = own_row(row, corner, rows, outcome.locked) if binding else None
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

    text += ["Misses", "~~~~~~", ""]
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
    return text, misses, failures, kept


def write_table(path, corners, outcomes, command, revision):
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
        f"The tables were made by ``{command}`` on {revision}. Each figure is judged by ``signoff sim`` against "
        "the rows of the channel's locked limits and the project's own rows. The crossings are listed once, in "
        f"``{CORNERS}``, and each channel's crossings configuration includes them with its sign-off "
        "configuration, so that CI, which runs every configuration in ``signoff/``, never runs them.",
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
    ]

    found = {}
    for outcome in outcomes:
        channel = outcome.channel
        text += [channel.title, "-" * len(channel.title), ""]
        if channel.about:
            text += [channel.about, ""]
        ran = [corner for corner in corners if channel.benches_at(corner["name"])]
        part, misses, failures, kept = judge(outcome, ran)
        found[channel.name] = misses, failures, kept
        text += part
    Path(path).write_text("\n".join(text))
    return found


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

    corners = read_corners(CORNERS)
    outcomes = []
    for channel in CHANNELS:
        check_includes(channel.config)
        if unknown := set(channel.chosen) - {corner["name"] for corner in corners}:
            raise CrossingsError(f"benches chosen for crossings that {CORNERS} lacks: {', '.join(sorted(unknown))}")
        locked = read_locked(channel.rows[0])
        processes = {corner["name"]: corner["process"] for corner in locked}
        outcomes.append(Outcome(channel, read_rows(channel.rows), processes, {}, locked))
    circuit = revision()
    out = Path(args.out)

    jobs = [(outcome, corner["name"], bench) for outcome in outcomes for corner in corners
            for bench in outcome.channel.benches_at(corner["name"])]
    for outcome in outcomes:
        (out / outcome.channel.name).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = [(outcome, (name, bench), pool.submit(run_bench, outcome.channel.config, bench, name,
                                                        out / outcome.channel.name))
                   for outcome, name, bench in jobs]
    for outcome, job, future in futures:
        outcome.results[job] = future.result()

    found = write_table(args.table, corners, outcomes, "make crossings", circuit)
    status = 0
    for outcome in outcomes:
        misses, failures, kept = found[outcome.channel.name]
        print(f"{args.table}, {outcome.channel.title}: {len(misses)} missed rows, {len(kept)} judged by own rows, "
              f"{len(failures)} failed runs")
        for line in misses + kept + failures:
            print(line)
        status |= bool(misses or failures)
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
