# ==============================================================================
# test_post.py - tests of the macro bench figures
# ==============================================================================

import numpy as np
import pytest

import rawcases
from gusring import measure, post


# ------------------------------------------------------------------------------
# Loop gain by Tian's probe
# ------------------------------------------------------------------------------
def probe_runs(forward, out_impedance, in_impedance, reverse=0.0):
    """v(x) and i(vprobe) of a loop broken by a Tian probe, solved per point.

    The loop drives node x from node y through a source forward * v(y) behind
    out_impedance, node y is loaded by in_impedance, and reverse couples x
    back into y as a conductance, so the loop is not unilateral.
    """
    runs = []
    for probe_volts, injected in ((1.0, 0.0), (0.0, 1.0)):
        vx = np.empty(len(forward), dtype=complex)
        current = np.empty(len(forward), dtype=complex)
        for index in range(len(forward)):
            # unknowns v(x), v(y), i through the probe from x to y
            matrix = np.array([
                [1, -1, 0],
                [-1 / out_impedance[index] - reverse, forward[index] / out_impedance[index] + reverse, -1],
                [reverse, -1 / in_impedance[index] - reverse, 1],
            ], dtype=complex)
            vector = np.array([probe_volts, -injected, 0], dtype=complex)
            vx[index], _, current[index] = np.linalg.solve(matrix, vector)
        runs.append({"v(x)": vx, "i(vprobe)": current})
    return runs


def test_tian_ratio_of_known_loop():
    frequency = np.logspace(7, 11, 801)
    forward = -(3.0 / (1 + 1j * frequency / 1e9)) ** 5
    resistance = np.full(len(frequency), 1e3, dtype=complex)
    first, second = probe_runs(forward, resistance, 3 * resistance)
    ratio = post.tian_return_ratio(first, second)
    assert np.allclose(ratio, -forward * 0.75, rtol=1e-9)
    magnitude, crossover = post.phase_crossover(frequency, ratio)
    tangent = np.tan(np.pi / 5)
    assert crossover == pytest.approx(1e9 * tangent, rel=5e-3)
    assert magnitude == pytest.approx(0.75 * (3.0 * np.cos(np.pi / 5)) ** 5, rel=5e-3)


def test_tian_ratio_with_reverse_coupling_stays_finite():
    frequency = np.logspace(7, 11, 201)
    forward = -(3.0 / (1 + 1j * frequency / 1e9)) ** 5
    resistance = np.full(len(frequency), 1e3, dtype=complex)
    first, second = probe_runs(forward, resistance, 3 * resistance, reverse=1e-5)
    ratio = post.tian_return_ratio(first, second)
    assert np.all(np.isfinite(ratio))
    assert np.abs(ratio[0]) == pytest.approx(np.abs(forward[0]) * 0.75, rel=0.05)


def test_weak_loop_reads_below_one():
    frequency = np.logspace(7, 11, 801)
    forward = -(1.1 / (1 + 1j * frequency / 1e9)) ** 5
    resistance = np.full(len(frequency), 1e3, dtype=complex)
    first, second = probe_runs(forward, resistance, 1e6 * resistance)
    magnitude, _ = post.phase_crossover(frequency, post.tian_return_ratio(first, second))
    assert magnitude == pytest.approx((1.1 * np.cos(np.pi / 5)) ** 5, rel=5e-3)
    assert magnitude < 1


def test_loop_that_never_turns_fails():
    frequency = np.logspace(7, 8, 50)
    with pytest.raises(post.NoCrossover):
        post.phase_crossover(frequency, np.full(50, 5.0 + 0j))
    with pytest.raises(post.NoCrossover, match="not negative feedback"):
        post.phase_crossover(frequency, np.full(50, -5.0 + 0j))


# ------------------------------------------------------------------------------
# Divide ratio and sweep plateaus
# ------------------------------------------------------------------------------
def test_divide_ratio_of_true_and_missing_toggles():
    time, clock = rawcases.clock(period=1e-9, duty=0.5, cycles=40, step=5e-12)
    _, divided = rawcases.clock(period=2e-9, duty=0.5, cycles=20, step=5e-12)
    assert post.divide_ratio(time, clock, divided, 0.6, 0.6) == pytest.approx(2.0)
    _, slow = rawcases.clock(period=3e-9, duty=0.5, cycles=14, step=5e-12)
    assert post.divide_ratio(time, clock, slow[: len(time)], 0.6, 0.6) == pytest.approx(3.0)


def test_sweep_table_reads_each_plateau():
    step = 20e-9
    time = np.arange(0, 3 * step, 2e-12)
    control = 0.3 + 0.025 * np.floor(time / step)
    periods = {0.3: 2.0e-9, 0.325: 1.6e-9, 0.35: 1.25e-9}
    phase = np.zeros_like(time)
    for index in range(1, len(time)):
        level = round(control[index] / 0.025) * 0.025
        phase[index] = phase[index - 1] + (time[index] - time[index - 1]) / periods[round(level, 3)]
    clock = np.where(np.mod(phase, 1.0) < 0.5, 1.2, 0.0)
    table = post.sweep_table(time, clock, control, 1.2)
    assert [row[0] for row in table] == pytest.approx([0.3, 0.325, 0.35])
    assert [row[1] for row in table] == pytest.approx([0.5e9, 0.625e9, 0.8e9], rel=5e-3)


def test_sweep_table_refuses_a_cut_plateau():
    time = np.arange(0, 40e-9, 2e-12)
    control = np.where(time < 20e-9, 0.3, 0.325)
    control[-2:] = 0.35
    clock = np.where(np.mod(time, 1e-9) < 0.5e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError, match="plateau at 0.350"):
        post.sweep_table(time, clock, control, 1.2)
