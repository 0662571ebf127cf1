from pathlib import Path

import pytest

from ccii import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "crossings"

RUN = """\
rx ss_cold_3v6: rx_ohm=38.702, rx_real_ohm=32.827, rx_imag_ohm=20.5
row rx, met on the schematic: 38.70191 ohm (at most 100) at ss_cold_3v6
row rx_stretch, missed on the schematic: 38.70191 ohm (at most 30) at ss_cold_3v6
row rx_real, missed on the schematic: -3.5 ohm (at least 0) at ss_cold_3v6
Not a sign-off. Schematic of ccii_bias, ccii_core; runs in build/crossings/ss_cold_3v6/rx/spec
"""


def test_figures_and_verdicts():
    figures, verdicts = crossings.parse_run(RUN, "rx", "ss_cold_3v6")
    assert figures == {"rx_ohm": 38.702, "rx_real_ohm": 32.827, "rx_imag_ohm": 20.5}
    assert verdicts["rx"] == {"aside": False, "met": True, "value": 38.70191, "unit": "ohm", "limit": "at most 100"}
    assert verdicts["rx_stretch"]["met"] is False
    assert verdicts["rx_real"]["value"] == -3.5


def test_row_without_unit():
    text = "system ff_hot_3v0: gain=1.0101\nrow function, missed on the schematic: 1.0601 (at least 0.95, at most 1.05) at ff_hot_3v0\n"
    _, verdicts = crossings.parse_run(text, "system", "ff_hot_3v0")
    assert verdicts["function"] == {"aside": False, "met": False, "value": 1.0601, "unit": "", "limit": "at least 0.95, at most 1.05"}


def test_row_without_limit_is_printed():
    text = RUN + "row zx_5mhz, measured on the schematic: 130.3544 ohm (no limit) at ss_cold_3v6\n"
    figures, verdicts = crossings.parse_run(text, "rx", "ss_cold_3v6")
    assert verdicts["zx_5mhz"] == {"aside": False, "met": True, "value": 130.3544, "unit": "ohm", "limit": "no limit"}
    row = {"name": "zx_5mhz", "figure": "rx.zx_5mhz_ohm", "unit": "ohm"}
    assert crossings.cell({"figures": figures, "verdicts": verdicts}, row, True) == "130.4 (printed)"


def test_missed_row_is_marked():
    result = {"figures": {"rx_real_ohm": -3.5}, "verdicts": crossings.parse_run(RUN, "rx", "ss_cold_3v6")[1]}
    real = {"name": "rx_real", "figure": "rx.rx_real_ohm"}
    assert crossings.cell(result, real, True) == "**-3.5 missed**"
    assert crossings.cell(result, real, False) == "-3.5 (not binding)"
    assert crossings.cell(result, {"name": "rx", "figure": "rx.rx_ohm"}, True) == "38.7"
    stretch = {"name": "rx_stretch", "figure": "rx.rx_ohm", "stretch": True}
    assert crossings.cell(result, stretch, True) == "38.7 (stretch)"
    sigma = {"name": "rx_sigma", "figure": "rx.rx_imag_ohm", "statistic": "sigma"}
    assert crossings.cell({"figures": {"rx_imag_ohm": 20.5}, "verdicts": {}}, sigma, True) == "20.5 (systematic)"
    assert crossings.cell({"error": "crash"}, {"name": "rx", "figure": "rx.rx_ohm"}, True) == "run failed"


def test_rows_bind_by_process():
    processes = {"tt": "tt", "ss": "ss", "ff": "ff"}
    slow = {"name": "ss_cold_3v6", "process": "ss"}
    fast = {"name": "ff_hot_3v0", "process": "ff"}
    assert crossings.binds({}, fast, processes)
    assert crossings.binds({"corners": ["ss"]}, slow, processes)
    assert not crossings.binds({"corners": ["ss"]}, fast, processes)
    assert not crossings.binds({"corners": ["tt"]}, slow, processes)
    assert crossings.binds({"corners": ["tt", "ss", "ff"]}, fast, processes)
    assert crossings.binds({"corners": ["ff_hot_3v0"]}, fast, processes)
    assert not crossings.binds({"corners": ["ss_cold_3v0"]}, slow, processes)


def test_sampled_row_gives_way_to_its_twin():
    rows = {"trim_offset": {"figure": "trim.offset_after_ua", "samples": 8},
            "trim_offset_single": {"figure": "trim.offset_after_ua"},
            "trim_code": {"figure": "trim.code", "samples": 8},
            "offset_sigma": {"figure": "offset.offset_at_bias_mv", "samples": 30, "statistic": "sigma"}}
    assert not crossings.shown(rows["trim_offset"], rows)
    assert crossings.shown(rows["trim_offset_single"], rows)
    assert crossings.shown(rows["trim_code"], rows)
    assert crossings.shown(rows["offset_sigma"], rows)


def channel(blocks, chosen=None, name="ccii", title="CCII+ channel", about=""):
    return crossings.Channel(name, title, f"crossings/{name}.toml", [], blocks, chosen or {}, about)


def test_table_lists_misses_and_failures(tmp_path):
    corners = [{"name": "ss_cold_3v6", "process": "ss", "vdd": 3.6, "temp": 0, "params": {"vdd18": 1.98}}]
    rows = {"rx": {"name": "rx", "figure": "rx.rx_ohm", "max": 100},
            "rx_real": {"name": "rx_real", "figure": "rx.rx_real_ohm", "min": 0},
            "rx_stretch": {"name": "rx_stretch", "figure": "rx.rx_ohm", "max": 30, "stretch": True},
            "power": {"name": "power", "figure": "system.power_mw", "max": 2.6, "corners": ["tt"]}}
    figures, verdicts = crossings.parse_run(RUN, "rx", "ss_cold_3v6")
    results = {("ss_cold_3v6", "rx"): {"figures": figures, "verdicts": verdicts},
               ("ss_cold_3v6", "system"): {"error": "printed no figures"}}
    outcome = crossings.Outcome(channel([("Core", ["rx"]), ("Whole circuit", ["system"])]), rows, {"tt": "tt"}, results)
    table = tmp_path / "crossings.rst"
    misses, failures, kept = crossings.write_table(table, corners, [outcome], "make crossings", "HEAD")["ccii"]
    assert misses == ["``rx_real`` at ss_cold_3v6: -3.5 ohm"]
    assert failures == ["``system`` at ss_cold_3v6: printed no figures"]
    assert kept == []
    assert table.read_text().startswith(".. This file is generated")


def test_bench_not_run_is_marked(tmp_path):
    corners = [{"name": "ss_cold_3v6", "process": "ss", "vdd": 3.6, "temp": 0, "params": {"vdd18": 1.98}},
               {"name": "ff_hot_3v0", "process": "ff", "vdd": 3.0, "temp": 85, "params": {"vdd18": 1.62}}]
    rows = {"rx_real": {"name": "rx_real", "figure": "rx.rx_real_ohm", "min": 0}}
    figures, verdicts = crossings.parse_run(RUN, "rx", "ss_cold_3v6")
    results = {("ss_cold_3v6", "rx"): {"figures": figures, "verdicts": verdicts}}
    table = tmp_path / "crossings.rst"
    found = crossings.write_table(table, corners, [crossings.Outcome(channel([("Core", ["rx"])]), rows, {}, results)],
                                  "make crossings", "HEAD")
    misses, failures, _ = found["ccii"]
    assert misses == ["``rx_real`` at ss_cold_3v6: -3.5 ohm"]
    assert failures == []
    assert "     - not run" in table.read_text()
    assert crossings.cell(None, rows["rx_real"], True) == "not run"


def test_benches_at_crossings():
    assert crossings.PLUS.benches_at("ss_hot_3v0") == crossings.PLUS.every
    assert crossings.PLUS.benches_at("ss_cold_3v0") == crossings.PLUS.every
    assert crossings.PLUS.benches_at("ss_cold_3v6_1v62") == ["comparator", "trim", "system"]


def test_variant_runs_its_shortest_benches_from_vdd_alone():
    assert sorted(crossings.MINUS.benches_at("ss_hot_3v0")) == sorted(
        ["op", "offset", "gain", "rx", "bw", "step", "noise", "startup"])
    assert crossings.MINUS.benches_at("ss_cold_3v6_1v62") == []
    assert crossings.MINUS.benches_at("ff_hot_3v0_1v98") == []


LOCKED = [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
          {"name": "ss", "process": "ss", "vdd": 3.0, "temp": 0},
          {"name": "ff", "process": "ff", "vdd": 3.6, "temp": 85}]
OFFSET = {"name": "offset", "figure": "offset.offset_mv", "max": 3}
OFFSET_HOT = {"name": "offset_ss_hot", "figure": "offset.offset_mv", "max": 3, "corners": ["ss"], "at": {"temp": [85]}}


@pytest.mark.parametrize("corner, judged", [
    ({"name": "ss_hot_3v0", "process": "ss", "vdd": 3.0, "temp": 85}, "offset_ss_hot"),
    ({"name": "ss_cold_3v0", "process": "ss", "vdd": 3.0, "temp": 0}, None),
    ({"name": "ss_hot_3v6", "process": "ss", "vdd": 3.6, "temp": 85}, None),
    ({"name": "ff_hot_3v0", "process": "ff", "vdd": 3.0, "temp": 85}, None),
])
def test_own_row_judges_its_conditions(corner, judged):
    rows = {"offset": OFFSET, "offset_ss_hot": OFFSET_HOT}
    assert crossings.own_row(OFFSET, corner, rows, LOCKED) == judged


def test_own_row_needs_same_figure_and_limit():
    corner = {"name": "ss_hot_3v0", "process": "ss", "vdd": 3.0, "temp": 85}
    looser = dict(OFFSET_HOT, max=5)
    other = dict(OFFSET_HOT, figure="gain.gain_error_pct")
    assert crossings.own_row(OFFSET, corner, {"offset": OFFSET, "offset_ss_hot": looser}, LOCKED) is None
    assert crossings.own_row(OFFSET, corner, {"offset": OFFSET, "offset_ss_hot": other}, LOCKED) is None
    assert crossings.own_row(OFFSET_HOT, corner, {"offset": OFFSET, "offset_ss_hot": OFFSET_HOT}, LOCKED) is None


def test_miss_at_own_row_conditions_is_kept(tmp_path):
    corners = [{"name": "ss_hot_3v0", "process": "ss", "vdd": 3.0, "temp": 85, "params": {"vdd18": 1.62}}]
    text = (
        "offset ss_hot_3v0: offset_mv=4.18\n"
        "row offset, missed on the schematic: 4.18 mV (at most 3) at ss_hot_3v0\n"
        "row offset_ss_hot, missed on the schematic: 4.18 mV (at most 3) at ss_hot_3v0 temp=85\n"
    )
    figures, verdicts = crossings.parse_run(text, "offset", "ss_hot_3v0")
    results = {("ss_hot_3v0", "offset"): {"figures": figures, "verdicts": verdicts}}
    rows = {"offset": OFFSET, "offset_ss_hot": OFFSET_HOT}
    table = tmp_path / "crossings.rst"
    outcome = crossings.Outcome(channel([("Core", ["offset"])]), rows, {"ss": "ss"}, results, LOCKED)
    misses, failures, kept = crossings.write_table(table, corners, [outcome], "make crossings", "HEAD")["ccii"]
    assert misses == [] and failures == []
    assert kept == ["``offset`` at ss_hot_3v0: 4.18 mV (own row offset_ss_hot)"]


@pytest.mark.parametrize("text", [
    "",
    "Not a sign-off.\n",
    "rx ss_cold_3v6: rx_ohm=38.702\nrow rx, passed somehow: 38.7 ohm at ss_cold_3v6\n",
    "rx ss_cold_3v6: rx_ohm=38.702\nrow rx, met on the schematic: 38.7 ohm (at most 100) at tt\n",
    "rx ss_cold_3v6: rx_ohm=38.7..40.1(sigma 0.3)\n",
    "rx ss_cold_3v6: rx_ohm\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_run(text, "rx", "ss_cold_3v6")


def test_row_with_own_conditions_is_kept_aside():
    text = (
        "offset ss_cold_3v0: error_at_bias=0.0017, offset_mv=2.78, offset_at_bias_mv=1.7\n"
        "offset ss_cold_3v0 temp=85.0: error_at_bias=0.0025, offset_mv=4.18, offset_at_bias_mv=2.5\n"
        "row offset, met on the schematic: 2.78 mV (at most 3) at ss_cold_3v0\n"
        "row offset_ss_hot, missed on the schematic: 4.18 mV (at most 3) at ss_cold_3v0 temp=85\n"
    )
    figures, verdicts = crossings.parse_run(text, "offset", "ss_cold_3v0")
    assert figures["offset_mv"] == 2.78
    assert verdicts["offset"]["aside"] is False and verdicts["offset"]["met"]
    assert verdicts["offset_ss_hot"]["aside"] is True and not verdicts["offset_ss_hot"]["met"]
    assert verdicts["offset_ss_hot"]["value"] == 4.18
    row = {"name": "offset_ss_hot", "figure": "offset.offset_mv", "max": 3}
    assert crossings.cell({"figures": figures, "verdicts": verdicts}, row, True) == "own conditions"


@pytest.mark.parametrize("row, text", [
    ({"min": 0.95, "max": 1.05}, "at least 0.95, at most 1.05"),
    ({"max": 20, "unit": "%"}, "at most 20 %"),
    ({"min": -16.5, "unit": "uA"}, "at least -16.5 uA"),
    ({"unit": "uA"}, "printed"),
])
def test_limit_text(row, text):
    assert crossings.limit_text(row) == text


def test_configuration_names_the_chosen_crossings():
    names = {corner["name"] for corner in crossings.read_corners(ROOT / crossings.CORNERS)}
    for each in crossings.CHANNELS:
        assert set(each.chosen) <= names
    rows = crossings.read_rows([ROOT / crossings.PLUS.config])
    for row in rows.values():
        assert set(row["corners"]) == names, row["name"]


def test_each_channel_includes_the_one_list_of_crossings(tmp_path):
    for each in crossings.CHANNELS:
        crossings.check_includes(ROOT / each.config)
    lone = tmp_path / "ccii_minus.toml"
    lone.write_text('include = "signoff/ccii_minus.toml"\n')
    with pytest.raises(crossings.CrossingsError, match="does not include crossings/corners.toml"):
        crossings.check_includes(lone)


def test_variant_benches_are_in_its_configuration():
    configuration = crossings.tomllib.loads((ROOT / "signoff" / "ccii_minus.toml").read_text())
    benches = {bench["name"] for bench in configuration["bench"]}
    assert set(crossings.MINUS.every) <= benches
    assert not {"trim", "system"} & set(crossings.MINUS.every)


def recorded(name, bench, corner):
    figures, verdicts = crossings.parse_run((CASES / name).read_text(), bench, corner)
    return {"figures": figures, "verdicts": verdicts}


def list_tables(text):
    """Each list-table of the text as its rows of cells."""
    tables, rows = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif line.startswith("   * - ") and rows is not None:
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return tables


def cell_of(table, row, column):
    header = table[0]
    line = next(line for line in table[1:] if line[1] == row)
    return line[header.index(column)]


def variant_section(tmp_path, results):
    corners = crossings.read_corners(ROOT / crossings.CORNERS)
    outcomes = []
    for each, found in ((crossings.PLUS, {}), (crossings.MINUS, results)):
        locked = crossings.read_locked(ROOT / each.rows[0])
        processes = {corner["name"]: corner["process"] for corner in locked}
        outcomes.append(crossings.Outcome(each, crossings.read_rows([ROOT / path for path in each.rows]), processes,
                                          found, locked))
    table = tmp_path / "crossings.rst"
    found = crossings.write_table(table, corners, outcomes, "make crossings", "HEAD")
    text = table.read_text()
    assert text.index("CCII+ channel\n-------------") < text.index("CCII- variant\n-------------")
    return text.split("CCII- variant\n-------------")[1], found["ccii_minus"]


def test_variant_figures_land_in_their_crossing_column(tmp_path):
    results = {("ss_hot_3v0", "rx"): recorded("minus_rx_ss_hot_3v0.log", "rx", "ss_hot_3v0"),
               ("ff_hot_3v0", "step"): recorded("minus_step_ff_hot_3v0.log", "step", "ff_hot_3v0")}
    section, (misses, failures, kept) = variant_section(tmp_path, results)
    core, startup = list_tables(section)
    assert "ss_cold_3v6_1v62" not in core[0] and "ff_hot_3v0_1v98" not in core[0]
    assert cell_of(core, "rx", "ss_hot_3v0") == "57.7"
    assert cell_of(core, "rx_real", "ss_hot_3v0") == "56.85"
    assert cell_of(core, "rx", "ss_cold_3v0") == "not run"
    assert cell_of(core, "stability", "ff_hot_3v0") == "15.24"
    assert cell_of(startup, "startup_current", "ff_hot_3v0") == "not run"
    assert misses == failures == kept == []


def test_variant_run_without_its_layout_fails(tmp_path, monkeypatch):
    text = (CASES / "minus_op_ss_cold_3v0_no_layout.log").read_text()
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_run(text, "op", "ss_cold_3v0")
    monkeypatch.setattr(crossings.subprocess, "run",
                        lambda *args, **kwargs: crossings.subprocess.CompletedProcess(args, 1, text, ""))
    result = crossings.run_bench(crossings.MINUS.config, "op", "ss_cold_3v0", tmp_path)
    assert "(exit 1)" in result["error"]
    section, (misses, failures, _) = variant_section(tmp_path, {("ss_cold_3v0", "op"): result})
    assert cell_of(list_tables(section)[0], "saturation", "ss_cold_3v0") == "run failed"
    assert misses == [] and failures == [f"``op`` at ss_cold_3v0: {result['error']}"]
    assert "- run failed: ``op`` at ss_cold_3v0" in section


def test_variant_run_cut_short_fails():
    lines = (CASES / "minus_rx_ss_hot_3v0.log").read_text().splitlines()
    with pytest.raises(crossings.CrossingsError, match="printed no figures"):
        crossings.parse_run("\n".join(lines[1:]), "rx", "ss_hot_3v0")
