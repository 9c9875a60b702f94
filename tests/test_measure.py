# ==============================================================================
# test_measure.py - tests of the waveform measurements
# ==============================================================================

import numpy as np
import pytest

import rawcases
from gusring import measure, rawfile


# ------------------------------------------------------------------------------
# Known period and duty
# ------------------------------------------------------------------------------
def test_frequency_and_duty_of_known_clock():
    time, value = rawcases.clock(period=0.8e-9, duty=0.4)
    assert measure.frequency(time, value, 0.6) == pytest.approx(1.25e9, rel=1e-3)
    assert measure.duty(time, value, 0.6) == pytest.approx(0.4, abs=2e-3)
    assert measure.swing(time, value, 0.6) == pytest.approx(1.2, rel=1e-3)


def test_half_rate_clock_reads_half_frequency():
    time, value = rawcases.clock(period=1.6e-9, duty=0.4, cycles=8)
    assert measure.frequency(time, value, 0.6) == pytest.approx(0.625e9, rel=1e-3)


# ------------------------------------------------------------------------------
# Rising and falling edges
# ------------------------------------------------------------------------------
def test_rise_and_fall_are_not_swapped():
    time, value = rawcases.clock(period=1e-9, duty=0.3, edge=20e-12, cycles=4)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert rises[1] == pytest.approx(1e-9 + 10e-12, abs=1e-13)
    assert falls[0] == pytest.approx(0.3e-9 + 10e-12, abs=1e-13)


def test_inverted_clock_has_complementary_duty():
    time, value = rawcases.clock(period=0.8e-9, duty=0.4)
    assert measure.duty(time, 1.2 - value, 0.6) == pytest.approx(0.6, abs=2e-3)


def test_edge_name_is_checked():
    time, value = rawcases.clock()
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.6, "up")


def test_too_few_cycles_fail():
    time, value = rawcases.clock(cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.6)


# ------------------------------------------------------------------------------
# Worst of several corners
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("tt", "ss_lv_cold"), ("ss_lv_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    figures = {"tt": 1.31, "ss_lv_cold": 1.12}
    values = {name: figures[name] for name in order}
    assert measure.worst(values, "min") == ("ss_lv_cold", 1.12)
    assert measure.worst(values, "max") == ("tt", 1.31)


def test_worst_needs_corners():
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "max")


# ------------------------------------------------------------------------------
# Kvco over the required band
# ------------------------------------------------------------------------------
def test_kvco_leaves_out_plateau_below_band():
    vctrl = np.arange(0.300, 0.8001, 0.025)
    plateau = 0.40e9 + 0.5e6 * (vctrl - 0.3)
    knee = 0.4125
    rising = 0.40e9 + 0.5e6 * (knee - 0.3) + 3.0e9 * (vctrl - knee)
    freq = np.where(vctrl < knee, plateau, rising)
    low, high = measure.kvco_over_band(vctrl, freq, 0.5e9, 1.05e9)
    assert low == pytest.approx(3.0e9, rel=1e-6)
    assert high == pytest.approx(3.0e9, rel=1e-6)
    all_low, _ = measure.kvco_over_band(vctrl, freq, 0.0, 2e9)
    assert all_low == pytest.approx(0.5e6, rel=1e-3)


def test_kvco_sign_and_peak():
    vctrl = np.array([0.3, 0.35, 0.4, 0.45])
    freq = np.array([1.0e9, 1.2e9, 1.15e9, 1.55e9])
    low, high = measure.kvco_over_band(vctrl, freq, 0.95e9, 1.8e9)
    assert low == pytest.approx(-1.0e9)
    assert high == pytest.approx(8.0e9)


def test_kvco_band_missed_fails():
    with pytest.raises(measure.MeasureError):
        measure.kvco_over_band([0.3, 0.4], [0.1e9, 0.2e9], 0.5e9, 1.05e9)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
@pytest.fixture
def clock_columns():
    time, value = rawcases.clock()
    return ["time", "v(ckout)", "v(ckdiv2)"], [time, value, 1.2 - value]


def test_binary_raw_round_trip(tmp_path, clock_columns):
    names, columns = clock_columns
    path = rawcases.write_binary(tmp_path / "run.raw", names, columns)
    data = rawfile.read(path, ["V(CKOUT)"])
    assert set(data) == {"time", "v(ckout)"}
    assert measure.frequency(data["time"], data["v(ckout)"], 0.6) == pytest.approx(1.25e9, rel=1e-3)


def test_ascii_raw_round_trip(tmp_path, clock_columns):
    names, columns = clock_columns
    path = rawcases.write_ascii(tmp_path / "run.raw", names, columns)
    data = rawfile.read(path, ["v(ckdiv2)"])
    assert np.allclose(data["v(ckdiv2)"], columns[2])


def test_truncated_raw_fails(tmp_path, clock_columns):
    names, columns = clock_columns
    path = rawcases.write_truncated(tmp_path / "run.raw", names, columns)
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path, ["v(ckout)"])


def test_garbled_raw_fails(tmp_path, clock_columns):
    names, columns = clock_columns
    path = rawcases.write_garbled(tmp_path / "run.raw", names, columns)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path, ["v(ckout)"])


def test_missing_vector_and_file_fail(tmp_path, clock_columns):
    names, columns = clock_columns
    path = rawcases.write_binary(tmp_path / "run.raw", names, columns)
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.read(path, ["v(n2)"])
    with pytest.raises(rawfile.RawFileError, match="missing"):
        rawfile.read(tmp_path / "absent.raw", ["v(ckout)"])
