# ==============================================================================
# test_datasheet.py - datasheet generator on small inputs
# ==============================================================================
import tomllib
from pathlib import Path

import pytest

from gusring import datasheet

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,where,value,unit,netlist\n"


def limits():
    with open(ROOT / "signoff" / "gusring.limits.toml", "rb") as handle:
        return tomllib.load(handle)


def run_of(values, spec_dir):
    return datasheet.Run(limits(), report={}, values=values, table_status={}, spec_dir=spec_dir,
                         verdict="SIGNOFF OPEN", date="2026-01-01")


def test_a_missing_model_figure_is_not_measured(tmp_path):
    text = "\n".join(datasheet.phase_noise(run_of([], tmp_path), tmp_path))
    for row in ("pn_1m", "pn_1m_stretch", "model_agrees"):
        line = next(line for line in text.splitlines() if line.startswith(row + " "))
        assert line.rstrip().endswith(datasheet.NOT_MEASURED)
    assert " met" not in text and " 0 " not in text


def test_a_model_figure_without_its_run_fails(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "pn_1m,tt,-88.2,dBc/Hz,model\n")
    run = run_of(datasheet.read_values(tmp_path / "values.csv"), tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.phase_noise(run, tmp_path)


@pytest.mark.parametrize("value", ["abc", "", "nan"])
def test_an_unparsable_value_fails(tmp_path, value):
    (tmp_path / "values.csv").write_text(HEADER + f"macro_tt,tt rng=1 vctrl=0.55,{value},GHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.read_values(tmp_path / "values.csv")


def test_values_keep_corner_and_conditions(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "startup_all,ss_lv_cold rng=0 vctrl=vdd,2.0,,schematic\n"
                                         + 'mc_sigma,"tt, sigma/mean of 30 samples",0.027,,schematic\n')
    startup, sigma = datasheet.read_values(tmp_path / "values.csv")
    assert startup["corner"] == "ss_lv_cold"
    assert startup["conditions"] == {"rng": "0", "vctrl": "vdd"}
    assert sigma["corner"] == "tt" and sigma["conditions"] == {}


def test_a_missing_report_stops_the_datasheet(tmp_path):
    with pytest.raises(SystemExit, match="report.json is missing, run make check or make signoff first"):
        datasheet.main(["--root", str(ROOT), "--build", str(tmp_path), "--doc", str(tmp_path)])
    assert not (tmp_path / "datasheet.rst").exists()


def test_a_status_that_disagrees_with_the_report_fails(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "lo_covers_top,tt rng=0,0.9,GHz,schematic\n")
    run = datasheet.Run(limits(), report={"checks": {"spec": {"items": [{"name": "lo_covers_top", "status": "pass"}]}}},
                        values=datasheet.read_values(tmp_path / "values.csv"), table_status={},
                        spec_dir=tmp_path, verdict="SIGNOFF PASS", date="2026-01-01")
    with pytest.raises(datasheet.DatasheetError, match="the report says met"):
        run.judged("lo_covers_top")


def test_inputs_that_differ_between_runs_are_named_once():
    core = {"inputs": {"bench/../spice/bank.sp": "a", "spice/bank.sp": "a", "spice/ring.sp": "r"}}
    macro = {"inputs": {"bench/../spice/bank.sp": "b", "spice/bank.sp": "b", "spice/ring.sp": "r"}}
    assert datasheet.stale_inputs(core, macro) == ["spice/bank.sp"]


@pytest.mark.parametrize("bench, netlist", [("div2_rtl", "RTL in Icarus"), ("div2_flow", "routed gates")])
def test_divider_rows_name_their_own_netlist(tmp_path, bench, netlist):
    assert datasheet.bench_netlist(tmp_path, bench) == netlist


def test_a_spice_bench_without_its_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.bench_netlist(tmp_path, "tune")


SWEEP_TABLE = """sweep, rng=1.0
--------------

=============================  ================  ===========  ===========  =====
figure                         limit             cold         hot          worst
=============================  ================  ===========  ===========  =====
f_0v30_ghz                                       0.46         0.57
f_0v80_ghz                                       1.86         1.79
kvco_min_ghz_v                                   1.45         0.59
kvco_max_ghz_v                                   4.65         3.88
hi_covers_top (f_0v80_ghz)     at least 1.8 GHz  1.86 met     1.79 missed  1.79
=============================  ================  ===========  ===========  =====
"""


def test_crossing_sweeps_take_figures_and_verdicts(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text(SWEEP_TABLE)
    runs = datasheet.crossing_sweeps(path)
    assert runs[("cold", 1)]["figures"]["f_0v80_ghz"] == "1.86"
    assert runs[("hot", 1)]["figures"]["kvco_min_ghz_v"] == "0.59"
    assert runs[("cold", 1)]["missed"] == []
    assert runs[("hot", 1)]["missed"] == ["hi_covers_top"]


@pytest.mark.parametrize("text", ["", SWEEP_TABLE.replace("1.86 met ", "1.86     "),
                                  SWEEP_TABLE.replace("worst", "most ")])
def test_a_garbled_crossing_table_fails(tmp_path, text):
    path = tmp_path / "crossings.rst"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_sweeps(path)


def test_a_corner_with_vddd_apart_from_vdd_fails(tmp_path):
    split = limits()
    split["corner"][0]["params"] = {"vddd": split["corner"][0]["vdd"] - 0.12}
    run = datasheet.Run(split, report={}, values=[], table_status={}, spec_dir=tmp_path,
                        verdict="SIGNOFF OPEN", date="2026-01-01")
    with pytest.raises(datasheet.DatasheetError, match="VDDD equal to VDD"):
        datasheet.operating_conditions(run)
