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


LIGHT_LOAD = [
    ("tt z_capacitance=0.05p sample 1", 0.8, "extracted"),
    ("tt z_capacitance=0.05p sample 2", 2.4, "extracted"),
    ("tt z_capacitance=0.05p sample 3", 0.5, "extracted"),
    ("ss z_capacitance=0.05p sample 1", 1.1, "extracted"),
    ("ff z_capacitance=0.05p sample 1", 0.3, "extracted"),
]


@pytest.mark.parametrize("order", [1, -1])
def test_row_held_only_at_its_conditions_is_shown_at_them(order):
    entries = {"trim_offset_light_load": LIGHT_LOAD[::order]}
    assert datasheet.characteristic("trim_offset_light_load", entries, SPEC, {"max": 3}) == (0.3, 0.8, 2.4)


@pytest.mark.parametrize("order", [1, -1])
def test_conditions_beside_plain_figures_are_left_out(order):
    entries = {"rx": [("tt", 57.8, ""), ("tt temp=85", 90.0, ""), ("ss", 76.2, ""), ("ff temp=0", 40.0, ""), ("ff", 52.1, "")][::order]}
    assert datasheet.characteristic("rx", entries, SPEC, limits("rx")) == (52.1, 57.8, 76.2)


def test_row_at_conditions_with_no_known_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="no value at tt, ss, ff"):
        datasheet.characteristic("trim_offset_light_load", {"trim_offset_light_load": [("sf z_capacitance=0.05p", 1.0, "")]},
                                 SPEC, {})


def test_every_characteristic_names_a_row_or_a_bench():
    signoff = Path(__file__).resolve().parents[1] / "signoff"
    configuration = tomllib.loads((signoff / "ccii.toml").read_text())
    rows = {row["name"] for row in results.read_rows([signoff / "ccii.limits.toml", signoff / "ccii.toml"])}
    benches = {bench["name"] for bench in configuration["bench"]}
    for _, source, _, _ in datasheet.CHARACTERISTICS:
        assert (source.split(".")[0] in benches) if "." in source else (source in rows), source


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
    ("rx_ohm = 57.8\n", "run.log: port_l_uh was not printed"),
    ("port_l_uh = four\n", "run.log: unread value"),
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


def test_flow_table_per_library(tmp_path):
    flows = Path(__file__).resolve().parent / "cases" / "flow"
    for corner, source in [("slow_cold", "sta_slow"), ("slow_hot", "sta_slow"), ("fast_cold", "sta_fast"), ("fast_hot", "sta_fast")]:
        (tmp_path / f"{corner}.log").write_text((flows / f"{source}.log").read_text())
    lines = datasheet.flow_table(tmp_path).splitlines()
    assert "ss, 1.60 V, -40 C" in lines[3] and "3.325" in lines[3] and "0.781" in lines[3]
    assert "ff, 1.95 V, 100 C" in lines[6] and "4.270" in lines[6] and "0.197" in lines[6]


def test_flow_table_missing_library_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_table(tmp_path)


def echo_log(path, skip=None):
    printed = {"largest_echo_ua": 10.38, "smallest_echo_na": 103.8, "noise_rms_na": 26.0, "dynamic_range_db": 52.0,
               "smallest_echo_snr_db": 12.0, "offset_after_ua": -0.354, "transfer_error_db": -18.8,
               "error_rms_na": 372.0, "error_db": -4.0}
    path.write_text("".join(f"{name} = {value}\n" for name, value in printed.items() if name != skip))
    return path


def test_echo_table_known_figures(tmp_path):
    table = datasheet.echo_table(echo_log(tmp_path / "echo.txt"))
    assert "52.0" in table and "-0.354" in table and "103.8" in table


def test_echo_table_missing_figure_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="dynamic_range_db was not printed"):
        datasheet.echo_table(echo_log(tmp_path / "echo.txt", skip="dynamic_range_db"))


def test_model_table_gives_each_corner_its_own_column(tmp_path):
    for offset, corner in zip((0.146, 0.920, -0.353), datasheet.CORNERS):
        (tmp_path / "model" / corner).mkdir(parents=True)
        printed = {name: 1.0 for name, _, _ in datasheet.MODEL_FIGURES} | {"offset_before_ua": offset}
        (tmp_path / "model" / corner / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
    line = next(line for line in datasheet.model_table(tmp_path).splitlines() if line.startswith("I_os before"))
    assert line.split()[-3:] == ["0.146", "0.920", "-0.353"]


def test_missing_run_fails_and_writes_nothing(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\nold\n{results.END}\n")
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("old sheet\n")
    logic = tmp_path / "logic.rst"
    logic.write_text("old logic\n")
    code = datasheet.main(["--rows", str(CASES / "rows.toml"), "--run", str(tmp_path / "none"), "--name", "run",
                           "--schematic", str(SPEC), "--flow", str(tmp_path), "--echo", str(tmp_path / "echo.txt"),
                           "--echo-name", "echo", "--readme", str(readme), "--datasheet", str(sheet),
                           "--logic", str(logic), "--figures", str(tmp_path / "figures")])
    assert code == 1
    assert readme.read_text() == f"{results.BEGIN}\nold\n{results.END}\n"
    assert sheet.read_text() == "old sheet\n" and logic.read_text() == "old logic\n"


def test_figure_of_a_post_command(tmp_path):
    (tmp_path / "run.log").write_text("power_mw = 2.57\n")
    (tmp_path / "post.log").write_text("gain = 1.0116\ngain_real = 0.9693\n")
    assert datasheet.read_bench_figure(tmp_path, "gain_real") == pytest.approx(0.9693)
    assert datasheet.read_bench_figure(tmp_path, "power_mw") == pytest.approx(2.57)


def test_figure_in_neither_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("power_mw = 2.57\n")
    (tmp_path / "post.log").write_text("gain = 1.0116\n")
    with pytest.raises(datasheet.DatasheetError, match="post.log: gain_real was not printed"):
        datasheet.read_bench_figure(tmp_path, "gain_real")


def test_figure_without_a_post_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("power_mw = 2.57\n")
    with pytest.raises(datasheet.DatasheetError, match="run.log: gain_real was not printed"):
        datasheet.read_bench_figure(tmp_path, "gain_real")
