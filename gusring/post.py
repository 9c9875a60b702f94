# ==============================================================================
# post.py - figures of the macro benches from their raw files
# ==============================================================================
"""Run after a bench deck, in the project's root, with $SIGNOFF_DIR set.

    python3 -m gusring.post startup | sweep | loopgain

Prints figures as `name = value`. Any missing or damaged input exits non-zero,
so the run is void rather than judged.
"""

import os
import sys
from pathlib import Path

import numpy as np

from gusring import measure, rawfile

BANDS_HZ = {0: (0.5e9, 1.05e9), 1: (0.95e9, 1.8e9)}
SWEEP_STEP_V = 0.025
SWEEP_FIRST_V = 0.3
SWEEP_LAST_V = 0.8
SETTLED_FROM = 0.6


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value in (None, ""):
        raise SystemExit(f"SIGNOFF_{name} is not set")
    return value


def run_folder():
    return Path(environment("DIR"))


def settled(data, names):
    """Time and the named vectors over the run's last 40%, after the bias settles."""
    end = data["time"][-1]
    windows = [measure.window(data["time"], data[name], SETTLED_FROM * end, end) for name in names]
    return (windows[0][0], *[values for _, values in windows])


def emit(name, value, digits=6):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


# ------------------------------------------------------------------------------
# Start-up: frequency and divide ratio after the supply ramp
# ------------------------------------------------------------------------------
def divide_ratio(time, clock, divided, clock_level, divided_level):
    """CKOUT rising edges per CKDIV2 period, counted between CKDIV2 rising edges."""
    clock_rises = measure.crossings(time, clock, clock_level, "rise")
    divided_rises = measure.crossings(time, divided, divided_level, "rise")
    if len(divided_rises) < 3:
        raise measure.MeasureError(f"CKDIV2 has {len(divided_rises)} rising edges")
    first, last = divided_rises[0], divided_rises[-1]
    count = np.count_nonzero((clock_rises >= first) & (clock_rises < last))
    return count / (len(divided_rises) - 1)


def startup():
    vdd = float(environment("VDD"))
    vddd = float(environment("VDDD"))
    data = rawfile.read(run_folder() / "run.raw", ["v(ckout)", "v(ckdiv2)"])
    time, clock, divided = settled(data, ["v(ckout)", "v(ckdiv2)"])
    emit("f_ghz", measure.frequency(time, clock, vdd / 2) / 1e9)
    emit("div_ratio", divide_ratio(time, clock, divided, vdd / 2, vddd / 2), 8)


# ------------------------------------------------------------------------------
# Sweep: frequency at each 25 mV Vctrl step, Kvco across the required band
# ------------------------------------------------------------------------------
def sweep_table(time, clock, control, vdd, settle=0.5):
    """(Vctrl, frequency) for each plateau of the stepped control source."""
    levels = np.round(control / SWEEP_STEP_V) * SWEEP_STEP_V
    table = []
    # the supply ramp passes through the levels below the first plateau
    for level in np.unique(levels[levels >= SWEEP_FIRST_V - 1e-6]):
        inside = np.nonzero(np.isclose(levels, level) & np.isclose(control, level, atol=1e-4))[0]
        if len(inside) < 4:
            raise measure.MeasureError(f"plateau at {level:.3f} V holds {len(inside)} samples")
        start, stop = time[inside[0]], time[inside[-1]]
        start += settle * (stop - start)
        span_time, span_clock = measure.window(time, clock, start, stop)
        table.append((float(level), measure.frequency(span_time, span_clock, vdd / 2)))
    return table


def sweep():
    vdd = float(environment("VDD"))
    rng = int(float(environment("RNG")))
    data = rawfile.read(run_folder() / "run.raw", ["v(ckout)", "v(vctrl_src)"])
    table = sweep_table(data["time"], data["v(ckout)"], data["v(vctrl_src)"], vdd)
    vctrl = np.array([row[0] for row in table])
    freq = np.array([row[1] for row in table])
    expected = np.arange(SWEEP_FIRST_V, SWEEP_LAST_V + SWEEP_STEP_V / 2, SWEEP_STEP_V)
    if len(vctrl) != len(expected) or not np.allclose(vctrl, expected):
        raise SystemExit(f"post: sweep plateaus {vctrl} are not every {SWEEP_STEP_V} V "
                         f"from {SWEEP_FIRST_V} to {SWEEP_LAST_V} V")
    with open(run_folder() / "sweep.csv", "w") as out:
        out.write("vctrl_v,f_ghz\n")
        for level, value in table:
            out.write(f"{level:.3f},{value / 1e9:.6f}\n")
    emit("f_0v30_ghz", freq[0] / 1e9)
    emit("f_0v80_ghz", freq[-1] / 1e9)
    low, high = measure.kvco_over_band(vctrl, freq, *BANDS_HZ[rng])
    emit("kvco_min_ghz_v", low / 1e9)
    emit("kvco_max_ghz_v", high / 1e9)


# ------------------------------------------------------------------------------
# Loop gain at the DC point, by Tian's double injection
# ------------------------------------------------------------------------------
def tian_return_ratio(voltage_run, current_run):
    """Return ratio T(f) from the two runs of a Tian probe.

    The probe is a 0 V source from the driving node x to the driven node y of
    the loop, with a current source into x. voltage_run has 1 V on the probe
    and no current, current_run 1 A and no voltage; each holds v(x) and the
    probe's current i(vprobe). T is positive and real for negative feedback.
    """
    v1, i1 = voltage_run["v(x)"], voltage_run["i(vprobe)"]
    v2, i2 = current_run["v(x)"], current_run["i(vprobe)"]
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


class NoCrossover(measure.MeasureError):
    pass


def phase_crossover(frequency, ratio):
    """|T| where the phase of T, zero at low frequency, reaches -180 degrees.

    An odd ring is negative feedback at DC, so T starts positive and real, and
    the ring can oscillate where T has turned to -1 times a real gain.
    """
    phase = np.unwrap(np.angle(ratio))
    if abs(phase[0]) > np.pi / 2:
        raise NoCrossover("loop is not negative feedback at the lowest frequency")
    crossing = np.nonzero((np.abs(phase[:-1]) < np.pi) & (np.abs(phase[1:]) >= np.pi))[0]
    if len(crossing) == 0:
        raise NoCrossover("loop phase never turns through 180 degrees")
    index = crossing[0]
    fraction = (np.pi - abs(phase[index])) / (abs(phase[index + 1]) - abs(phase[index]))
    magnitude = np.abs(ratio[index]) + fraction * (np.abs(ratio[index + 1]) - np.abs(ratio[index]))
    crossover = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    return float(magnitude), float(crossover)


def loopgain():
    names = ["v(x)", "i(vprobe)"]
    voltage_run = rawfile.read(run_folder() / "probe_voltage.raw", names)
    current_run = rawfile.read(run_folder() / "probe_current.raw", names)
    frequency = np.real(voltage_run["frequency"])
    ratio = tian_return_ratio(voltage_run, current_run)
    try:
        magnitude, crossover = phase_crossover(frequency, ratio)
    except NoCrossover as error:
        # A loop with no phase crossover, or a latch, has no oscillation
        # condition at all, so the gain it offers there is taken as zero.
        print(f"post: {error} between {frequency[0]:g} and {frequency[-1]:g} Hz; "
              "the ring cannot oscillate from its DC point", file=sys.stderr)
        emit("gain_vv", 0.0)
        emit("gain_dc_vv", float(np.real(ratio[0])))
        return
    emit("gain_vv", magnitude)
    emit("crossover_ghz", crossover / 1e9)
    emit("gain_dc_vv", float(np.abs(ratio[0])))


COMMANDS = {"startup": startup, "sweep": sweep, "loopgain": loopgain}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m gusring.post {'|'.join(COMMANDS)}")
    try:
        COMMANDS[argv[1]]()
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"post: {error}")


if __name__ == "__main__":
    main(sys.argv)
