# ==============================================================================
# test_search.py - tests of the bracketed Vctrl search
# ==============================================================================

import pytest

from gusring.search import bracketed_search


def flat_then_rising(vctrl):
    return 0.6e9 if vctrl < 0.5 else 0.6e9 + 4.0e9 * (vctrl - 0.5)


def test_flat_then_rising_curve_converges_inside_bracket():
    calls = []

    def measure(vctrl):
        calls.append(vctrl)
        return flat_then_rising(vctrl)

    result = bracketed_search(measure, 1.25e9)
    assert calls[:2] == [0.3, 0.8]
    assert result.bracketed
    assert result.vctrl == pytest.approx(0.6625, abs=2e-3)
    assert all(0.3 <= vctrl <= 0.8 for vctrl in calls)
    assert len(calls) <= 10


def test_target_above_both_ends_extrapolates_outside_window():
    result = bracketed_search(lambda vctrl: 0.5e9 + 1.0e9 * vctrl, 1.8e9)
    assert not result.bracketed
    assert result.vctrl == pytest.approx(1.3)
    assert len(result.points) == 2


def test_target_below_both_ends_extrapolates_below_window():
    result = bracketed_search(lambda vctrl: 1.0e9 + 1.0e9 * vctrl, 1.2e9)
    assert not result.bracketed
    assert result.vctrl == pytest.approx(0.2)
