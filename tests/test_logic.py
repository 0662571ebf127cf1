from pathlib import Path

import pytest

from ccii import logic

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, expected", [
    ("bench_pass.log", {"checks": 14297, "failures": 0}),
    ("bench_failures.log", {"checks": 14297, "failures": 2471}),
])
def test_bench_known_answer(name, expected):
    assert logic.figures("bench", case(name)) == expected


@pytest.mark.parametrize("name, expected", [
    ("reset_pass.log", {"samples": 153, "unknowns": 0}),
    ("reset_unknowns.log", {"samples": 118, "unknowns": 118}),
])
def test_reset_known_answer(name, expected):
    assert logic.figures("reset", case(name)) == expected


@pytest.mark.parametrize("bench, name, message", [
    ("bench", "bench_missing.log", "no summary line for failures"),
    ("bench", "bench_garbled.log", "garbled"),
    ("bench", "bench_twice.log", "printed twice"),
    ("reset", "bench_pass.log", "no summary line for samples, unknowns"),
    ("reset", "reset_empty.log", "nothing was checked"),
])
def test_bad_summary_fails(bench, name, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.figures(bench, case(name))


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures =", "failures: 0", "failures = 3 of 9"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_summary(f"checks = 10\n{line}\n", ["checks", "failures"])


@pytest.mark.parametrize("sources, message", [
    (["tests/cases/logic/no_such_tb.sv"], "iverilog exited"),
    (["tests/cases/logic/fatal_tb.sv"], "vvp exited"),
    (["tests/cases/logic/quiet_tb.sv"], "no summary line"),
])
def test_broken_run_fails(tmp_path, monkeypatch, capsys, sources, message):
    top = Path(sources[0]).stem
    monkeypatch.setattr(logic, "BENCHES", {
        "bench": {"top": top, "sources": sources, "count": "checks", "figure": "failures"},
    })
    assert logic.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "failures =" not in output.out
