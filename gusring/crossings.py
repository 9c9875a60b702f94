# ==============================================================================
# crossings.py - tables of the benches at the crossings
# ==============================================================================
"""python3 -m gusring.crossings LIMITS LOG [LOG ...] > TABLE.rst

Reads what `signoff sim` printed and writes one table for each bench and set
of conditions, with a column for each corner. A figure that a row of LIMITS
judges is shown with that row's limit and with signoff's own verdict from its
row line. A row line is kept only where the row's conditions (its `at`) are
exactly the run's, because signoff judges every row of a bench at whatever
conditions the run was given. A macro run must therefore be one call of
`signoff sim`, so that each row line belongs to one run; a line that sums up
several runs is refused.

A run that printed an error, a log with no result, and a row that signoff
did not find met at a run where it applies are listed, and the command then
exits non-zero after writing the tables.
"""

import math
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

RESULT = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<run>[A-Za-z_]\w*(?: [\w.]+=[^\s:]+)*): (?P<body>.*)$")
MORE = re.compile(r"^(?P<last>.*) and (?P<count>\d+) more$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>[-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?|nan|inf)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<rest>.*)$")
JUDGED = re.compile(r"^(?P<verdict>met|missed)(?: on the [\w ]+)?: (?P<value>[-+0-9.eE]+|nan|inf)"
                    r"(?: [^\s(]+)? \([^)]*\) at (?P<run>\w+(?: [\w.]+=[^\s;]+)*)(?P<summary>;.*)?$")
UNMEASURED = re.compile(r"^not measured: 1 of 1 runs gave no value: at (?P<run>\w+(?: [\w.]+=[^\s,]+)*), .*$")

# The tune bench prints f_found_ghz and the figures after it only where the
# target lies between the frequencies at Vctrl 0.3 and 0.8 V.
TUNE_FOUND = "f_found_ghz"
TUNE_FIGURES = ["vctrl_v", "search_points", TUNE_FOUND, "swing_pct", "duty_pct", "power_uw", "power_vddd_uw"]


class CrossingsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs and their conditions
# ------------------------------------------------------------------------------
def split_run(label):
    """Corner and conditions of a run label such as 'tt_lv rng=1.0 vctrl=vdd'."""
    corner, *pairs = label.split()
    return corner, " ".join(pairs)


def conditions(text):
    pairs = OrderedDict()
    for pair in text.split():
        key, _, value = pair.partition("=")
        pairs[key] = value
    return pairs


def same_value(run_value, row_value):
    try:
        return math.isclose(float(run_value), float(row_value), rel_tol=1e-9)
    except ValueError:
        return str(run_value) == str(row_value)


def row_applies(row_at, run_at):
    """True when the row sets exactly the run's parameters, each to a value it lists."""
    if set(row_at) != set(run_at):
        return False
    for key, allowed in row_at.items():
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if not any(same_value(run_at[key], value) for value in allowed):
            return False
    return True


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
def read_limits(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = OrderedDict()
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    if not rows:
        raise CrossingsError(f"{path} holds no [[spec]] row")
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    if spec.get("unit"):
        text += f" {spec['unit']}"
    if spec.get("corners"):
        text += f" (set at {', '.join(spec['corners'])})"
    return text


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def parse_figures(body):
    """Figures of a result body, or None where the body is an error message."""
    items = body.split(", ")
    more = MORE.match(items[-1])
    if more:
        items[-1] = more["last"]
    figures = OrderedDict()
    for item in items:
        figure = FIGURE.match(item.strip())
        if not figure:
            return None
        figures[figure["name"]] = figure["value"]
    if more:
        figures["not_shown"] = more["count"]
    return figures


def parse(lines, limits=None):
    """(bench, conditions) to corner to a run: figures or error, and row verdicts."""
    tables = OrderedDict()
    verdicts = []
    for line in lines:
        line = line.rstrip("\n")
        row = ROW.match(line)
        if row:
            verdicts.append((row["name"], row["rest"], line))
            continue
        match = RESULT.match(line)
        if not match:
            continue
        corner, where = split_run(match["run"])
        figures = parse_figures(match["body"])
        run = {"figures": figures, "error": None if figures is not None else match["body"], "rows": OrderedDict()}
        tables.setdefault((match["bench"], where), OrderedDict())[corner] = run
    if not tables:
        raise CrossingsError("no bench result was found")

    for name, rest, line in verdicts:
        judged = JUDGED.match(rest)
        unmeasured = UNMEASURED.match(rest)
        if judged and judged["summary"]:
            raise CrossingsError(f"row line sums up several runs, so it is no run's own: {line}")
        if not judged and not unmeasured:
            raise CrossingsError(f"row line not understood: {line}")
        corner, where = split_run((judged or unmeasured)["run"])
        if limits is None or name not in limits:
            raise CrossingsError(f"row {name} is not in the limits")
        if not row_applies(limits[name].get("at", {}), conditions(where)):
            continue
        bench = limits[name]["figure"].split(".")[0]
        run = tables.get((bench, where), {}).get(corner)
        if run is None:
            raise CrossingsError(f"row line without its run's result: {line}")
        if judged:
            run["rows"][name] = (judged["verdict"], judged["value"])
        else:
            run["rows"][name] = ("not measured", None)
    return tables


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def short(value):
    """Four significant figures, ranges kept as ranges."""
    parts = value.split("..")
    try:
        return "..".join(f"{float(part):.4g}" for part in parts)
    except ValueError as error:
        raise CrossingsError(f"figure {value!r} is not a number") from error


def worst(spec, values):
    """The value nearest the row's bound: least for a minimum, greatest for a
    maximum, and both ends where the row has both."""
    numbers = [float(value) for value in values if value is not None]
    if not numbers:
        return "-"
    if "min" in spec and "max" in spec:
        return f"{min(numbers):.4g}..{max(numbers):.4g}"
    if "min" in spec:
        return f"{min(numbers):.4g}"
    return f"{max(numbers):.4g}"


def unreached(bench, run):
    return bench == "tune" and run["figures"] is not None and TUNE_FOUND not in run["figures"]


def table_rows(bench, runs, limits):
    corners = list(runs)
    names = list(TUNE_FIGURES) if bench == "tune" else []
    for run in runs.values():
        if run["figures"] is not None:
            names += [name for name in run["figures"] if name not in names]

    rows = []
    if bench == "tune":
        rows.append(["target reached", ""]
                    + ["error" if run["figures"] is None else "no" if unreached(bench, run) else "yes"
                       for run in runs.values()] + [""])
    for name in names:
        cells = []
        for run in runs.values():
            if run["figures"] is not None and name in run["figures"]:
                cells.append(short(run["figures"][name]))
            else:
                cells.append("not reached" if unreached(bench, run) else "-")
        rows.append([name, ""] + cells + [""])

    judged = []
    for run in runs.values():
        judged += [name for name in run["rows"] if name not in judged]
    for name in judged:
        spec = limits[name]
        cells, values = [], []
        for run in runs.values():
            verdict, value = run["rows"].get(name, ("-", None))
            values.append(value)
            if value is None:
                cells.append("not reached" if unreached(bench, run) and verdict != "-" else verdict)
            else:
                cells.append(f"{short(value)} {verdict}")
        rows.append([f"{name} ({spec['figure'].split('.', 1)[1]})", limit_text(spec)] + cells
                    + [worst(spec, values)])
    header = ["figure", "limit"] + corners + ["worst"]
    return header, rows


def render(tables, limits=None):
    out = []
    for (bench, where), runs in tables.items():
        title = f"{bench}, {where}" if where else bench
        header, rows = table_rows(bench, runs, limits or {})
        errors = [corner for corner, run in runs.items() if run["error"] is not None]
        if errors:
            rows.append(["error", ""] + ["yes" if corner in errors else "" for corner in runs] + [""])
        widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
        rule = "  ".join("=" * width for width in widths)
        line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
        out += [title, "-" * len(title), "", rule, line(header), rule] + [line(row) for row in rows]
        out += [rule, ""]
        for corner in errors:
            out.append(f"{corner}: {runs[corner]['error'][:300]}")
        if errors:
            out.append("")
        missing = [corner for corner, run in runs.items() if unreached(bench, run)]
        if missing:
            out.append(f"The target frequency lies outside the frequencies at Vctrl 0.3 and 0.8 V at: "
                       f"{', '.join(missing)}. No duty, swing or power is measured there.")
            out.append("")
    return "\n".join(out)


def failed(tables):
    return [f"{bench} {corner} {where}".strip() for (bench, where), runs in tables.items()
            for corner, run in runs.items() if run["error"] is not None]


def missed(tables):
    """Rows that signoff did not find met, at the runs where they apply."""
    return [f"{name} at {corner} {where}".strip() for (bench, where), runs in tables.items()
            for corner, run in runs.items() for name, (verdict, _) in run["rows"].items()
            if verdict != "met"]


def main(arguments):
    limits = read_limits(arguments[0])
    lines, empty = [], []
    for path in arguments[1:]:
        text = Path(path).read_text().splitlines()
        if not any(RESULT.match(line) for line in text):
            empty.append(path)
        lines += text
    tables = parse(lines, limits)
    print(render(tables, limits))
    status = 0
    for path in empty:
        print(f"{path}: no bench result; the run did not finish")
        status = 1
    if failed(tables):
        status = 1
    rows = missed(tables)
    if rows:
        print(f"Rows not met: {'; '.join(rows)}.")
        status = 1
    return status


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingsError, OSError) as error:
        raise SystemExit(f"crossings: {error}")
