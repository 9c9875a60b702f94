# ==============================================================================
# measure.py - frequency, duty, swing and Kvco of clock waveforms
# ==============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "rise":
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    fraction = value[hits] / (value[hits] - value[hits + 1])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return time[keep], np.asarray(value, dtype=float)[keep]


def frequency(time, value, level, min_cycles=3):
    """Mean frequency from the rising crossings of one window."""
    rises = crossings(time, value, level, "rise")
    if len(rises) < min_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, at least {min_cycles + 1} needed")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(time, value, level, min_cycles=3):
    """High time over period, averaged over whole cycles that start on a rising edge."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < min_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, at least {min_cycles + 1} needed")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"cycle at {start:g} s has {len(inside)} falling edges")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def swing(time, value, level, min_cycles=3):
    """Mean of each cycle's peak less its trough, cycles taken between rising edges."""
    rises = crossings(time, value, level, "rise")
    if len(rises) < min_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, at least {min_cycles + 1} needed")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    spans = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = value[(time >= start) & (time < stop)]
        spans.append(inside.max() - inside.min())
    return float(np.mean(spans))


def mean_over_cycles(time, value, signal, level):
    """Mean of value over the whole cycles of signal (average supply current)."""
    rises = crossings(time, signal, level, "rise")
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges to average over")
    start, stop = rises[0], rises[-1]
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, value)))


def kvco_over_band(vctrl, freq, band_low, band_high):
    """Least and greatest slope of the steps whose span overlaps the band.

    A step from (v0, f0) to (v1, f1) counts where the interval between f0 and f1
    overlaps [band_low, band_high], so a plateau below the band is left out.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if len(vctrl) != len(freq) or len(vctrl) < 2:
        raise MeasureError("need two or more (vctrl, frequency) points of equal count")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("Vctrl steps must rise")
    slopes = []
    for index in range(len(vctrl) - 1):
        low = min(freq[index], freq[index + 1])
        high = max(freq[index], freq[index + 1])
        if high >= band_low and low <= band_high:
            slopes.append((freq[index + 1] - freq[index]) / (vctrl[index + 1] - vctrl[index]))
    if not slopes:
        raise MeasureError(f"no step overlaps the band {band_low:g} to {band_high:g}")
    return min(slopes), max(slopes)


def worst(values, sense):
    """The worst (corner, value) of {corner: value}: sense 'max' takes the largest."""
    if not values:
        raise MeasureError("no corners to pick from")
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense!r}")
    pick = max if sense == "max" else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
