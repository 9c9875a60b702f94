# ==============================================================================
# test_model.py - tests of the behavioural model's equations
# ==============================================================================

import numpy as np
import pytest

from gusring.model import (Curve, Position, Range, Ring, TableError, fm_phase_noise,
                           triangular_isf)
from gusring.tables import ring_edges

CURRENTS = np.array([10e-6, 20e-6, 40e-6, 80e-6])


def flat_position(name, delay, kind="load"):
    """A position whose delays are delay * (20 uA / I), split evenly."""
    delays = delay * 20e-6 / CURRENTS / 2
    edges = np.full(len(CURRENTS), 50e-12)
    return Position.from_table(name, kind, kind, CURRENTS, delays, edges,
                               CURRENTS, delays, edges)


def linear_range(slope_a_v, ring):
    vctrl = np.linspace(0.3, 0.8, 11)
    iin = 20e-6 + slope_a_v * (vctrl - 0.3)
    ratios = {"load": Curve(np.array([5e-6, 50e-6, 100e-6]), np.ones(3), "load ratio",
                            shape="linear")}
    return Range(Curve(vctrl, iin, "converter", shape="linear"), ratios, ring)


# ------------------------------------------------------------------------------
# Frequency of a ring of known delays
# ------------------------------------------------------------------------------
def test_ring_of_known_delays():
    # three positions of 100 ps and two of 150 ps at 20 uA: 1 / 600 ps
    positions = [flat_position(f"P{index}", 100e-12 if index % 2 else 150e-12)
                 for index in range(1, 6)]
    ring = Ring(positions)
    assert 1 / ring.period({"load": 20e-6}) == pytest.approx(1 / 600e-12, rel=1e-9)
    assert 1 / ring.period({"load": 40e-6}) == pytest.approx(2 / 600e-12, rel=1e-9)


def test_even_ring_is_refused():
    with pytest.raises(TableError):
        Ring([flat_position("P1", 100e-12), flat_position("P2", 100e-12)])


# ------------------------------------------------------------------------------
# Tables in the wrong order
# ------------------------------------------------------------------------------
def test_descending_currents_are_refused():
    delays = np.array([200e-12, 100e-12, 50e-12, 25e-12])
    with pytest.raises(TableError, match="ascend"):
        Curve(CURRENTS[::-1], delays, "delay")


def test_swapped_columns_are_refused():
    delays = np.array([200e-12, 100e-12, 50e-12, 25e-12])
    edges = np.full(4, 50e-12)
    with pytest.raises(TableError):
        Position.from_table("CS1", "load", "load", delays[::-1], CURRENTS, edges,
                            delays[::-1], CURRENTS, edges)


def test_converter_falling_with_vctrl_is_refused():
    vctrl = np.linspace(0.3, 0.8, 5)
    ratios = {"load": Curve(np.array([5e-6, 50e-6, 100e-6]), np.ones(3), "ratio", shape="linear")}
    with pytest.raises(TableError, match="falls"):
        Range(Curve(vctrl, np.linspace(60e-6, 20e-6, 5), "converter", shape="linear"),
              ratios, Ring([flat_position(f"P{k}", 100e-12) for k in range(5)]))


def test_query_outside_table_is_refused():
    with pytest.raises(TableError, match="outside"):
        Curve(CURRENTS, CURRENTS, "x")(5e-6)


# ------------------------------------------------------------------------------
# Kvco
# ------------------------------------------------------------------------------
def test_kvco_of_known_slope():
    # f = I / (20 uA x 600 ps): 100 uA/V gives 8.333 GHz/V
    ring = Ring([flat_position(f"P{index}", 120e-12) for index in range(5)])
    band = linear_range(100e-6, ring)
    expected = 100e-6 / (20e-6 * 600e-12)
    assert band.kvco(0.55) == pytest.approx(expected, rel=0.01)
    assert band.frequency(0.3) == pytest.approx(1 / 600e-12, rel=1e-6)
    assert band.vctrl_for(band.frequency(0.62)) == pytest.approx(0.62, abs=1e-5)


def test_alpha_of_inverse_delays_is_one():
    ring = Ring([flat_position(f"P{index}", 120e-12) for index in range(5)])
    band = linear_range(100e-6, ring)
    assert band.alphas(0.55)["load"] == pytest.approx(1.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Phase-noise relations
# ------------------------------------------------------------------------------
def test_fm_relation():
    # S_y of 1e-13 at 1 MHz from 1.25 GHz: 7.8e5 x 1e-13
    assert fm_phase_noise(1e6, 1.25e9, 1e-13) == pytest.approx(7.8125e-8, rel=1e-9)


def test_isf_of_symmetric_edges_has_no_mean():
    mean, mean_square = triangular_isf(0.5, 0.5)
    assert mean == 0
    assert mean_square == pytest.approx(2 * 0.5 ** 3 / (6 * np.pi))
    mean, _ = triangular_isf(0.8, 0.4)
    assert mean > 0


# ------------------------------------------------------------------------------
# Ring edges from waveforms
# ------------------------------------------------------------------------------
def ring_waves(first, second, high5, ramp=60e-12, cycles=8):
    """Ramped nodes n5, n1 to n5 whose edges, at the middle of each node's
    swing, follow the delays first (from a rise of node 5) and second."""
    period = sum(first) + sum(second)
    time = np.arange(0, cycles * period, 1e-12)
    centers = {node: [] for node in range(1, 6)}
    for cycle in range(cycles):
        moment = cycle * period
        for delays in (first, second):
            for node, delay in zip((1, 2, 3, 4, 5), delays):
                moment += delay
                centers[node].append(moment)
    waves = {}
    for node, edges in centers.items():
        high = high5 if node == 5 else 1.2
        # node 5 rises at the end of each cycle, the others alternate from it
        rising_first = node % 2 == 0
        knots, values = [], []
        for index, center in enumerate(edges):
            rising = rising_first if index % 2 == 0 else not rising_first
            knots += [center - ramp / 2, center + ramp / 2]
            values += [0.0, high] if rising else [high, 0.0]
        waves[node] = np.interp(time, knots, values)
    return time, [waves[5]] + [waves[node] for node in range(1, 6)], period


def test_low_swing_node_five_is_timed_at_its_own_middle():
    # node 5 reaches 0.7 V only, and node 1 falls 10 ps after node 5's
    # middle but before node 5 crosses mid-rail
    first = [10e-12, 100e-12, 80e-12, 120e-12, 190e-12]
    second = [150e-12, 90e-12, 110e-12, 70e-12, 80e-12]
    time, nodes, period = ring_waves(first, second, high5=0.7)
    rows = ring_edges(time, nodes, 1.2, 3 * period)
    assert rows[0][1] == pytest.approx(10e-12, abs=0.5e-12)
    assert rows[0][0] == pytest.approx(150e-12, abs=0.5e-12)
    assert sum(row[0] + row[1] for row in rows) == pytest.approx(period, rel=1e-3)


def test_full_swing_ring_keeps_its_delays():
    first = [60e-12, 100e-12, 80e-12, 120e-12, 140e-12]
    second = [150e-12, 90e-12, 110e-12, 70e-12, 80e-12]
    time, nodes, period = ring_waves(first, second, high5=1.2)
    rows = ring_edges(time, nodes, 1.2, 3 * period)
    tplh = [row[0] for row in rows]
    tphl = [row[1] for row in rows]
    assert tphl[0] == pytest.approx(60e-12, abs=0.5e-12)
    assert tplh[1] == pytest.approx(100e-12, abs=0.5e-12)
    assert tphl[4] == pytest.approx(140e-12, abs=0.5e-12)
    assert tplh[4] == pytest.approx(80e-12, abs=0.5e-12)
