import shutil
from pathlib import Path

import pytest

from ccii import results

CASES = Path(__file__).resolve().parent / "cases" / "results"


def readme(tmp_path, body="intro\n"):
    path = tmp_path / "README.md"
    path.write_text(f"{body}{results.BEGIN}\nold\n{results.END}\nafter\n")
    return path


def run_main(tmp_path, schematic=CASES / "schematic", extracted=CASES / "extracted"):
    path = readme(tmp_path)
    code = results.main(["--rows", str(CASES / "rows.toml"), "--schematic", str(schematic),
                         "--extracted", str(extracted), "--readme", str(path)])
    return code, path.read_text()


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_known_table(tmp_path):
    code, text = run_main(tmp_path)
    assert code == 0
    assert line_of(text, "rx") == "| rx | at most 100 ohm | 54.86 | 73.8 (ss) | 61.2 | 80.1 (ss) | met |"
    assert line_of(text, "function") == "| function | 0.95 to 1.05 | 1.011 | 1.0391 (ff) | 1.015 | 1.044 (ff) | met |"
    assert text.startswith("intro\n") and text.endswith(f"{results.END}\nafter\n")
    assert "old" not in text


def test_seeds_at_tt_give_a_range(tmp_path):
    _, text = run_main(tmp_path)
    assert line_of(text, "trim_code") == "| trim_code | printed |  |  | 31 to 36 | 36 (tt, seed 2) | measured (stretch) |"


def test_range_is_ordered_whatever_the_file_order(tmp_path):
    values = results.read_values(CASES / "extracted" / "values.csv")
    reversed_entries = list(reversed(values["trim_code"]))
    assert results.typical(values["trim_code"]) == results.typical(reversed_entries) == "31 to 36"


def test_missing_run_fails(tmp_path):
    code, text = run_main(tmp_path, extracted=tmp_path / "nothing")
    assert code == 1
    assert "old" in text


@pytest.mark.parametrize("name, text", [
    ("values.csv", "row,where,value,unit,netlist\nrx,tt,sixty,ohm,extracted\n"),
    ("table.md", "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| only | three | cells |\n"),
])
def test_garbled_run_fails(tmp_path, name, text):
    broken = tmp_path / "broken"
    shutil.copytree(CASES / "extracted", broken)
    (broken / name).write_text(text)
    code, _ = run_main(tmp_path, extracted=broken)
    assert code == 1


def test_readme_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("no markers\n")
    code = results.main(["--rows", str(CASES / "rows.toml"), "--schematic", str(CASES / "schematic"),
                         "--extracted", str(CASES / "extracted"), "--readme", str(path)])
    assert code == 1


def test_row_at_named_corners_shows_those_corners(tmp_path):
    _, text = run_main(tmp_path)
    assert line_of(text, "function_typical") == "| function_typical | 0.98 to 1.02 | 1.011 | 1.011 (tt) | 1.015 | 1.015 (tt) | missed |"
