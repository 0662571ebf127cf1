import tomllib
from pathlib import Path

import numpy as np
import pytest

from ccii import datasheet, results

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SPEC = CASES / "spec"


def values():
    return results.read_values(SPEC / "values.csv")


def limits(name):
    rows = tomllib.loads((CASES / "rows.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def test_row_over_corners():
    assert datasheet.characteristic("rx", values(), SPEC, limits("rx")) == (52.1, 57.8, 76.2)


def test_seeds_give_median_and_extremes_whatever_the_order():
    entries = values()
    forward = datasheet.characteristic("trim_code", entries, SPEC, {})
    entries["trim_code"].reverse()
    assert datasheet.characteristic("trim_code", entries, SPEC, {}) == forward == (29, 34, 41)


def test_sigma_row_is_taken_as_printed():
    assert datasheet.characteristic("offset_sigma", values(), SPEC, {}) == (None, 3.0002, None)


def test_extra_temperature_is_left_out():
    assert datasheet.characteristic("offset", values(), SPEC, {"max": 3}) == (None, None, 2.9)


def test_row_at_one_corner_shows_on_its_limit_side():
    assert datasheet.characteristic("saturation", values(), SPEC, limits("saturation")) == (162.3, None, None)
    assert datasheet.characteristic("power", values(), SPEC, limits("power")) == (None, 2.565, None)


def test_printed_figure_from_each_corner():
    assert datasheet.characteristic("rx.port_l_uh", values(), SPEC, {}) == (3.9, 4.7985, 6.2)


def test_seeded_values_by_corner_and_seed():
    found = datasheet.seeds(values(), "trim_code")
    assert found["tt"] == {1: 34.0, 2: 29.0, 3: 41.0}
    assert found["ss"] == {1: 30.0} and found["ff"] == {1: 36.0}


def test_linear_range_needs_every_corner():
    with pytest.raises(datasheet.DatasheetError, match="no value at ss"):
        datasheet.linear_table({"linear_low": [("tt", -91.3, "")], "linear_high": [("tt", 51.7, "")]}, SPEC)


@pytest.mark.parametrize("text, message", [
    ("rx_ohm = 57.8\n", "was not printed"),
    ("port_l_uh = 4.8\nport_l_uh = 5.1\n", "2 values"),
    ("port_l_uh = four\n", "unread value"),
    ("port_l_uh = nan\n", "is nan"),
])
def test_printed_figure_that_cannot_be_read_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_printed(log, "port_l_uh")


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_printed(tmp_path / "run.log", "port_l_uh")


def test_missing_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="not in the run"):
        datasheet.characteristic("noise", values(), SPEC, {})


def test_missing_curve_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.plot_step(tmp_path, tmp_path / "step.png")


def test_step_curve_is_drawn(tmp_path):
    time = np.linspace(0, 600e-9, 200)
    for corner in datasheet.CORNERS:
        (tmp_path / "step" / corner).mkdir(parents=True)
        np.savetxt(tmp_path / "step" / corner / "step.txt", np.column_stack([time, 1e-6 * (time > 200e-9)]))
    datasheet.plot_step(tmp_path, tmp_path / "step.png")
    assert (tmp_path / "step.png").read_bytes()[:4] == b"\x89PNG"


def test_generated_part_is_replaced_once():
    text = "intro\n" + datasheet.MARK.format(run="old run", part="characteristics") + "\n\nold\n\n" \
        + datasheet.END.format(part="characteristics") + "\nafter\n"
    new = datasheet.replace_part(text, "characteristics", "new run", "table")
    assert "old" not in new
    assert "from new run: characteristics" in new and "\n\ntable\n\n" in new
    assert new.startswith("intro\n") and new.endswith("after\n")


def test_datasheet_without_marks_fails():
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_part("no marks\n", "characteristics", "run", "table")
