# ==============================================================================
# rawcases.py - writes the raw files that the reader tests use
# ==============================================================================
"""Small ngspice-format raw files, written by the tests into a scratch folder.

The layout follows the files that ngspice 45 writes with `write` (header lines,
a tab-indented variable list, then little-endian doubles point by point).
"""

import numpy as np


def clock(period=0.8e-9, duty=0.4, edge=30e-12, cycles=12, step=2e-12, high=1.2):
    """A trapezoid clock of known period and duty, starting low."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time, period)
    rise_end = edge
    fall_start = duty * period
    value = np.where(phase < rise_end, phase / edge,
                     np.where(phase < fall_start, 1.0,
                              np.where(phase < fall_start + edge,
                                       1.0 - (phase - fall_start) / edge, 0.0)))
    # level crossings at half swing sit edge/2 after each corner, so the duty
    # measured at VDD/2 is exactly duty
    return time, high * value


def header(names, points, flags="real", kind="Binary"):
    lines = ["Title: * rawcases", "Date: none", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        unit = "time" if index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{unit}")
    lines.append(f"{kind}:")
    return ("\n".join(lines) + "\n").encode("ascii")


def write_binary(path, names, columns):
    table = np.column_stack(columns).astype("<f8")
    path.write_bytes(header(names, table.shape[0]) + table.tobytes())
    return path


def write_ascii(path, names, columns):
    table = np.column_stack(columns)
    body = []
    for index, row in enumerate(table):
        body.append(f"{index}\t{row[0]:.15e}")
        body.extend(f"\t{value:.15e}" for value in row[1:])
    path.write_bytes(header(names, table.shape[0], kind="Values") + ("\n".join(body) + "\n").encode())
    return path


def write_truncated(path, names, columns):
    write_binary(path, names, columns)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 1000])
    return path


def write_garbled(path, names, columns):
    write_binary(path, names, columns)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"No. Points:", b"No. Pnts;", 1))
    return path
