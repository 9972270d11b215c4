import numpy as np
import pytest

from baftune import tdc
from baftune.edges import MeasurementError
from model import logic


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


# RISING-EDGE DECODE
def falling(zeros):
    return 1 - thermometer(zeros)


def test_rising_edge_counts_from_the_centre():
    assert tdc.tap_error(thermometer(40), up=0, dn=1) == 8
    assert tdc.tap_error(thermometer(20), up=0, dn=1) == -12
    assert tdc.tap_error(thermometer(32), up=1, dn=0) == 0


def test_no_edge_saturates_by_the_sign():
    ones, zeros = thermometer(64), thermometer(0)
    assert tdc.tap_error(ones, up=0, dn=1) == 32
    assert tdc.tap_error(ones, up=1, dn=0) == -32
    assert tdc.tap_error(zeros, up=1, dn=0) == -32
    assert tdc.tap_error(zeros, up=0, dn=1) == 32


def test_falling_edge_is_never_counted():
    assert tdc.tap_error(falling(30), up=0, dn=1) == 32
    assert tdc.tap_error(falling(40), up=0, dn=1) == 32
    assert tdc.tap_error(falling(30), up=1, dn=0) == -32


def test_equal_flags_leave_the_last_tap_to_decide():
    assert tdc.tap_error(thermometer(64), up=1, dn=1) == 32
    assert tdc.tap_error(thermometer(0), up=0, dn=0) == -32
    assert tdc.tap_error(falling(30), up=0, dn=0) == 32
    assert tdc.tap_error(thermometer(40), up=1, dn=1) == 8


def test_decode_agrees_with_the_logic():
    bubbled = thermometer(30)
    bubbled[33] = 1
    codes = [thermometer(n) for n in (0, 1, 20, 32, 45, 63, 64)] + [falling(n) for n in (1, 30, 63)] + [bubbled]
    for bits in codes:
        word = sum(int(bit) << k for k, bit in enumerate(bits))
        for up in (0, 1):
            for dn in (0, 1):
                assert tdc.tap_error(bits, up, dn) == logic.decode(word, up, dn)[1]


def test_garbled_sign_or_code_fails():
    with pytest.raises(MeasurementError):
        tdc.tap_error(thermometer(32), up=2, dn=0)
    with pytest.raises(MeasurementError):
        tdc.tap_error(thermometer(32)[:60], up=0, dn=1)


# ZERO AT A KNOWN TAP
def test_zero_at_tap_known_answer():
    delays = np.array([-90.0, -50.0, -14.0, -3.0, 12.0, 45.0])
    for tap in (19.0, 25.0, 37.0):
        for zero in (-30.0, 6.0, 25.0):
            found = tdc.zero_at_tap(delays, quantised(delays, zero=zero, tap=tap), tap)
            assert found == pytest.approx(zero, abs=0.25 * tap)


def test_zero_at_tap_catches_a_swapped_sweep():
    delays = np.array([-90.0, -50.0, -14.0, -3.0, 12.0, 45.0])
    with pytest.raises(MeasurementError):
        tdc.zero_at_tap(-delays, quantised(delays, zero=0.0, tap=25.0), 25.0)
    with pytest.raises(MeasurementError):
        tdc.zero_at_tap(delays, quantised(delays, zero=900.0, tap=25.0), 25.0)
    with pytest.raises(MeasurementError):
        tdc.zero_at_tap(delays, quantised(delays, zero=0.0, tap=25.0), float("nan"))


# TAP FROM THE LINE
def test_line_tap_known_answer():
    passes = 3e-9 + 2 * 26e-12 * np.arange(33)
    assert tdc.line_tap(passes, 24, 40) == pytest.approx(26e-12, rel=1e-6)
    passes[14] += 13e-12
    assert tdc.line_tap(passes, 2, 62) == pytest.approx(26e-12, rel=0.02)


def test_line_tap_of_a_backward_or_missing_edge_fails():
    passes = 3e-9 - 2 * 26e-12 * np.arange(33)
    with pytest.raises(MeasurementError):
        tdc.line_tap(passes, 24, 40)
    passes = np.full(33, np.nan)
    with pytest.raises(MeasurementError):
        tdc.line_tap(passes, 24, 40)


# SIGN CHANGE
def test_sign_change_known_answer_in_either_order():
    delays = [-4000.0, -80.0, -56.0, -32.0, -8.0, 16.0, 4000.0]
    early = [1, 1, 1, 1, 0, 0, 0]
    assert tdc.sign_change(delays, early) == (pytest.approx(-20.0), pytest.approx(12.0))
    assert tdc.sign_change(delays[::-1], early[::-1]) == (pytest.approx(-20.0), pytest.approx(12.0))


def test_swapped_signs_fail():
    delays = [-80.0, -56.0, -32.0, -8.0, 16.0]
    with pytest.raises(MeasurementError):
        tdc.sign_change(delays, [0, 0, 1, 1, 1])
    with pytest.raises(MeasurementError):
        tdc.sign_change(delays, [1, 0, 1, 0, 0])


def test_sign_that_never_changes_or_garbled_fails():
    with pytest.raises(MeasurementError):
        tdc.sign_change([-80.0, 16.0], [1, 1])
    with pytest.raises(MeasurementError):
        tdc.sign_change([-80.0, 16.0], [1, 2])
    with pytest.raises(MeasurementError):
        tdc.sign_change([-80.0], [1])


# PERIOD MODE
def snapshot(period, duty, phase):
    """Line contents for ckv of period and duty (in taps), q0 the latest tap."""
    position = (phase - np.arange(tdc.TAPS)) / period % 1.0
    return (position < duty).astype(int), 0, 1


def walked(period, duty, count=5):
    return [snapshot(period, duty, period * k / count) for k in range(count)]


def test_logic_reads_the_period_from_the_repeated_snapshots():
    for period in (27.3, 41.0, 53.6):
        value, valid = logic.taps_per_period(tdc.snapshot_stream(walked(period, 0.5)))
        assert valid
        assert tdc.period_error(value, 25e-12, period * 25e-12) == pytest.approx(0.0, abs=2.0)


def test_duty_cycle_drops_out():
    value, valid = logic.taps_per_period(tdc.snapshot_stream(walked(30.0, 0.35)))
    assert valid
    assert value / 16 == pytest.approx(30.0, rel=0.02)


def test_period_error_sign_and_factor_of_two():
    assert tdc.period_error(16 * 44, 25e-12, 1e-9) == pytest.approx(10.0)
    assert tdc.period_error(16 * 36, 25e-12, 1e-9) == pytest.approx(-10.0)
    assert tdc.period_error(16 * 80, 25e-12, 1e-9) == pytest.approx(100.0)


def test_stream_repeats_in_order():
    snapshots = walked(30.0, 0.5, 3)
    stream = tdc.snapshot_stream(snapshots, length=7)
    assert [item is snapshots[k % 3] for k, item in enumerate(stream)] == [True] * 7


def test_line_without_whole_intervals_is_invalid():
    assert not logic.taps_per_period(tdc.snapshot_stream([(thermometer(64), 0, 1)]))[1]
    assert not logic.taps_per_period(tdc.snapshot_stream([(thermometer(20), 0, 1)]))[1]


def test_missing_or_garbled_period_input_fails():
    with pytest.raises(MeasurementError):
        tdc.snapshot_stream([])
    with pytest.raises(MeasurementError):
        tdc.snapshot_stream([(thermometer(32)[:50], 0, 1)])
    with pytest.raises(MeasurementError):
        tdc.period_error(0, 25e-12, 1e-9)
    with pytest.raises(MeasurementError):
        tdc.period_error(16 * 40, float("nan"), 1e-9)


# SIGN CHECK
def sweep_errors(delays, zero, tap, swap=False):
    errors = []
    for delay in delays:
        true_taps = (zero - delay) / tap
        error = 32 if true_taps > 0 else -32
        if abs(delay - zero) < 1e-9:
            error = int(np.clip(np.floor(true_taps + 0.5), -32, 31))
        errors.append(-error if swap else error)
    return errors


def test_signs_agree_on_a_clean_sweep():
    delays = [4e-9, -72e-12, -38e-12, -25e-12, 20e-12, 63e-12, -8e-9]
    assert tdc.signs_agree(delays, sweep_errors(delays, 8e-12, 27e-12), 8e-12, 27e-12)


def test_swapped_sign_or_unsaturated_end_is_caught():
    delays = [4e-9, -72e-12, -38e-12, -25e-12, 20e-12, 63e-12, -8e-9]
    assert not tdc.signs_agree(delays, sweep_errors(delays, 8e-12, 27e-12, swap=True), 8e-12, 27e-12)
    errors = sweep_errors(delays, 8e-12, 27e-12)
    errors[-1] = -3
    assert not tdc.signs_agree(delays, errors, 8e-12, 27e-12)
    errors = sweep_errors(delays, 8e-12, 27e-12)
    errors[1] = -3
    assert not tdc.signs_agree(delays, errors, 8e-12, 27e-12)


def test_sign_check_of_garbled_input_fails():
    with pytest.raises(MeasurementError):
        tdc.signs_agree([], [], 0.0, 27e-12)
    with pytest.raises(MeasurementError):
        tdc.signs_agree([0.0, 1e-12], [1], 0.0, 27e-12)
    with pytest.raises(MeasurementError):
        tdc.signs_agree([0.0], [1], 0.0, 0.0)
