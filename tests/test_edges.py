import numpy as np
import pytest

from baftune import edges


def square(frequency, duration=20e-9, points_per_period=50, delay=0.0):
    time = np.linspace(0, duration, int(duration * frequency * points_per_period) + 1)
    value = np.where(((time - delay) * frequency) % 1.0 < 0.5, 1.2, 0.0)
    return time, value


# CROSSINGS
def test_crossings_interpolate_linearly():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert edges.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert edges.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_keep_rising_and_falling_apart():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time)
    rising = edges.crossings(time, value, 0.0)
    falling = edges.crossings(time, value, 0.0, rising=False)
    assert rising == pytest.approx([1.0, 2.0, 3.0], abs=1e-9)
    assert falling == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=1e-9)


@pytest.mark.parametrize("time, value", [([0.0], [0.0]), ([0.0, 1.0], [0.0]), ([0.0, 1.0], [0.0, np.nan]),
                                         ([1.0, 0.0], [0.0, 1.0])])
def test_crossings_reject_bad_waveforms(time, value):
    with pytest.raises(edges.MeasurementError):
        edges.crossings(time, value, 0.5)


# FREQUENCY
def test_frequency_of_a_square_wave():
    time, value = square(1e9)
    assert edges.frequency(time, value, 0.6) == pytest.approx(1e9, rel=1e-3)


def test_frequency_tells_half_and_double():
    time, value = square(0.5e9, duration=40e-9)
    assert edges.frequency(time, value, 0.6) == pytest.approx(0.5e9, rel=1e-3)


def test_frequency_fails_on_a_still_node():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(edges.MeasurementError):
        edges.frequency(time, np.full_like(time, 0.6), 0.6)


# COUNTS BETWEEN
def test_counts_between_divider_edges():
    fast = np.arange(100) * 1e-9
    slow = np.array([0.5, 20.5, 40.5, 60.5]) * 1e-9
    assert list(edges.counts_between(fast, slow)) == [20, 20, 20]


def test_counts_between_unequal_intervals_in_order():
    fast = np.arange(100) * 1.0
    assert list(edges.counts_between(fast, np.array([0.5, 19.5, 40.5]))) == [19, 21]
    assert list(edges.counts_between(fast, np.array([0.5, 21.5, 40.5]))) == [21, 19]


def test_counts_between_rejects_bad_slow_edges():
    with pytest.raises(edges.MeasurementError):
        edges.counts_between(np.arange(10.0), np.array([1.5]))
    with pytest.raises(edges.MeasurementError):
        edges.counts_between(np.arange(10.0), np.array([5.5, 1.5]))


# PHASE ERRORS
def test_phase_errors_positive_when_feedback_late():
    reference = np.arange(5) * 20e-9
    times, errors = edges.phase_errors(reference, reference + 150e-12)
    assert list(times) == list(reference)
    assert errors == pytest.approx(np.full(5, 150e-12))


def test_phase_errors_pick_the_nearest_feedback_edge():
    reference = np.arange(4) * 20e-9 + 10e-9
    feedback = np.array([9.9e-9, 30.2e-9, 49.7e-9, 70.05e-9])
    _, errors = edges.phase_errors(reference, feedback)
    assert errors == pytest.approx([-0.1e-9, 0.2e-9, -0.3e-9, 0.05e-9])


def test_phase_errors_skip_reference_edges_without_feedback():
    reference = np.arange(5) * 20e-9
    feedback = reference[[0, 1, 3]] - 50e-12
    times, errors = edges.phase_errors(reference, feedback)
    assert list(times) == list(reference[[0, 1, 3]])
    assert errors == pytest.approx(np.full(3, -50e-12))


def test_phase_errors_need_edges():
    with pytest.raises(edges.MeasurementError):
        edges.phase_errors(np.array([1.0]), np.array([1.0]))
    with pytest.raises(edges.MeasurementError):
        edges.phase_errors(np.arange(3.0), np.array([]))
