# ==============================================================================
# test_crossings.py - tables of the crossing runs
# ==============================================================================
import pytest

from gusring import crossings

LIMITS = {
    "macro_tt": {"figure": "startup.f_ghz", "min": 0.95, "max": 1.8, "unit": "GHz",
                 "at": {"vctrl": 0.55, "rng": 1}, "corners": ["tt"]},
    "startup_all": {"figure": "startup.div_ratio", "min": 1.999, "max": 2.001,
                    "at": {"vctrl": [0.3, "vdd"], "rng": [0, 1]}},
    "hi_covers_top": {"figure": "sweep.f_0v80_ghz", "min": 1.8, "unit": "GHz", "at": {"rng": 1}},
    "hi_kvco_max": {"figure": "sweep.kvco_max_ghz_v", "max": 8.0, "unit": "GHz/V", "at": {"rng": 1}},
    "duty_1g25": {"figure": "tune.duty_pct", "min": 40, "max": 60, "unit": "%",
                  "at": {"ftarget": 1.25e9, "rng": 1}},
}

STARTUP = [
    "startup ss_lv_hot rng=1.0 vctrl=vdd: f_ghz=1.9103, div_ratio=2\n",
    "row macro_tt, missed on the schematic: 1.91027 GHz (at least 0.95, at most 1.8) at ss_lv_hot rng=1.0 vctrl=vdd\n",
    "row startup_all, met on the schematic: 2 (at least 1.999, at most 2.001) at ss_lv_hot rng=1.0 vctrl=vdd\n",
    "Not a sign-off. Schematic of sg13g2_inv_1, vtoi, buf, ckdiv2; runs in build/x\n",
]


def sweep(corner, top, kvco):
    return [
        f"sweep {corner} rng=1.0: f_0v30_ghz=0.55, f_0v80_ghz={top}, kvco_min_ghz_v=1.4, kvco_max_ghz_v={kvco}\n",
        f"row hi_covers_top, met on the schematic: {top} GHz (at least 1.8) at {corner} rng=1.0\n",
        f"row hi_kvco_max, met on the schematic: {kvco} GHz/V (at most 8) at {corner} rng=1.0\n",
    ]


def test_known_answer():
    tables = crossings.parse(STARTUP, LIMITS)
    run = tables[("startup", "rng=1.0 vctrl=vdd")]["ss_lv_hot"]
    assert run["figures"]["f_ghz"] == "1.9103"
    assert run["rows"]["startup_all"] == ("met", "2")
    text = crossings.render(tables, LIMITS)
    row = next(line for line in text.splitlines() if line.startswith("startup_all"))
    assert "at least 1.999, at most 2.001" in row
    assert "2 met" in row


def test_a_row_set_at_other_conditions_is_dropped():
    tables = crossings.parse(STARTUP, LIMITS)
    run = tables[("startup", "rng=1.0 vctrl=vdd")]["ss_lv_hot"]
    assert "macro_tt" not in run["rows"]
    assert "macro_tt" not in crossings.render(tables, LIMITS)


@pytest.mark.parametrize("order", [("1.81", "1.87"), ("1.87", "1.81")])
def test_worst_of_a_minimum_is_the_least(order):
    lines = sweep("tt_lv", order[0], "4.1") + sweep("tt_hv", order[1], "4.1")
    text = crossings.render(crossings.parse(lines, LIMITS), LIMITS)
    row = next(line for line in text.splitlines() if line.startswith("hi_covers_top"))
    assert row.split()[-1] == "1.81"


@pytest.mark.parametrize("order", [("7.15", "5.99"), ("5.99", "7.15")])
def test_worst_of_a_maximum_is_the_greatest(order):
    lines = sweep("tt_lv", "1.9", order[0]) + sweep("tt_hv", "1.9", order[1])
    text = crossings.render(crossings.parse(lines, LIMITS), LIMITS)
    row = next(line for line in text.splitlines() if line.startswith("hi_kvco_max"))
    assert row.split()[-1] == "7.15"


def test_an_unreached_target_is_shown_plainly():
    lines = ["tune ss_lv_hot ftarget=1250000000.0 rng=0.0: vctrl_v=0.83418, search_points=2\n"]
    text = crossings.render(crossings.parse(lines, LIMITS), LIMITS)
    assert next(line for line in text.splitlines() if line.startswith("duty_pct")).split()[1:] == \
        ["not", "reached"]
    assert "outside the frequencies at Vctrl 0.3 and 0.8 V at: ss_lv_hot" in text


def test_a_failed_run_is_listed_not_dropped():
    lines = ["divider ff_lv_cold ftop=1800000000.0: ngspice: Error: unknown parameter (inf), see run.log\n",
             "divider tt_lv ftop=1800000000.0: fclk_ghz=1.8, div_ratio=2\n"]
    tables = crossings.parse(lines, LIMITS)
    assert crossings.failed(tables) == ["divider ff_lv_cold ftop=1800000000.0"]
    assert "ff_lv_cold: ngspice: Error" in crossings.render(tables, LIMITS)


def test_a_line_that_sums_up_several_runs_fails():
    lines = STARTUP[:1] + [
        "row startup_all, met on the schematic: 2 (at least 1.999, at most 2.001) at ss_lv_hot rng=1.0 "
        "vctrl=vdd; 4 values from 2 to 2\n"]
    with pytest.raises(crossings.CrossingsError):
        crossings.parse(lines, LIMITS)


def test_a_garbled_row_line_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse(STARTUP[:1] + ["row startup_all, judged somehow at ss_lv_hot\n"], LIMITS)


def test_no_result_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse(["Not a sign-off.\n", "garbled : = line\n"], LIMITS)


def test_a_garbled_figure_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.short("1.2x")


def test_a_shortened_line_keeps_its_figures_and_counts_the_rest():
    line = "ring tt_lv rng=1.0: vsup=1.08, f_12_ghz=0.62, shift_12_v=0.25 and 16 more\n"
    figures = crossings.parse([line])[("ring", "rng=1.0")]["tt_lv"]["figures"]
    assert figures["shift_12_v"] == "0.25"
    assert figures["not_shown"] == "16"


def test_a_missed_row_is_listed_and_a_dropped_one_is_not():
    lines = STARTUP[:1] + [STARTUP[1],
                           "row startup_all, missed on the schematic: 3.5 (at least 1.999, at most 2.001) "
                           "at ss_lv_hot rng=1.0 vctrl=vdd\n"]
    tables = crossings.parse(lines, LIMITS)
    assert crossings.missed(tables) == ["startup_all at ss_lv_hot rng=1.0 vctrl=vdd"]
