import pytest

from ccii import crossings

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
    assert verdicts["rx"] == {"met": True, "value": 38.70191, "unit": "ohm", "limit": "at most 100"}
    assert verdicts["rx_stretch"]["met"] is False
    assert verdicts["rx_real"]["value"] == -3.5


def test_row_without_unit():
    text = "system ff_hot_3v0: gain=1.0101\nrow function, missed on the schematic: 1.0601 (at least 0.95, at most 1.05) at ff_hot_3v0\n"
    _, verdicts = crossings.parse_run(text, "system", "ff_hot_3v0")
    assert verdicts["function"] == {"met": False, "value": 1.0601, "unit": "", "limit": "at least 0.95, at most 1.05"}


def test_missed_row_is_marked():
    result = {"figures": {"rx_real_ohm": -3.5}, "verdicts": crossings.parse_run(RUN, "rx", "ss_cold_3v6")[1]}
    assert crossings.cell(result, {"name": "rx_real", "figure": "rx.rx_real_ohm"}, False) == "**-3.5 missed**"
    assert crossings.cell(result, {"name": "rx", "figure": "rx.rx_ohm"}, False) == "38.7"
    stretch = {"name": "rx_stretch", "figure": "rx.rx_ohm", "stretch": True}
    assert crossings.cell(result, stretch, False) == "38.7 (stretch)"
    assert crossings.cell({"error": "crash"}, {"name": "rx", "figure": "rx.rx_ohm"}, False) == "run failed"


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
