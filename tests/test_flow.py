import subprocess
import sys
from pathlib import Path

import pytest

from ccii import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def sta_log(path, setup, hold):
    text = (CASES / "sta_slow.log").read_text()
    text = text.replace("worst slack max 3.3255", f"worst slack max {setup}")
    text = text.replace("worst slack min 0.7808", f"worst slack min {hold}")
    path.write_text(text)
    return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "ccii.flow", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name] = float(value)
    return found


def test_known_answer():
    violations, setup, hold = flow.summary(
        CASES / "route_drc.rpt", CASES / "antenna_clean.log", CASES / "route_metrics.json",
        {"slow": CASES / "sta_slow.log", "fast": CASES / "sta_fast.log"})
    assert violations == 7
    assert setup == {"slow": 3.3255, "fast": 4.2704}
    assert hold == {"slow": 0.7808, "fast": 0.1974}
    assert flow.worst(setup) == (3.3255, "slow")
    assert flow.worst(hold) == (0.1974, "fast")


def test_clean_route():
    assert flow.routing_violations(CASES / "route_drc_clean.rpt", CASES / "route_metrics_clean.json") == 0
    assert flow.antenna_violations(CASES / "antenna_clean.log", CASES / "route_metrics_clean.json") == 0


def test_command_prints_figures():
    result = run("--drc", CASES / "route_drc.rpt", "--antenna", CASES / "antenna_clean.log",
                 "--metrics", CASES / "route_metrics.json",
                 "--sta", f"slow={CASES / 'sta_slow.log'}", f"fast={CASES / 'sta_fast.log'}")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"violations": 7, "setup_slack_ns": 3.3255, "hold_slack_ns": 0.1974}


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
@pytest.mark.parametrize("slow_is_worse", [True, False])
def test_worst_in_both_orders(tmp_path, order, slow_is_worse):
    worse = sta_log(tmp_path / "worse.log", -0.25, 0.05)
    better = sta_log(tmp_path / "better.log", 2.5, 0.5)
    logs = {"first": worse, "second": better} if slow_is_worse else {"first": better, "second": worse}
    result = run("--drc", CASES / "route_drc_clean.rpt", "--antenna", CASES / "antenna_clean.log",
                 "--metrics", CASES / "route_metrics_clean.json",
                 "--sta", *(f"{name}={logs[name]}" for name in order))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"violations": 0, "setup_slack_ns": -0.25, "hold_slack_ns": 0.05}


def test_setup_and_hold_from_different_corners(tmp_path):
    slow = sta_log(tmp_path / "slow.log", 1.5, 0.9)
    fast = sta_log(tmp_path / "fast.log", 4.0, -0.1)
    _, setup, hold = flow.summary(CASES / "route_drc_clean.rpt", CASES / "antenna_clean.log",
                                  CASES / "route_metrics_clean.json", {"fast": fast, "slow": slow})
    assert flow.worst(setup) == (1.5, "slow")
    assert flow.worst(hold) == (-0.1, "fast")


@pytest.mark.parametrize("missing", ["drc", "antenna", "metrics", "sta"])
def test_missing_report_fails(tmp_path, missing):
    paths = {
        "drc": CASES / "route_drc_clean.rpt",
        "antenna": CASES / "antenna_clean.log",
        "metrics": CASES / "route_metrics_clean.json",
        "sta": CASES / "sta_slow.log",
    }
    paths[missing] = tmp_path / "absent"
    result = run("--drc", paths["drc"], "--antenna", paths["antenna"], "--metrics", paths["metrics"],
                 "--sta", f"slow={paths['sta']}")
    assert result.returncode != 0
    assert "violations =" not in result.stdout
    assert "no such report" in result.stderr


def garble(source, target, old, new):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    return target


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.7808", ""),
    ("worst slack max 3.3255", "worst slack max INF"),
    ("worst slack max 3.3255", "worst slack max 3.32.55"),
    ("worst slack min 0.7808", "worst slack min 0.7808\nworst slack min 0.9"),
    ("Found 0 partially", "Warning: There is 1 output port missing set_output_delay.\nFound 0 partially"),
    ("[INFO ORD-0030]", "[ERROR STA-0000]"),
])
def test_garbled_timing_fails(tmp_path, old, new):
    log = garble(CASES / "sta_slow.log", tmp_path / "sta.log", old, new)
    with pytest.raises(flow.FlowError):
        flow.corner_slack(log)


@pytest.mark.parametrize("old, new", [
    ("violation type: Short", "violation Short"),
    ("\tsrcs: net:_22_ net:VSS", "srcs: net:_22_ net:VSS"),
    ("violation type: Metal Spacing\n\tsrcs: net:net1\n\tbbox = (30.8900, 33.9450)", "\tbbox = (30.8900, 33.9450)"),
])
def test_garbled_route_report_fails(tmp_path, old, new):
    report = garble(CASES / "route_drc.rpt", tmp_path / "route_drc.rpt", old, new)
    with pytest.raises(flow.FlowError):
        flow.routing_violations(report, CASES / "route_metrics.json")


def test_route_count_must_agree(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.routing_violations(CASES / "route_drc.rpt", CASES / "route_metrics_clean.json")
    with pytest.raises(flow.FlowError):
        flow.routing_violations(CASES / "route_drc_clean.rpt", CASES / "route_metrics.json")


@pytest.mark.parametrize("old, new, check", [
    ('"detailedroute__route__drc_errors": 7', '"detailedroute__route__drc_errors": "7"', "route"),
    ('"detailedroute__route__drc_errors": 7,', '', "route"),
    ('"detailedroute__antenna__violating__nets": 0', '"detailedroute__antenna__violating__nets": null', "antenna"),
    ('"detailedroute__antenna__violating__nets": 0,', '', "antenna"),
    ("{", "", "route"),
    ("{", "", "antenna"),
])
def test_garbled_metrics_fail(tmp_path, old, new, check):
    metrics = garble(CASES / "route_metrics.json", tmp_path / "metrics.json", old, new)
    with pytest.raises(flow.FlowError):
        if check == "route":
            flow.routing_violations(CASES / "route_drc.rpt", metrics)
        else:
            flow.antenna_violations(CASES / "antenna_clean.log", metrics)


def test_antenna_count_adds(tmp_path):
    metrics = garble(CASES / "route_metrics.json", tmp_path / "metrics.json",
                     '"detailedroute__antenna__violating__nets": 0', '"detailedroute__antenna__violating__nets": 2')
    report = tmp_path / "antenna.log"
    report.write_text("Net: net1\n")
    violations, _, _ = flow.summary(CASES / "route_drc.rpt", report, metrics, {"slow": CASES / "sta_slow.log"})
    assert violations == 9


def test_antenna_report_without_count_fails(tmp_path):
    report = tmp_path / "antenna.log"
    report.write_text("Net: net1\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(report, CASES / "route_metrics.json")
