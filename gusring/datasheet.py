# ==============================================================================
# datasheet.py - datasheet of the macro from the last sign-off
# ==============================================================================
"""python3 -m gusring.datasheet [--root DIR] [--build DIR] [--doc DIR]"""

import argparse
import csv
import datetime
import json
import os
import re
import statistics
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COMMAND = "make datasheet"
MACRO_RUN = "signoff/gusring.toml"
CORE_RUN = "signoff/core.toml"
CORNERS = ("tt", "ss_lv_cold", "ss_hv_cold", "ff_lv_hot")
MODEL_BENCHES = ("model", "model_fit")

# The divider's rows come from its RTL and its routed gates, not from SPICE
LOGIC_BENCHES = {"div2_rtl": "RTL in Icarus", "div2_flow": "routed gates"}
POWER_ROWS = ("power_1g8", "power_1g8_stretch")
MISMATCH_ROW = "mc_sigma"
NOT_MEASURED = "not measured in this run"

PINS = {
    "vdd": ("supply", "Supply of the converter, core and buffer"),
    "vddd": ("supply", "Supply of the divider, tied to VDD's rail at the same voltage"),
    "vss": ("ground", "Ground of both supplies"),
    "vctrl": ("analog input", "Control voltage"),
    "iref": ("analog input", "Reference current of 10 uA, sunk by the macro"),
    "rng": ("digital input", "Range select, high for the high range"),
    "rstb": ("digital input", "Asynchronous reset of the divider, active low; low also restarts the converter's precharge"),
    "ckout": ("output", "Clock, specified into 20 fF plus the divider"),
    "ckdiv2": ("output", "CKOUT divided by two, on VDDD"),
}

PASSIVES = {None: "typical", "wcs": "worst", "bcs": "best"}
PROCESSES = {"tt": "typical", "ss": "slow", "ff": "fast"}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the inputs
# ------------------------------------------------------------------------------
SIGNOFF_HINT = "run make check or make signoff first"


def need(path, hint=SIGNOFF_HINT):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, {hint}")
    return path


def number(text, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{source}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise DatasheetError(f"{source}: {text!r} is not a finite number")
    return value


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None


def report_date(path):
    stamp = need(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def read_verdict(report, path):
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path} holds no verdict")
    return f"SIGNOFF {verdict}"


def parse_where(where):
    """Corner and conditions of a values.csv row, such as "tt rng=1 vctrl=0.55"."""
    match = re.match(r"\s*([A-Za-z_]\w*)", where)
    if not match:
        raise DatasheetError(f"values.csv: no corner in {where!r}")
    conditions = dict(re.findall(r"(\w+)=(\S+)", where[match.end():]))
    return match[1], conditions


def read_values(path):
    rows = []
    with need(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line, record in enumerate(reader, start=2):
            corner, conditions = parse_where(record["where"])
            rows.append({
                "row": record["row"],
                "where": record["where"],
                "corner": corner,
                "conditions": conditions,
                "value": number(record["value"], f"{path}, line {line}"),
                "unit": record["unit"],
                "netlist": record["netlist"],
            })
    return rows


def read_table_status(path):
    """Status word of each row of table.md, by the row's words."""
    status = {}
    for line in need(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[0] in ("Row", "") or set(cells[0]) <= set("-"):
            continue
        status[cells[0]] = cells[-1]
    if not status:
        raise DatasheetError(f"{path} holds no rows")
    return status


def read_printed(path):
    """Figures printed as "name = number" in a run's log, as text."""
    printed = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            printed[match[1]] = match[2]
    return printed


def printed_figure(printed, name, source):
    if name not in printed:
        raise DatasheetError(f"{source} does not print {name}")
    return number(printed[name], f"{source}, {name}")


def run_folders(spec_dir, bench):
    folders = sorted(path for path in (spec_dir / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{spec_dir / bench} holds no run folder")
    return folders


def bench_netlist(spec_dir, bench):
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    cells = need(run_folders(spec_dir, bench)[0] / "cells.spice")
    for line in cells.read_text(errors="replace").splitlines():
        if re.match(r"\*\s*vco_core, extracted", line):
            return "extracted core"
    return "schematic"


def schematic_cells(report):
    cells = []
    for note in report.get("checks", {}).get("spec", {}).get("notes", []):
        match = re.match(r"([\w, ]+): simulated from the SPICE netlist", note)
        if match:
            cells += [cell.strip() for cell in match[1].split(",") if cell.strip() not in cells]
    return list(dict.fromkeys(cells))


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------
def fmt(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}" if low != high else f"exactly {fmt(low)}"
    if low is not None:
        return f"at least {fmt(low)}"
    if high is not None:
        return f"at most {fmt(high)}"
    return "none"


def holds(spec, value):
    return (spec.get("min") is None or value >= spec["min"]) and \
           (spec.get("max") is None or value <= spec["max"])


def condition_text(conditions):
    words = []
    for name, value in conditions.items():
        if name == "rng":
            words.append("high range" if number(value, name) else "low range")
        elif name == "vctrl":
            words.append("Vctrl at VDD" if value == "vdd" else f"Vctrl {fmt(number(value, name))} V")
        elif name == "ftarget":
            words.append(f"at {fmt(number(value, name) / 1e9)} GHz")
        else:
            words.append(f"{name} {value}")
    return ", ".join(words) or "-"


def table(header, rows):
    rows = [[str(cell) if str(cell) else "-" for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def section(number_, title):
    heading = f"{number_}. {title}"
    return [heading, "=" * len(heading), ""]


def figure(path, caption, width="80%"):
    return [f".. figure:: {path.name}", f"   :width: {width}", "", f"   {caption}", ""]


# ------------------------------------------------------------------------------
# The sign-off run and its rows
# ------------------------------------------------------------------------------
class Run:
    def __init__(self, limits, report, values, table_status, spec_dir, verdict, date, cells=()):
        self.limits = limits
        self.report = report
        self.values = values
        self.table_status = table_status
        self.spec_dir = Path(spec_dir)
        self.verdict = verdict
        self.date = date
        self.cells = list(cells)
        self.specs = {spec["name"]: spec for spec in limits.get("spec", [])}
        self.items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
        unknown = {value["row"] for value in values} - set(self.specs)
        if unknown:
            raise DatasheetError(f"values.csv has rows that the limits do not name: {sorted(unknown)}")
        self.netlists = {}
        self.plots = []

    @property
    def name(self):
        return f"the sign-off run of {MACRO_RUN} ({self.verdict}, {self.date})"

    def bench(self, row):
        return self.specs[row]["figure"].split(".")[0]

    def netlist(self, row):
        bench = self.bench(row)
        if bench not in self.netlists:
            self.netlists[bench] = bench_netlist(self.spec_dir, bench)
        return self.netlists[bench]

    def rows_of(self, row):
        return [value for value in self.values if value["row"] == row]

    def status_word(self, row):
        item = self.items.get(row)
        if item is not None:
            return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])

        # Stretch rows are left out of the report's items, so their status is
        # read from table.md.
        about = self.specs[row].get("about", row)
        if about not in self.table_status:
            raise DatasheetError(f"row {row} is neither in report.json nor in table.md")
        text = self.table_status[about]
        for word in ("not measured", "missed", "met"):
            if text.startswith(word):
                return word
        raise DatasheetError(f"table.md: status {text!r} of row {row} is not understood")

    def lines(self, row):
        spec = self.specs[row]
        groups = {}
        for value in self.rows_of(row):
            key = tuple(value["conditions"].items())
            groups.setdefault(key, []).append(value)
        lines = []
        for key, values in groups.items():
            numbers = [value["value"] for value in values]
            typical = [value["value"] for value in values if value["corner"] == "tt"]
            missed = [value["corner"] for value in values if not holds(spec, value["value"])]
            lines.append({
                "conditions": condition_text(dict(key)),
                "least": min(numbers),
                "typical": typical[0] if len(typical) == 1 else None,
                "greatest": max(numbers),
                "unit": values[0]["unit"] or spec.get("unit", ""),
                "missed": missed,
            })
        return lines

    def judged(self, row):
        spec = self.specs[row]
        lines = self.lines(row)
        if not lines:
            raise DatasheetError(f"row {row} has no value in values.csv")

        # A row is judged here as well, and must agree with the report, to
        # avoid printing a status that the sign-off did not give.
        word = self.status_word(row)
        if (word == "met") != all(not line["missed"] for line in lines):
            raise DatasheetError(f"row {row}: the report says {word}, the values say otherwise")
        pending = self.items.get(row, {}).get("pending")
        for line in lines:
            status = f"missed at {', '.join(line['missed'])}" if line["missed"] else "met"
            if line["missed"] and pending:
                status += ", pending"
            if spec.get("stretch"):
                status += " (stretch)"
            line["status"] = status
        return lines

    def row_table(self, rows):
        body = []
        for row in rows:
            spec = self.specs[row]
            for line in self.judged(row):
                body.append([
                    row, spec.get("about", row), line["conditions"],
                    fmt(line["least"]),
                    fmt(line["typical"]) if line["typical"] is not None else "-",
                    fmt(line["greatest"]),
                    line["unit"], limit_text(spec), line["status"], self.netlist(row),
                ])
        header = ["Row", "Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Netlist"]
        return table(header, body)


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------
def para(*sentences):
    return textwrap.wrap(" ".join(sentences), width=79, break_on_hyphens=False) + [""]


def listing(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def not_measured_table(run, rows):
    return table(["Row", "Parameter", "Limit", "Unit", "Status"],
                 [[row, run.specs[row].get("about", row), limit_text(run.specs[row]),
                   run.specs[row].get("unit", ""), NOT_MEASURED] for row in rows])


def header(run):
    title = "gusring: two-range ring VCO for IHP SG13G2"
    return [
        f".. Generated by {COMMAND} (python3 -m gusring.datasheet). Edit gusring/datasheet.py, not this file.",
        "",
        "=" * len(title), title, "=" * len(title), "",
    ] + para(
        f"This datasheet is generated by ``{COMMAND}`` from {run.name}.",
        "The date is the modification date of the run's report.",
        "Figures from other runs name their command.",
    )


def description():
    return section(1, "Description") + para(
        "gusring is a two-range hybrid ring VCO hard macro for IHP SG13G2 at 1.2 V.",
        "RNG selects the low or the high frequency range, and within each range the",
        "frequency rises with VCTRL.",
    ) + para(
        "A source-degenerated NMOS pair on rppd converts VCTRL into a current, and a",
        "floor current mirrored from the reference at IREF keeps the ring running",
        "below the pair's turn-on. A bank of PMOS mirrors, whose ratio is switched",
        "by RNG, biases a five-stage ring of common-source stages (1, 3, 5) and",
        "current-starved inverters (2, 4). The ring and the bank form the drawn core",
        "(``vco_core``). A tapered inverter chain drives CKOUT from node 2 of the",
        "ring, and a kit flip-flop on its own supply VDDD divides CKOUT by two for",
        "CKDIV2.",
    )


def pins(root):
    deck = need(Path(root) / "spice" / "gusring.sp").read_text()
    match = re.search(r"^\.subckt\s+gusring\s+([^\n]+)$", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError("spice/gusring.sp has no .subckt gusring line")
    names = match[1].split()
    if set(names) != set(PINS):
        raise DatasheetError(f"pins of spice/gusring.sp {names} differ from the datasheet's {sorted(PINS)}")
    rows = [[name.upper(), *PINS[name]] for name in names]
    return section(2, "Pins") + para(
        "The macro has the pins in the following table, in the order of its subcircuit.",
    ) + table(["Pin", "Type", "Description"], rows)


def tied_vddd(corner, source):
    vddd = corner.get("params", {}).get("vddd", corner["vdd"])
    if abs(vddd - corner["vdd"]) > 1e-9:
        raise DatasheetError(f"{source}: {corner['name']} sets VDDD {vddd} V and VDD {corner['vdd']} V, "
                             "but the macro is specified with VDDD equal to VDD")
    return vddd


def operating_conditions(run):
    rows = []
    for corner in run.limits.get("corner", []):
        vddd = tied_vddd(corner, "the limits")
        rows.append([
            corner["name"], PROCESSES.get(corner["process"], corner["process"]),
            f"{corner['vdd']:.2f}", f"{vddd:.2f}", f"{corner['temp']}",
            PASSIVES.get(corner.get("res")),
        ])
    if [row[0] for row in rows] != list(CORNERS):
        raise DatasheetError(f"the limits name the corners {[row[0] for row in rows]}, not {list(CORNERS)}")
    bias = [
        ["IREF", "10", "uA", "sunk by the macro"],
        ["VCTRL", "0.3 to 0.8", "V", "tuning window of both ranges"],
        ["CKOUT load", "20", "fF", "plus the divider's input"],
        ["Supply ramp", "2", "ns", "from zero, as every start-up bench"],
        ["RSTB release", "6", "ns", "after the start of the ramp"],
    ]
    return section(3, "Operating conditions") + para(
        "The macro is specified at the corners in the following table. Process is",
        "crossed with supply because the ring's frequency at a fixed current falls",
        "as VDD rises, so the slow process is taken at both supply ends.",
        "The macro is specified with VDDD equal to VDD. With VDDD below VDD the",
        "divider fails to divide at the top of the high range.",
    ) + table(["Corner", "Process", "VDD (V)", "VDDD (V)", "Temperature (C)", "Resistors, capacitors"], rows) + para(
        "Every corner is simulated with the bias and load in the following table.",
    ) + table(["Quantity", "Value", "Unit", "Note"], bias) + para(
        "The turn-on reference is filtered below 120 kHz and precharged by a timer",
        "that RSTB holds at its start and that releases about 100 to 115 ns after RSTB",
        "rises. RSTB must stay low until VDD is within its range and must fall before",
        "VDD falls, as a power-on reset drives it. Held so, the turn-on is within 0.3 mV",
        "of its input after 1 and 10 us ramps and after a power cycle of 200 ns, in the",
        "converter's start-up testbench, outside the sign-off run.",
        "Released early, the timer can release before VDD is final, and the turn-on",
        "then settles over microseconds with the clock fast (V-to-I note, section 6.1).",
    )


def schematic_blocks(run):
    cells = [cell for cell in schematic_cells(run.report) if not run.cells or cell in run.cells]
    if not cells:
        raise DatasheetError("report.json notes no block simulated from its schematic")
    return cells


def electrical(run, doc):
    placed = set(POWER_ROWS) | {MISMATCH_ROW}
    rows = [row for row in run.specs
            if row not in placed and run.bench(row) not in MODEL_BENCHES and run.rows_of(row)]
    required = [row for row in run.specs if run.bench(row) in ("startup", "loopgain", "sweep", "tune")
                and row not in placed]
    missing = [row for row in required if not run.rows_of(row)]
    if missing:
        raise DatasheetError(f"values.csv has no value for {missing}")
    lines = section(4, "Electrical characteristics") + para(
        f"The measured rows of the specification are given in the following table, from {run.name}.",
        "Min and Max are taken over the four corners, and Typ is the tt value.",
        "The limit is the specification's.",
        f"The blocks {listing(schematic_blocks(run))} are simulated from their schematics in every bench.",
        "The core is simulated from its extracted layout in every bench except the loop gain,",
        "whose probe needs the ring's inner wire and so builds the core from its schematic.",
        "The Netlist column gives the core's view.",
    ) + run.row_table(rows)
    for name, caption in (
        ("sweep_hi.png", "Frequency and Kvco against VCTRL at the four corners, high range, "
                         "from ``make sweep RANGE=hi`` on the extracted core."),
        ("sweep_lo.png", "Frequency and Kvco against VCTRL at the four corners, low range, "
                         "from ``make sweep RANGE=lo`` on the extracted core."),
        ("ckout_tt_hi.png", "CKOUT at 1.25 GHz at tt, high range, "
                            "from ``make sim CORNER=tt RANGE=hi`` on the extracted core."),
    ):
        lines += figure(need(doc / name, "it is committed with the documents"), caption)
    return lines


def tune_runs(run):
    rows = []
    for folder in run_folders(run.spec_dir, "tune"):
        match = re.match(r"([A-Za-z_]\w*?)_ftarget_([0-9.e+]+)_rng_(\d)$", folder.name)
        if not match:
            raise DatasheetError(f"tune run folder {folder.name} is not named CORNER_ftarget_F_rng_R")
        log = folder / "command.log"
        printed = read_printed(log)
        rows.append({
            "corner": match[1],
            "ftarget_ghz": number(match[2], folder.name) / 1e9,
            "rng": int(match[3]),
            **{name: printed_figure(printed, name, log)
               for name in ("vctrl_v", "f_found_ghz", "power_uw", "power_vddd_uw")},
        })
    order = {corner: index for index, corner in enumerate(CORNERS)}
    return sorted(rows, key=lambda row: (row["ftarget_ghz"], order.get(row["corner"], len(order))))


def find_split(build):
    logs = sorted(Path(build).glob("**/spec/split/tt/run.log"), key=lambda path: path.stat().st_mtime)
    return logs[-1] if logs else None


def deck_vctrl(deck):
    match = re.search(r"^\.param\s+vctrl\s*=\s*(\S+)", need(deck).read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{deck} sets no vctrl")
    return number(match[1], f"{deck}, vctrl")


def power(run, build):
    lines = section(5, "Power") + para(
        f"The VDD power at 1.8 GHz is held to the specification in the following table, from {run.name}.",
        "It includes the buffer and excludes the divider, which draws from VDDD.",
    ) + run.row_table([row for row in POWER_ROWS if row in run.specs])

    tunes = tune_runs(run)
    at_1g8 = [row for row in tunes if row["corner"] == "tt" and abs(row["ftarget_ghz"] - 1.8) < 1e-6]
    if len(at_1g8) != 1:
        raise DatasheetError("the tune bench has no single run at tt and 1.8 GHz")
    signed = [value["value"] for value in run.rows_of("power_1g8")]
    if signed and abs(signed[0] - at_1g8[0]["power_uw"]) > 0.01:
        raise DatasheetError("power_1g8 in values.csv differs from the tune run's power_uw")
    rows = [[row["corner"], "high" if row["rng"] else "low", f"{row['ftarget_ghz']:.3g}",
             f"{row['f_found_ghz']:.4f}", f"{row['vctrl_v']:.4f}",
             f"{row['power_uw']:.1f}", f"{row['power_vddd_uw']:.1f}"] for row in tunes]
    lines += para(
        f"The tune bench of the same run, on the {run.netlist('power_1g8')}, finds the VCTRL of each",
        "target frequency and measures both supplies there, as given in the following table.",
        "The divider's VDDD power is given apart from VDD.",
    ) + table(["Corner", "Range", "Target (GHz)", "Found (GHz)", "VCTRL (V)", "VDD (uW)", "VDDD (uW)"], rows)

    split = find_split(build)
    if split is None:
        return lines + para(
            "The split of the VDD current among the blocks",
            "(``signoff sim bench/macro.toml split --corner tt``) was not run for this datasheet.",
        )
    printed = read_printed(split)
    figures = {name: printed_figure(printed, name, split)
               for name in ("f_ghz", "total_ua", "converter_ua", "diodes_ua", "core_rest_ua", "buffer_ua")}
    vctrl = deck_vctrl(split.parent / "run.sp")
    cells = need(split.parent / "cells.spice").read_text()
    core = "extracted core" if re.search(r"^\*\s*vco_core, extracted", cells, re.MULTILINE) else "schematic core"
    blocks = [
        ["Converter, with the 10 uA of IREF", figures["converter_ua"]],
        ["Bank, IIN and the floor through the P0 diodes", figures["diodes_ua"]],
        ["Ring, with the bank's N branch", figures["core_rest_ua"]],
        ["Buffer", figures["buffer_ua"]],
        ["Total", figures["total_ua"]],
    ]
    return lines + para(
        "The VDD current at tt splits among the blocks as given in the following table,",
        f"from ``signoff sim bench/macro.toml split --corner tt`` on the {core}",
        f"at VCTRL {vctrl:.4f} V ({figures['f_ghz']:.3f} GHz).",
        "This run is not part of the sign-off.",
    ) + table(["Block", "Current (uA)"], [[name, f"{value:.1f}"] for name, value in blocks])


def mismatch_samples(run):
    samples = []
    for folder in run_folders(run.spec_dir, "mc"):
        log = folder / "post.log"
        samples.append(printed_figure(read_printed(log), "f_ghz", log))
    return samples


def mismatch(run, doc):
    spec = run.specs[MISMATCH_ROW]
    values = run.rows_of(MISMATCH_ROW)
    if len(values) != 1:
        raise DatasheetError(f"values.csv holds {len(values)} values of {MISMATCH_ROW}, not one")
    samples = mismatch_samples(run)
    count = spec.get("samples", len(samples))
    if len(samples) != count:
        raise DatasheetError(f"the mc bench has {len(samples)} samples, not {count}")

    # Recompute the row from the samples, so that a histogram of another run
    # cannot pass unnoticed. signoff takes the sample deviation (n - 1).
    mean = statistics.mean(samples)
    sigma = statistics.stdev(samples)
    if abs(sigma / mean - values[0]["value"]) > 1e-4 * values[0]["value"]:
        raise DatasheetError(f"the mc samples give sigma/mean {sigma / mean:.5g}, values.csv {values[0]['value']:.5g}")
    vctrl = deck_vctrl(run_folders(run.spec_dir, "mc")[0] / "run.sp")

    plot = doc / "mc_hist.png"
    run.plots.append((histogram, samples, plot, f"{count} samples at tt, VCTRL {vctrl:.4f} V, high range"))

    rows = [
        ["Samples", f"{count}", ""],
        ["Mean frequency", f"{mean:.4f}", "GHz"],
        ["Least and greatest", f"{min(samples):.4f} to {max(samples):.4f}", "GHz"],
        ["Sigma", f"{sigma * 1000:.1f}", "MHz"],
        ["Sigma over mean", f"{sigma / mean:.4f}", ""],
    ]
    return section(6, "Mismatch") + para(
        "The spread of the free-running frequency from device mismatch is given in the",
        f"following table, from the mc bench of {run.name}.",
        f"Every sample is held at VCTRL {vctrl:.4f} V, the tt value for 1.25 GHz in the high range,",
        "and no trim is applied. Sigma is the sample standard deviation.",
    ) + table(["Quantity", "Value", "Unit"], rows) + para(
        "The row of the specification is given in the following table.",
    ) + run.row_table([MISMATCH_ROW]) + figure(
        plot, f"Frequencies of the {count} mismatch samples, mc bench of {run.name}, "
              f"on the {run.netlist(MISMATCH_ROW)}.",
        width="60%")


def histogram(samples, path, title):
    canvas, axis = plt.subplots(figsize=(5, 2.6), dpi=100)
    axis.hist(samples, bins=10, color="#4c72b0", edgecolor="white")
    axis.axvline(statistics.mean(samples), color="black", lw=1, ls="--")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("samples")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    canvas.tight_layout()
    canvas.savefig(path, metadata={"Software": None})
    plt.close(canvas)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
SWEEP_FIGURES = ("f_0v30_ghz", "f_0v80_ghz", "kvco_min_ghz_v", "kvco_max_ghz_v")


def crossing_sweeps(path):
    """{(crossing, rng): {"figures": {name: text}, "missed": [row, ...]}} from the sweep tables."""
    text = need(path).read_text().splitlines()
    runs = {}
    for start, line in enumerate(text):
        match = re.fullmatch(r"sweep, rng=([01])(?:\.0)?", line)
        if not match or start + 1 >= len(text) or set(text[start + 1]) != {"-"}:
            continue
        rng = int(match[1])
        rules = [index for index in range(start + 2, len(text)) if text[index] and set(text[index]) <= {"=", " "}]
        if len(rules) < 3:
            raise DatasheetError(f"{path}: the sweep table of rng={rng} is not closed")
        spans = [found.start() for found in re.finditer(r"=+", text[rules[0]])]
        cut = lambda row: [row[begin:end].strip() for begin, end in zip(spans, spans[1:] + [None])]
        header = cut(text[rules[0] + 1])
        if header[:2] != ["figure", "limit"] or header[-1] != "worst":
            raise DatasheetError(f"{path}: the sweep table of rng={rng} has the header {header}")
        crossings = header[2:-1]
        for crossing in crossings:
            runs[(crossing, rng)] = {"figures": {}, "missed": []}
        for row in text[rules[1] + 1:rules[2]]:
            cells = cut(row)
            name = cells[0].split(" ")[0]
            for crossing, cell in zip(crossings, cells[2:-1]):
                if " (" in cells[0]:
                    if not re.fullmatch(r"\S+ (met|missed)", cell):
                        raise DatasheetError(f"{path}: {name} at {crossing} has no verdict: {cell!r}")
                    if cell.endswith("missed"):
                        runs[(crossing, rng)]["missed"].append(name)
                else:
                    runs[(crossing, rng)]["figures"][name] = cell
    if not runs:
        raise DatasheetError(f"{path} has no sweep table")
    return runs


def crossings(run, root, build):
    path = Path(build) / "crossings" / "crossings.rst"
    lines = section(7, "Crossings")
    if not path.is_file():
        return lines + para(
            "``make crossings`` was not run, so the macro benches at the crossings of supply,",
            "temperature and passives beyond the four corners are not given.",
        )
    config = read_toml(Path(root) / "bench" / "crossings.toml")
    corners = config.get("corner", [])
    for corner in corners:
        tied_vddd(corner, "bench/crossings.toml")
    drawn = any(cell.get("name") == "vco_core" and cell.get("layout") for cell in config.get("cell", []))
    core = "extracted core" if drawn else "schematic"
    corner_rows = [[corner["name"], PROCESSES.get(corner["process"], corner["process"]),
                    f"{corner['vdd']:.2f}", f"{corner['temp']}", PASSIVES.get(corner.get("res"))]
                   for corner in corners]

    rows = []
    for (crossing, rng), found in sorted(crossing_sweeps(path).items(), key=lambda item: (-item[0][1], item[0][0])):
        shown = []
        for name in SWEEP_FIGURES:
            cell = found["figures"].get(name)
            if cell is None:
                raise DatasheetError(f"{path}: {name} is missing at {crossing}, rng={rng}")
            shown.append("..".join(fmt(number(part, f"{path}, {crossing}, {name}")) for part in cell.split("..")))
        rows.append([crossing, "high" if rng else "low"] + shown + [", ".join(found["missed"]) or "none"])
    return lines + para(
        "The macro benches are repeated at the crossings of bench/crossings.toml, which",
        "cross process, supply and temperature beyond the four corners and set the",
        "passives against the process corner. The crossings are given in the following table.",
    ) + table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors, capacitors"], corner_rows) + para(
        "The sweep at each crossing is given in the following table, from ``make crossings``",
        f"on the {core}, with the specification's tuning rows that signoff finds missed there.",
        "These runs are not part of the sign-off. The crossing tables hold the tune and",
        "startup runs as well.",
    ) + table(["Crossing", "Range", "f at 0.3 V (GHz)", "f at 0.8 V (GHz)", "Kvco min (GHz/V)",
               "Kvco max (GHz/V)", "Rows missed"], rows)


# ------------------------------------------------------------------------------
# Model, layout and open items
# ------------------------------------------------------------------------------
def model_terms(run):
    terms = {}
    for folder in run_folders(run.spec_dir, "model"):
        if not folder.name.startswith("tt"):
            continue
        for log in sorted(folder.glob("*.log")):
            printed = read_printed(log)
            for name in printed:
                if re.fullmatch(r"pn_\w+_1m_dbc", name):
                    terms[name] = printed_figure(printed, name, log)
    if not terms:
        raise DatasheetError("the model bench prints no pn_*_1m_dbc term at tt")
    return terms


def phase_noise(run, doc):
    lines = section(8, "Phase noise")
    noise_rows = [row for row in run.specs if run.bench(row) == "model"]
    fit_rows = [row for row in run.specs if run.bench(row) == "model_fit"]
    measured = [row for row in noise_rows if run.rows_of(row)]
    if not measured:
        lines += para(
            "The phase noise at 1 MHz from 1.25 GHz is an estimate of the behavioural model.",
            f"It was {NOT_MEASURED}, so the following rows have no figure.",
        ) + not_measured_table(run, noise_rows)
    else:
        terms = model_terms(run)
        lines += para(
            "The phase noise at 1 MHz from 1.25 GHz is an estimate of the behavioural model,",
            f"not a transistor noise simulation. It is given in the following table, from {run.name}.",
        ) + run.row_table(measured) + para(
            "The estimate is built from the terms in the following table, from the model bench of the same run.",
        ) + table(["Term", "Estimate (dBc/Hz)"], [[name, f"{value:.1f}"] for name, value in sorted(terms.items())])
        plot = doc / "lf_tt.png"
        if plot.is_file():
            lines += figure(plot, "Estimated L(f) at tt, high range, Vctrl 0.55 V, from "
                                 "``make model RANGE=hi VCTRL=0.55 OFFSET=1e6`` (model note, section 5).")

    if fit_rows and all(run.rows_of(row) for row in fit_rows):
        lines += para(
            f"The model's agreement with the transistor benches is given in the following table, from {run.name}.",
        ) + run.row_table(fit_rows)
    elif fit_rows:
        lines += para(
            f"The model's agreement with the transistor benches was {NOT_MEASURED}.",
            "The row is given in the following table.",
        ) + not_measured_table(run, fit_rows)
    return lines


def stale_inputs(core_report, macro_report):
    core, macro = core_report.get("inputs", {}), macro_report.get("inputs", {})
    return sorted({os.path.normpath(name) for name in set(core) & set(macro) if core[name] != macro[name]})


def layout(run, build, doc):
    path = Path(build) / "signoff" / "core" / "report.json"
    report = read_json(path)
    name = f"the sign-off run of {CORE_RUN} ({read_verdict(report, path)}, {report_date(path)})"
    figures = report.get("figures", {})
    rows = [["Core area (bounding box)", f"{number(figures.get('vco_core.area_um2'), 'vco_core.area_um2'):.0f}",
             "um2"]]
    if "vco_core.wiring_fF" in figures:
        rows.append(["Extracted wiring capacitance",
                     f"{number(figures['vco_core.wiring_fF'], 'vco_core.wiring_fF'):.1f}", "fF"])
    checks = report.get("checks", {})
    for check, label in (("drc", "DRC"), ("lvs", "LVS")):
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{path} holds no {check} result")
        rows.append([label, checks[check]["status"], items[0]["text"]])
    starts = [item for item in checks.get("spec", {}).get("items", []) if item["name"] == "core_starts"]
    if not starts:
        raise DatasheetError(f"{path} holds no core_starts result")
    rows.append(["core_starts, both ranges, four corners", starts[0]["status"], "extracted core"])
    lines = section(9, "Layout") + para(
        "The core (ring and bank) is drawn by a script and extracted. The converter,",
        "buffer and divider have no layout yet.",
        f"The core's figures are given in the following table, from {name}.",
    ) + table(["Item", "Value", "Note"], rows)
    stale = stale_inputs(report, run.report)
    if stale:
        lines += para(
            f"Note that the core's run read other versions of {listing(stale)} than the macro's run,",
            "so the figures above may not belong to the core simulated in sections 4 to 6.",
            "Both runs must be repeated (``make signoff``) to align them.",
        )
    return lines + figure(
        need(doc / "vco_core_layout.png", "it is committed with the documents"),
        "The drawn core, from ``make layout`` and pictured by layout/picture.py.", width="70%")


def open_items(root):
    rows = []
    for line in need(Path(root) / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        item, _, reason = line.strip().partition(" ")
        rows.append([item, reason.strip()])
    return section(10, "Open items") + para(
        "The items on the sign-off's pending list are given in the following table, each with its reason.",
    ) + table(["Item", "Reason"], rows)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def read_toml(path):
    with need(path).open("rb") as handle:
        return tomllib.load(handle)


def load(root, build):
    macro_dir = Path(build) / "signoff" / "gusring"
    spec_dir = macro_dir / "spec"
    report_path = macro_dir / "report.json"
    report = read_json(report_path)
    return Run(
        limits=read_toml(Path(root) / "signoff" / "gusring.limits.toml"),
        report=report,
        values=read_values(spec_dir / "values.csv"),
        table_status=read_table_status(spec_dir / "table.md"),
        spec_dir=spec_dir,
        verdict=read_verdict(report, report_path),
        date=report_date(report_path),
        cells=read_toml(Path(root) / MACRO_RUN).get("library", {}).get("cells", []),
    )


def write(root, build, doc):
    root, build, doc = Path(root), Path(build), Path(doc)
    run = load(root, build)
    lines = header(run)
    lines += description()
    lines += pins(root)
    lines += operating_conditions(run)
    lines += electrical(run, doc)
    lines += power(run, build)
    lines += mismatch(run, doc)
    lines += crossings(run, root, build)
    lines += phase_noise(run, doc)
    lines += layout(run, build, doc)
    lines += open_items(root)

    # Plots are drawn only once every section has been read, so that a failed
    # run leaves the committed plots alone.
    for draw, *arguments in run.plots:
        draw(*arguments)
    out = doc / "datasheet.rst"
    out.write_text("\n".join(lines).rstrip() + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gusring.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--build", default="build")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    try:
        out = write(args.root, args.build, args.doc)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
