# ==============================================================================
# crossings.py - tables of the block benches at the crossings
# ==============================================================================
"""python3 -m gusring.crossings LOG [LOG ...] > TABLE.rst

Reads what `signoff sim` printed for each bench and corner and writes one
table a bench, a column a run. A run that printed an error is kept as a
column of its own with the error in place of figures. Where signoff shortened
a long line, the row not_shown counts the figures that it left out; they
stay in the run's own log.
"""

import re
import sys
from collections import OrderedDict

RESULT = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<run>[A-Za-z_]\w*(?: [\w.]+=[^\s:]+)*): (?P<body>.*)$")
MORE = re.compile(r"^(?P<last>.*) and (?P<count>\d+) more$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>[-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?|nan|inf)$")


class CrossingsError(Exception):
    pass


def parse(lines):
    """Bench name to an ordered map of run label to figures, or to an error string."""
    tables = OrderedDict()
    for line in lines:
        line = line.rstrip("\n")
        match = RESULT.match(line)
        if not match:
            continue
        bench, run, body = match["bench"], match["run"], match["body"]
        items = body.split(", ")
        figures = OrderedDict()
        # signoff shortens a long line, and the figures it left out are counted
        more = MORE.match(items[-1])
        if more:
            items[-1] = more["last"]
        for item in items:
            figure = FIGURE.match(item.strip())
            if not figure:
                figures = None
                break
            figures[figure["name"]] = figure["value"]
        if figures is not None and more:
            figures["not_shown"] = more["count"]
        tables.setdefault(bench, OrderedDict())[run] = figures if figures is not None else body
    if not tables:
        raise CrossingsError("no bench result was found")
    return tables


def short(value):
    """Four significant figures, ranges kept as ranges."""
    parts = value.split("..")
    try:
        return "..".join(f"{float(part):.4g}" for part in parts)
    except ValueError as error:
        raise CrossingsError(f"figure {value!r} is not a number") from error


def render(tables, keep=None):
    out = []
    for bench, runs in tables.items():
        labels = list(runs)
        names = []
        for figures in runs.values():
            if isinstance(figures, dict):
                names += [name for name in figures if name not in names and (keep is None or name in keep)]
        out.append(bench)
        out.append("-" * len(bench))
        out.append("")
        header = ["figure"] + labels
        rows = [[name] + [short(runs[label][name]) if isinstance(runs[label], dict) and name in runs[label]
                          else "-" for label in labels] for name in names]
        errors = [label for label in labels if not isinstance(runs[label], dict)]
        if errors:
            rows.append(["error"] + ["yes" if label in errors else "" for label in labels])
        widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
        rule = "  ".join("=" * width for width in widths)
        line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
        out += [rule, line(header), rule] + [line(row) for row in rows]
        out += [rule, ""]
        for label in errors:
            out.append(f"{label}: {runs[label][:300]}")
        if errors:
            out.append("")
    return "\n".join(out)


def main(paths):
    lines = []
    for path in paths:
        with open(path) as handle:
            lines += handle.readlines()
    print(render(parse(lines)))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1:])
    except CrossingsError as error:
        raise SystemExit(f"crossings: {error}")
