import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ccii import datasheet, results

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SPEC = CASES / "spec"
MINUS = CASES / "minus"
MINUS_SMALL = CASES / "minus_small"
SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"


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
                           "--echo-name", "echo", "--minus-rows", str(CASES / "rows.toml"), "--minus-run", str(MINUS),
                           "--minus-name", "run", "--minus-schematic", str(MINUS_SMALL),
                           "--readme", str(readme), "--datasheet", str(sheet),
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


def minus_rows():
    return results.read_rows([SIGNOFF / "ccii_minus.limits.toml", SIGNOFF / "ccii_minus.toml"])


def minus_limits():
    return {row["name"]: row for row in minus_rows()}


def cells_of(table, parameter):
    line = next(line for line in table.splitlines() if line.startswith(parameter + "  "))
    return re.split(r"\s{2,}", line)[1:]


def test_every_variant_characteristic_names_a_row_or_a_bench():
    configuration = tomllib.loads((SIGNOFF / "ccii_minus.toml").read_text())
    benches = {bench["name"] for bench in configuration["bench"]}
    chosen = datasheet.minus_characteristics(minus_limits())
    for _, source, _ in chosen:
        assert (source.split(".")[0] in benches) if "." in source else (source in minus_limits()), source
    sources = [source for _, source, _ in chosen]
    assert "rx.zx_5mhz_ohm" in sources and "startup_current" in sources
    assert "trim_offset_light_load" not in sources and "model_agreement" not in sources


def test_variant_table_known_figures():
    table = datasheet.minus_table(results.read_values(MINUS / "values.csv"), MINUS, minus_limits())
    assert cells_of(table, "5 MHz gain after trim, signed") == ["-1.004", "-1.004", "-0.9772", "-", "schematic"]
    assert cells_of(table, "5 MHz gain after trim, phase") == ["160", "163.2", "163.2", "deg", "schematic"]
    assert cells_of(table, "Magnitude of Z_X at 5 MHz") == ["101.8", "101.8", "140.1", "ohm", "schematic"]
    assert cells_of(table, "Core supply current after a 1 ms ramp") == ["647.2", "651", "655.3", "uA", "schematic"]


@pytest.mark.parametrize("order", [1, -1])
def test_signed_gain_extremes_whatever_the_order(order):
    entries = {"function": [("tt", -1.0085, ""), ("ss", -0.9712, ""), ("ff", -0.9894, "")][::order]}
    assert datasheet.characteristic("function", entries, MINUS, minus_limits()["function"]) == (-1.0085, -1.0085, -0.9712)


def test_variant_readme_table_known_cells():
    text = results.build(minus_rows(), results.run(MINUS_SMALL), results.run(MINUS))
    lines = {line.split(" | ")[0][2:]: line for line in text.splitlines()[2:]}
    assert lines["function"] == "| function | system | -1.05 to -0.95 | -1.008 | -0.9712 (ss) | -1.004 | -0.97725 (ss) | met |"
    assert lines["function_typical"] == \
        "| function_typical | system | -1.02 to -0.98 | -1.008 | -1.0085 (tt) | -1.004 | -1.0039 (tt) | met |"
    assert lines["rx_real"] == "| rx_real | rx | at least 0 ohm | 41.3 | 41.3 (tt) | 37.88 | 37.883 (tt) | met |"
    assert lines["startup_current"] == \
        "| startup_current | startup | at least 400 uA | 648.1 | 644.7 (ss) | 651 | 647.25 (ss) | met |"


def cells_file(folder, text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_netlist_is_read_from_the_cells(tmp_path):
    assert datasheet.netlist_of(MINUS, "step") == "schematic"
    assert datasheet.netlist_of(MINUS, "trim") == "schematic"
    cells_file(tmp_path / "step" / "tt", "* The cells of bench step\n* ccii_core_minus, extracted by Magic\n* ccii_bias\n")
    assert datasheet.netlist_of(tmp_path, "step") == "extracted core"


def test_netlist_of_mixed_runs_fails(tmp_path):
    cells_file(tmp_path / "step" / "tt", "* ccii_core_minus, extracted by Magic\n")
    cells_file(tmp_path / "step" / "ss", "* ccii_core_minus\n")
    with pytest.raises(datasheet.DatasheetError, match="some runs on the extracted core"):
        datasheet.netlist_of(tmp_path, "step")


def test_netlist_without_cells_fails(tmp_path):
    (tmp_path / "step" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="no cells.spice"):
        datasheet.netlist_of(tmp_path, "step")


def test_variant_figure_missing_from_a_corner_fails(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(MINUS, spec)
    (spec / "system" / "ss" / "post.log").write_text("gain = -0.977248\n")
    with pytest.raises(datasheet.DatasheetError, match="gain_real was not printed"):
        datasheet.minus_table(results.read_values(spec / "values.csv"), spec, minus_limits())


def test_variant_row_missing_from_the_run_fails():
    entries = results.read_values(MINUS / "values.csv")
    del entries["startup_current"]
    with pytest.raises(datasheet.DatasheetError, match="row startup_current is not in the run"):
        datasheet.minus_table(entries, MINUS, minus_limits())


def test_runs_are_named_with_their_netlist(tmp_path):
    cells_file(tmp_path / "step" / "tt", "* ccii_core, extracted by Magic\n")
    assert datasheet.runs_text(MINUS, "make schematic", MINUS, "make schematic") == "make schematic, both on the schematic"
    assert datasheet.runs_text(tmp_path, "make signoff on commit abc", MINUS, "make schematic") == \
        "CCII+ from make signoff on commit abc on the extracted core, CCII- from make schematic on the schematic"


def step_run(folder, size):
    time = np.linspace(0, 600e-9, 200)
    for corner in datasheet.CORNERS:
        (folder / "step" / corner).mkdir(parents=True)
        np.savetxt(folder / "step" / corner / "step.txt", np.column_stack([time, 5e-6 + size * (time > 200e-9)]))
    return folder


def test_both_channels_step_is_drawn(tmp_path):
    change = datasheet.step_change(step_run(tmp_path / "minus", -1e-6), "ss")[1]
    assert change[0] == pytest.approx(0, abs=1e-15) and change[-1] == pytest.approx(-1e-6)
    datasheet.plot_channels_step(step_run(tmp_path / "plus", 1e-6), tmp_path / "minus", tmp_path / "step_channels.png")
    assert (tmp_path / "step_channels.png").read_bytes()[:4] == b"\x89PNG"


def test_both_channels_step_without_the_variant_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.plot_channels_step(step_run(tmp_path / "plus", 1e-6), tmp_path / "minus", tmp_path / "step_channels.png")


def documents(folder):
    readme = folder / "README.md"
    readme.write_text(f"{results.BEGIN}\nold\n{results.END}\n\n{results.MINUS_BEGIN}\nold\n{results.MINUS_END}\n")
    sheet = folder / "datasheet.rst"
    parts = ["characteristics", "linear range", "model parameters", "echo train", "CCII- characteristics"]
    sheet.write_text("".join(f"{datasheet.MARK.format(run='old', part=part)}\n\nold\n\n{datasheet.END.format(part=part)}\n"
                             for part in parts))
    logic = folder / "logic.rst"
    logic.write_text(f"{datasheet.MARK.format(run='old', part='flow slack')}\n\nold\n\n{datasheet.END.format(part='flow slack')}\n")
    return readme, sheet, logic


def variant_main(folder, monkeypatch, schematic=MINUS_SMALL):
    """main with the CCII+ parts stubbed, so the variant's parts are written from the fixtures alone."""
    for name in ("characteristics_table", "linear_table", "model_table", "echo_table", "flow_table"):
        monkeypatch.setattr(datasheet, name, lambda *args: "plus part")
    for name in ("plot_response", "plot_step", "plot_noise", "plot_trim", "plot_channels_step"):
        monkeypatch.setattr(datasheet, name, lambda *args: None)
    readme, sheet, logic = documents(folder)
    rows = [str(SIGNOFF / "ccii_minus.limits.toml"), str(SIGNOFF / "ccii_minus.toml")]
    code = datasheet.main(["--rows", *rows, "--run", str(MINUS), "--name", "make signoff on commit abc",
                           "--schematic", str(MINUS_SMALL), "--flow", str(folder), "--echo", str(folder / "echo.txt"),
                           "--echo-name", "echo", "--minus-rows", *rows, "--minus-run", str(MINUS),
                           "--minus-name", "make signoff on commit abc", "--minus-schematic", str(schematic),
                           "--readme", str(readme), "--datasheet", str(sheet), "--logic", str(logic),
                           "--figures", str(folder / "figures")])
    return code, readme.read_text(), sheet.read_text()


def test_variant_parts_written_by_main(tmp_path, monkeypatch):
    code, readme, sheet = variant_main(tmp_path, monkeypatch)
    assert code == 0
    block = readme.split(results.MINUS_BEGIN)[1].split(results.MINUS_END)[0]
    assert "| function | system | -1.05 to -0.95 | -1.008 | -0.9712 (ss) | -1.004 | -0.97725 (ss) | met |" in block
    assert "| startup_current | startup |" in block and "| rx_real | rx |" in block
    part = sheet.split("from make signoff on commit abc: CCII- characteristics, do not edit by hand")[1]
    assert cells_of(part, "5 MHz gain after trim, signed") == ["-1.004", "-1.004", "-0.9772", "-", "schematic"]
    assert ".. figure:: figures/step_channels.png" in part
    assert "(make signoff on commit abc, both on the schematic)" in part


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_variant_input_that_cannot_be_read_fails_and_writes_nothing(tmp_path, monkeypatch, broken):
    schematic = tmp_path / "schematic"
    if broken == "garbled":
        shutil.copytree(MINUS_SMALL, schematic)
        (schematic / "values.csv").write_text("row,where,value,unit,netlist\nfunction,tt,minus one,,schematic\n")
    before = tmp_path / "before"
    before.mkdir()
    readme_before, sheet_before, _ = (path.read_text() for path in documents(before))
    code, readme, sheet = variant_main(tmp_path, monkeypatch, schematic)
    assert code == 1
    assert readme == readme_before and sheet == sheet_before
