import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/ccii_trim.sv"]
MODEL = ["benches/logic/ccii_channel_model.sv"]

# each bench prints a count of what it looked at, which must be non-zero, and its figure
BENCHES = {
    "bench": {
        "top": "ccii_trim_tb",
        "sources": MODEL + ["benches/logic/ccii_trim_tb.sv"] + RTL,
        "count": "checks",
        "figure": "failures",
    },
    "reset": {
        "top": "ccii_trim_reset_tb",
        "sources": MODEL + ["benches/logic/ccii_trim_reset_tb.sv"] + RTL,
        "count": "samples",
        "figure": "unknowns",
    },
}


class LogicError(Exception):
    pass


def read_summary(text, names):
    values = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"\s*{name}\b", line):
                continue
            found = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not found:
                raise LogicError(f"garbled summary line: {line.strip()!r}")
            if name in values:
                raise LogicError(f"{name} printed twice")
            values[name] = int(found.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    return values


def run_tool(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def run_bench(name, out):
    bench = BENCHES[name]
    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-s", bench["top"], "-o", str(image)] + bench["sources"],
             out / f"{name}_compile.log")
    return figures(name, run_tool(["vvp", "-n", str(image)], out / f"{name}.log"))


def figures(name, text):
    bench = BENCHES[name]
    values = read_summary(text, [bench["count"], bench["figure"]])
    if values[bench["count"]] == 0:
        raise LogicError(f"{bench['count']} = 0, nothing was checked")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ccii.logic")
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    status = 0
    for name in BENCHES:
        try:
            values = run_bench(name, out)
        except LogicError as error:
            print(f"ccii.logic: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        for figure, value in values.items():
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
