# ==============================================================================
# test_crossings.py - tables of the crossing runs
# ==============================================================================
import pytest

from gusring import crossings

LOG = [
    "divider ss_lv_hot ftop=1800000000.0: fclk_ghz=1.8, div_ratio=2, vddd_power_uw=78.741\n",
    "divider tt_lv ftop=1800000000.0: fclk_ghz=1.8, div_ratio=3.75, vddd_power_uw=79.52\n",
    "ring ff_hv_hot rng=0: f_8_ghz=0.41..0.43, idd_8_ua=55.2\n",
    "divider ff_lv_cold ftop=1800000000.0: ngspice: Error: unknown parameter (inf), see run.log\n",
    "Not a sign-off. Schematic of buf, ckdiv2; runs in build/x\n",
]


def test_figures_land_in_their_columns():
    tables = crossings.parse(LOG)
    assert list(tables) == ["divider", "ring"]
    assert tables["divider"]["ss_lv_hot ftop=1800000000.0"]["div_ratio"] == "2"
    assert tables["divider"]["tt_lv ftop=1800000000.0"]["div_ratio"] == "3.75"
    assert tables["ring"]["ff_hv_hot rng=0"]["f_8_ghz"] == "0.41..0.43"


def test_a_failed_run_is_listed_not_dropped():
    tables = crossings.parse(LOG)
    assert isinstance(tables["divider"]["ff_lv_cold ftop=1800000000.0"], str)
    text = crossings.render(tables)
    assert "error" in text
    assert "ff_lv_cold ftop=1800000000.0: ngspice: Error" in text


def test_render_keeps_each_value_under_its_run():
    text = crossings.render(crossings.parse(LOG[:2]))
    row = next(line for line in text.splitlines() if line.startswith("div_ratio"))
    assert row.split()[1:] == ["2", "3.75"]


def test_no_result_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse(["Not a sign-off.\n", "garbled : = line\n"])


def test_a_garbled_figure_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.short("1.2x")


def test_a_shortened_line_keeps_its_figures_and_counts_the_rest():
    line = "ring tt_lv rng=1.0: vsup=1.08, f_12_ghz=0.62, shift_12_v=0.25 and 16 more\n"
    figures = crossings.parse([line])["ring"]["tt_lv rng=1.0"]
    assert figures["shift_12_v"] == "0.25"
    assert figures["not_shown"] == "16"
