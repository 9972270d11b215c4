import numpy as np
import pytest

from baftune import tdc
from baftune.edges import MeasurementError


def thermometer(ones):
    return np.array([1] * ones + [0] * (tdc.TAPS - ones))


def quantised(delays, zero, tap):
    """Codes of an ideal TDC whose decision between 32 and 33 lies at delay zero."""
    return np.floor(33 - (np.asarray(delays) - zero) / tap).clip(0, tdc.TAPS)


# THERMOMETER COUNT
def test_count_of_a_clean_code():
    assert tdc.thermometer_count(thermometer(32)) == 32
    assert tdc.thermometer_count(thermometer(0)) == 0
    assert tdc.thermometer_count(thermometer(64)) == 64


def test_bubble_counts_its_ones():
    bits = thermometer(30)
    bits[31] = 1
    assert tdc.thermometer_count(bits) == 31
    assert tdc.bubbles(bits) == 1
    assert tdc.bubbles(thermometer(30)) == 0


def test_garbled_code_fails():
    with pytest.raises(MeasurementError):
        tdc.thermometer_count(thermometer(32)[:63])
    bits = thermometer(32).astype(float)
    bits[5] = 0.5
    with pytest.raises(MeasurementError):
        tdc.thermometer_count(bits)


# SAMPLING
def test_sampling_reads_levels_at_the_instants():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    high = np.array([0.0, 1.2, 1.2, 0.0])
    low = 1.2 - high
    bits = tdc.sample_bits(time, [high, low], [1.5, 2.9], vdd=1.2)
    assert bits.tolist() == [[1, 0], [0, 1]]


def test_sampling_an_undecided_level_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError):
        tdc.sample_bits(time, [np.array([0.0, 1.2])], [0.5], vdd=1.2)
    with pytest.raises(MeasurementError):
        tdc.sample_bits(time, [np.array([0.0, 1.2])], [2.0], vdd=1.2)


# ZERO CROSSING
def test_zero_crossing_known_answer():
    delays = np.arange(-150.0, 151.0, 13.0)
    zero, slope = tdc.zero_crossing(delays, quantised(delays, zero=20.0, tap=25.0))
    assert zero == pytest.approx(20.0, abs=3.0)
    assert tdc.tap_delay(slope) == pytest.approx(25.0, rel=0.05)


def test_zero_crossing_keeps_the_sign_of_the_offset():
    delays = np.arange(-150.0, 151.0, 13.0)
    early, _ = tdc.zero_crossing(delays, quantised(delays, zero=-40.0, tap=25.0))
    late, _ = tdc.zero_crossing(delays, quantised(delays, zero=40.0, tap=25.0))
    assert early == pytest.approx(-40.0, abs=3.0)
    assert late == pytest.approx(40.0, abs=3.0)


def test_zero_crossing_ignores_a_saturated_end():
    delays = np.arange(-1500.0, 1501.0, 37.0)
    zero, slope = tdc.zero_crossing(delays, quantised(delays, zero=10.0, tap=30.0))
    assert zero == pytest.approx(10.0, abs=4.0)
    assert tdc.tap_delay(slope) == pytest.approx(30.0, rel=0.05)


def test_swapped_sign_fails():
    delays = np.arange(-150.0, 151.0, 13.0)
    codes = quantised(delays, zero=0.0, tap=25.0)
    with pytest.raises(MeasurementError):
        tdc.zero_crossing(-delays, codes)
    with pytest.raises(MeasurementError):
        tdc.tap_delay(0.04)


def test_sweep_that_misses_the_zero_fails():
    delays = np.arange(-150.0, 151.0, 13.0)
    with pytest.raises(MeasurementError):
        tdc.zero_crossing(delays, quantised(delays, zero=600.0, tap=25.0))


def test_missing_or_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        tdc.zero_crossing([], [])
    with pytest.raises(MeasurementError):
        tdc.zero_crossing([0.0, 10.0, 20.0], [34.0, 33.0])
    with pytest.raises(MeasurementError):
        tdc.zero_crossing([0.0, np.nan, 20.0], [34.0, 33.0, 31.0])


# WORST CASE
def test_worst_in_both_orders():
    assert tdc.worst([12.0, -30.0]) == -30.0
    assert tdc.worst([-30.0, 12.0]) == -30.0
    assert tdc.worst([3.4, 3.1], key=lambda value: -value) == 3.1
    assert tdc.worst([3.1, 3.4], key=lambda value: -value) == 3.1


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        tdc.worst([])
    with pytest.raises(MeasurementError):
        tdc.worst([1.0, float("nan")])
