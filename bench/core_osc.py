# ==============================================================================
# core_osc.py - start-up figure of the core_osc bench
# ==============================================================================
"""Run after bench/core_osc.sp, in the project's root, with $SIGNOFF_DIR set.

Prints started = 1 when node 2 runs from under 20% to over 80% of VDD in each
of its last three cycles, and started = 0 when it does not. A missing or
damaged raw file exits non-zero without a figure, so the run is void.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gusring import measure, rawfile  # noqa: E402

SETTLED_FROM = 0.6
LAST_CYCLES = 3
LOW, HIGH = 0.2, 0.8


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("core_osc: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    try:
        data = rawfile.read(Path(folder) / "run.raw", ["v(n2)"])
        end = data["time"][-1]
        time, node = measure.window(data["time"], data["v(n2)"], SETTLED_FROM * end, end)
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"core_osc: {error}")

    # Peak and trough of each of the last cycles
    rises = measure.crossings(time, node, vdd / 2, "rise")
    if len(rises) <= LAST_CYCLES:
        print("started = 0")
        return
    peaks, troughs = [], []
    for start, stop in zip(rises[-LAST_CYCLES - 1:-1], rises[-LAST_CYCLES:]):
        inside = node[(time >= start) & (time < stop)]
        peaks.append(inside.max())
        troughs.append(inside.min())
    started = int(min(peaks) >= HIGH * vdd and max(troughs) <= LOW * vdd)
    print(f"f_ghz = {LAST_CYCLES / (rises[-1] - rises[-LAST_CYCLES - 1]) / 1e9:.6g}")
    print(f"peak_pct = {100 * min(peaks) / vdd:.4g}")
    print(f"trough_pct = {100 * max(troughs) / vdd:.4g}")
    print(f"started = {started}")


if __name__ == "__main__":
    main()
