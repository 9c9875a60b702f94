# ==============================================================================
# model.py - behavioural model of the gusring VCO
# ==============================================================================
"""f(Vctrl, RNG) = 1 / sum over positions k of (tpLH_k + tpHL_k)

Every delay is read from its position's own table against the stage current
that sets it. Vctrl gives IIN through the converter's table, and IIN gives
the stage currents through the bank's ratios. Phase noise is the sum of a
ring term, from each position's noise at its switching bias through a
triangular ISF, and a bias term, the stage currents' noise taken as FM.
ngspice has no periodic noise analysis, so both terms are estimates.
"""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

STAGE_CURRENTS = ("load", "psource", "nsource")

# Plausible magnitudes, to refuse a table read with its columns swapped
CURRENT_SPAN = (1e-8, 1e-2)
DELAY_SPAN = (1e-13, 1e-7)


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
class Curve:
    """Monotone cubic through a table whose abscissa strictly ascends.

    shape "loglog" interpolates log y against log x, for delays against
    current. A query outside the table raises TableError.
    """

    def __init__(self, x, y, name, shape="loglog"):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
            raise TableError(f"{name}: needs three or more rows of equal length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise TableError(f"{name}: holds NaN or infinity")
        if np.any(np.diff(x) <= 0):
            raise TableError(f"{name}: abscissa does not strictly ascend")
        if shape == "loglog":
            if np.any(x <= 0) or np.any(y <= 0):
                raise TableError(f"{name}: log table holds a value at or below zero")
            self._spline = PchipInterpolator(np.log(x), np.log(y))
        elif shape == "linear":
            self._spline = PchipInterpolator(x, y)
        else:
            raise ValueError(f"unknown shape {shape!r}")
        self.x, self.y, self.name, self.shape = x, y, name, shape

    def __call__(self, value):
        value = float(value)
        span = 1e-9 * (self.x[-1] - self.x[0])
        if not self.x[0] - span <= value <= self.x[-1] + span:
            raise TableError(f"{self.name}: {value:g} lies outside "
                             f"{self.x[0]:g} to {self.x[-1]:g}")
        value = min(max(value, self.x[0]), self.x[-1])
        if self.shape == "loglog":
            return float(np.exp(self._spline(np.log(value))))
        return float(self._spline(value))


def check_span(values, span, what, name):
    values = np.asarray(values, dtype=float)
    if np.any(values < span[0]) or np.any(values > span[1]):
        raise TableError(f"{name}: {what} outside {span[0]:g} to {span[1]:g}; "
                         "columns swapped or in the wrong unit")


class Position:
    """One ring position: tpLH against the current that charges its output,
    tpHL against the current that discharges it, and the edge times."""

    def __init__(self, name, rise_on, fall_on, tplh, tphl, rise_time, fall_time):
        self.name, self.rise_on, self.fall_on = name, rise_on, fall_on
        self.tplh, self.tphl = tplh, tphl
        self.rise_time, self.fall_time = rise_time, fall_time

    @classmethod
    def from_table(cls, name, rise_on, fall_on, rise_current, tplh, rise_time,
                   fall_current, tphl, fall_time):
        for current, delays, edge in ((rise_current, tplh, "tpLH"), (fall_current, tphl, "tpHL")):
            check_span(current, CURRENT_SPAN, "current", f"{name} {edge}")
            check_span(delays, DELAY_SPAN, "delay", f"{name} {edge}")
        return cls(name, rise_on, fall_on,
                   Curve(rise_current, tplh, f"{name} tpLH"),
                   Curve(fall_current, tphl, f"{name} tpHL"),
                   Curve(rise_current, rise_time, f"{name} rise time"),
                   Curve(fall_current, fall_time, f"{name} fall time"))

    def delay(self, currents):
        return self.tplh(currents[self.rise_on]) + self.tphl(currents[self.fall_on])


class Ring:
    def __init__(self, positions):
        if len(positions) % 2 != 1:
            raise TableError("a ring needs an odd number of positions")
        self.positions = positions

    def period(self, currents):
        return sum(position.delay(currents) for position in self.positions)


# ------------------------------------------------------------------------------
# One range: converter, bank and ring
# ------------------------------------------------------------------------------
class Range:
    def __init__(self, converter, ratios, ring, bias=None):
        if np.any(np.diff(converter.y) < 0):
            raise TableError("converter: IIN falls as Vctrl rises; columns swapped?")
        check_span(converter.y, CURRENT_SPAN, "IIN", "converter")
        self.converter, self.ratios, self.ring = converter, ratios, ring
        self.bias = bias or {}

    def currents(self, vctrl):
        iin = self.converter(vctrl)
        return {kind: self.ratios[kind](iin) * iin for kind in self.ratios}

    def frequency(self, vctrl):
        return 1.0 / self.ring.period(self.currents(vctrl))

    def kvco(self, vctrl, step=2e-3):
        low = max(vctrl - step, self.converter.x[0])
        high = min(vctrl + step, self.converter.x[-1])
        return (self.frequency(high) - self.frequency(low)) / (high - low)

    def alphas(self, vctrl, step=1e-3):
        """d ln f / d ln I for each stage current, the others held."""
        base = self.currents(vctrl)
        result = {}
        for kind in base:
            periods = []
            for scale in (1 - step, 1 + step):
                moved = dict(base)
                moved[kind] = base[kind] * scale
                periods.append(self.ring.period(moved))
            result[kind] = -(np.log(periods[1]) - np.log(periods[0])) / (
                np.log(1 + step) - np.log(1 - step))
        return result

    def vctrl_for(self, target):
        low, high = self.converter.x[0], self.converter.x[-1]
        if not self.frequency(low) <= target <= self.frequency(high):
            raise TableError(f"{target:g} Hz lies outside the range's "
                             f"{self.frequency(low):g} to {self.frequency(high):g} Hz")
        return brentq(lambda vctrl: self.frequency(vctrl) - target, low, high, xtol=1e-7)


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------
def fm_phase_noise(offset, carrier, relative_psd):
    """L(fm) in 1/Hz of a relative frequency noise S_y (1/Hz)."""
    return (carrier / np.asarray(offset, dtype=float)) ** 2 * np.asarray(relative_psd) / 2


def triangular_isf(rise_phase, fall_phase):
    """Mean and mean square of a node's ISF, normalised to q_max.

    Each edge holds a triangle whose base is the edge's full-swing time in
    radians and whose peak is the node's inverse normalised slope, the same
    number. The rising edge's triangle is positive and the falling edge's
    negative.
    """
    mean = (rise_phase ** 2 - fall_phase ** 2) / (4 * np.pi)
    mean_square = (rise_phase ** 3 + fall_phase ** 3) / (6 * np.pi)
    return mean, mean_square


def isf_phase_noise(offset, carrier, capacitance, swing, rise_time, fall_time,
                    noise_at_offset, white_noise):
    """L(fm) in 1/Hz of one node (Hajimiri and Lee's ISF relation).

    Noise near DC reaches the phase through the ISF's mean, and white noise
    through its mean square. noise_at_offset and white_noise are one-sided
    current densities in A^2/Hz.
    """
    offset = np.asarray(offset, dtype=float)
    omega = 2 * np.pi * carrier
    mean, mean_square = triangular_isf(omega * rise_time, omega * fall_time)
    charge = capacitance * swing
    density = mean ** 2 * np.asarray(noise_at_offset) + (mean_square - mean ** 2) * white_noise
    return density / (2 * charge ** 2 * (2 * np.pi * offset) ** 2)


def dbc(value):
    value = np.asarray(value, dtype=float)
    if np.any(value <= 0) or not np.all(np.isfinite(value)):
        raise TableError("phase noise must be positive and finite")
    return 10 * np.log10(value)
