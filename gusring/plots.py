# ==============================================================================
# plots.py - waveform and sweep plots of the macro benches
# ==============================================================================
"""python3 -m gusring.plots wave RUN_FOLDER OUT.png
python3 -m gusring.plots sweep RUN_FOLDER RNG OUT_STEM
python3 -m gusring.plots noise RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gusring import rawfile
from gusring.post import BANDS_HZ

CORNERS = ("tt", "ss_lv_cold", "ss_hv_cold", "ff_lv_hot")


def last_point(folder):
    csvs = sorted(Path(folder).glob("spec/tune/*/tune.csv"))
    if len(csvs) != 1:
        raise SystemExit(f"plots: expected one tune run under {folder}, found {len(csvs)}")
    run = csvs[0].parent
    points = sorted(run.glob("point*.raw"), key=lambda path: int(path.stem[5:]))
    if not points:
        raise SystemExit(f"plots: no tune points in {run}")
    return points[-1]


def wave(folder, out):
    data = rawfile.read(last_point(folder), ["v(ckout)"])
    time = data["time"]
    end = time[-1]
    keep = time >= end - 5e-9
    figure, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.plot((time[keep] - time[keep][0]) * 1e9, data["v(ckout)"][keep], lw=1.2)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("CKOUT (V)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def sweep(folder, rng, stem):
    tables = {}
    for corner in CORNERS:
        found = sorted(Path(folder).glob(f"spec/sweep/{corner}*/sweep.csv"))
        if len(found) != 1:
            raise SystemExit(f"plots: expected one sweep of {corner} under {folder}")
        tables[corner] = np.loadtxt(found[0], delimiter=",", skiprows=1)
    vctrl = tables["tt"][:, 0]
    with open(f"{stem}.csv", "w") as out:
        out.write("vctrl_v," + ",".join(f"f_{c}_ghz,kvco_{c}_ghz_v" for c in CORNERS) + "\n")
        for index, level in enumerate(vctrl):
            cells = [f"{level:.3f}"]
            for corner in CORNERS:
                table = tables[corner]
                slope = np.gradient(table[:, 1], table[:, 0])
                cells += [f"{table[index, 1]:.5f}", f"{slope[index]:.4f}"]
            out.write(",".join(cells) + "\n")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in CORNERS:
        table = tables[corner]
        top.plot(table[:, 0], table[:, 1], marker=".", label=corner)
        middle = (table[1:, 0] + table[:-1, 0]) / 2
        bottom.plot(middle, np.diff(table[:, 1]) / np.diff(table[:, 0]), marker=".", label=corner)
    low, high = (edge / 1e9 for edge in BANDS_HZ[int(rng)])
    top.axhspan(low, high, color="0.9", zorder=0)
    top.set_ylabel("frequency (GHz)")
    bottom.axhline(8.0, color="0.5", ls="--", lw=1)
    bottom.set_ylabel("Kvco (GHz/V)")
    bottom.set_xlabel("Vctrl (V)")
    top.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(f"{stem}.png")
    print(f"wrote {stem}.csv and {stem}.png")


def model_run(folder):
    found = sorted(Path(folder).glob("spec/model/*/model_point.csv"))
    if len(found) != 1:
        raise SystemExit(f"plots: expected one model point under {folder}, found {len(found)}")
    return found[0].parent


def noise(folder, out):
    """Estimated L(f) of the model at its point, both terms and their sum."""
    run = model_run(folder)
    point = np.genfromtxt(run / "model_point.csv", delimiter=",", names=True, dtype=None,
                          encoding="utf-8")
    data = np.genfromtxt(run / "model_pn.csv", delimiter=",", names=True)
    if data.size < 2 or not np.all(np.isfinite(data["total_dbc"])):
        raise SystemExit(f"plots: {run / 'model_pn.csv'} holds no usable spectrum")
    band = "high" if int(point["rng"]) else "low"
    offset = float(point["offset_hz"])
    print(f"model at {point['corner']}, {band} range, Vctrl {float(point['vctrl_v']):.3f} V")
    print(f"  frequency               {float(point['f_ghz']):.4f} GHz")
    print(f"  Kvco                    {float(point['kvco_ghz_v']):.3f} GHz/V")
    spoken = f"{offset / 1e6:g} MHz" if offset >= 1e6 else f"{offset / 1e3:g} kHz"
    print(f"  L({spoken}), estimate from .noise at fixed bias")
    print(f"    ring term (ISF)       {float(point['ring_dbc']):.1f} dBc/Hz")
    print(f"    bias term (FM)        {float(point['bias_dbc']):.1f} dBc/Hz")
    print(f"    sum                   {float(point['total_dbc']):.1f} dBc/Hz")

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    axes.semilogx(data["offset_hz"], data["total_dbc"], "k-", label="sum")
    axes.semilogx(data["offset_hz"], data["ring_dbc"], "b--", label="ring term (ISF)")
    axes.semilogx(data["offset_hz"], data["bias_dbc"], "r--", label="bias term (FM)")
    axes.set_xlim(1e4, 1e8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f), estimate (dBc/Hz)")
    axes.set_title(f"Model, {point['corner']}, {band} range, {float(point['f_ghz']):.3f} GHz",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")


def main(argv):
    if len(argv) == 4 and argv[1] == "wave":
        wave(argv[2], argv[3])
    elif len(argv) == 5 and argv[1] == "sweep":
        sweep(argv[2], argv[3], argv[4])
    elif len(argv) == 4 and argv[1] == "noise":
        noise(argv[2], argv[3])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
