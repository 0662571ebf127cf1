import shutil
from pathlib import Path

import pytest

from ccii import results

CASES = Path(__file__).resolve().parent / "cases" / "results"


def table(schematic=CASES / "schematic", extracted=CASES / "extracted"):
    return results.build(results.read_rows([CASES / "rows.toml"]), results.run(schematic), results.run(extracted))


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_known_table():
    text = table()
    assert text.splitlines()[0].startswith("| Row | Bench | Limit |")
    assert line_of(text, "rx") == "| rx | rx | at most 100 ohm | 54.86 | 73.8 (ss) | 61.2 | 80.1 (ss) | met |"
    assert line_of(text, "function") == "| function | system | 0.95 to 1.05 | 1.011 | 1.0391 (ff) | 1.015 | 1.044 (ff) | met |"


def test_bench_comes_from_the_figure():
    assert results.bench_of({"name": "trim_code", "figure": "trim.code"}) == "trim"
    assert results.bench_of({"name": "rx_real", "figure": "rx.rx_real_ohm"}) == "rx"


def test_seeds_at_tt_give_a_range():
    assert line_of(table(), "trim_code") == "| trim_code | trim | printed |  |  | 31 to 36 | 36 (tt, seed 2) | measured (stretch) |"


def test_range_is_ordered_whatever_the_file_order():
    values = results.read_values(CASES / "extracted" / "values.csv")
    reversed_entries = list(reversed(values["trim_code"]))
    assert results.typical(values["trim_code"]) == results.typical(reversed_entries) == "31 to 36"


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no such file"):
        results.run(tmp_path / "nothing")


@pytest.mark.parametrize("name, text", [
    ("values.csv", "row,where,value,unit,netlist\nrx,tt,sixty,ohm,extracted\n"),
    ("table.md", "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| only | three | cells |\n"),
])
def test_garbled_run_fails(tmp_path, name, text):
    broken = tmp_path / "broken"
    shutil.copytree(CASES / "extracted", broken)
    (broken / name).write_text(text)
    with pytest.raises(results.ResultsError):
        results.run(broken)


def test_block_replaces_only_the_marked_part():
    text = results.replace_block(f"intro\n{results.BEGIN}\nold\n{results.END}\nafter\n", "new")
    assert text == f"intro\n{results.BEGIN}\nnew\n{results.END}\nafter\n"


def test_readme_without_markers_fails():
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_block("no markers\n", "new")


def test_row_at_named_corners_shows_those_corners():
    assert line_of(table(), "function_typical") == \
        "| function_typical | system | 0.98 to 1.02 | 1.011 | 1.011 (tt) | 1.015 | 1.015 (tt) | missed |"


def test_each_channel_has_its_own_markers():
    text = f"{results.BEGIN}\nplus\n{results.END}\n{results.MINUS_BEGIN}\nold\n{results.MINUS_END}\n"
    minus = results.replace_block(text, "minus", results.MINUS_BEGIN, results.MINUS_END)
    assert minus == f"{results.BEGIN}\nplus\n{results.END}\n{results.MINUS_BEGIN}\nminus\n{results.MINUS_END}\n"
    assert results.replace_block(minus, "new") == minus.replace("\nplus\n", "\nnew\n")


def test_markers_out_of_order_fail():
    with pytest.raises(results.ResultsError, match="in that order"):
        results.replace_block(f"{results.MINUS_END}\nold\n{results.MINUS_BEGIN}\n", "new", results.MINUS_BEGIN,
                              results.MINUS_END)
