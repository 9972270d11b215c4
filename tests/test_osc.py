import numpy as np
import pytest

from baftune import osc
from baftune.edges import MeasurementError


def linear_bands(count=8, bottom=0.5e9, step=10e6, fine_range=40e6):
    centre = bottom + step * np.arange(count)
    return centre + fine_range / 2, centre - fine_range / 2


# SEGMENT FREQUENCIES

def test_segment_frequencies_known_tones():
    time = np.linspace(0, 20e-9, 200001)
    frequency = np.where(time < 10e-9, 1.0e9, 1.25e9)
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    wave = 0.6 + 0.6 * np.sin(phase)
    found = osc.segment_frequencies(time, wave, [(1e-9, 9e-9), (11e-9, 19e-9)], 0.6)
    assert found == pytest.approx([1.0e9, 1.25e9], rel=2e-3)


def test_segment_frequencies_too_few_edges_fail():
    time = np.linspace(0, 10e-9, 10001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * 0.2e9 * time)
    with pytest.raises(MeasurementError):
        osc.segment_frequencies(time, wave, [(0, 5e-9)], 0.6)


def test_window_mean_weights_by_time():
    time = np.array([0, 1, 3, 4.0])
    value = np.array([0, 0, 2, 2.0])
    assert osc.window_mean(time, value, 0, 4) == pytest.approx(1.0)


# BAND FIGURES

def test_band_figures_known_answer():
    fast, slow = linear_bands()
    figures = osc.band_figures(fast, slow)
    assert figures["overlap_pct"] == pytest.approx(300.0)
    assert figures["step_to_range"] == pytest.approx(0.25)
    assert figures["falling_steps"] == 0


def test_band_figures_swapped_fine_ends_fail():
    fast, slow = linear_bands()
    with pytest.raises(MeasurementError):
        osc.band_figures(slow, fast)


def test_band_figures_worst_step_in_both_orders():
    centre = np.array([1.00e9, 1.01e9, 1.03e9])
    fast, slow = centre + 20e6, centre - 20e6
    first = osc.band_figures(fast, slow)
    centre = np.array([1.00e9, 1.02e9, 1.03e9])
    second = osc.band_figures(centre + 20e6, centre - 20e6)
    for figures in (first, second):
        assert figures["overlap_pct"] == pytest.approx(100.0)
        assert figures["step_to_range"] == pytest.approx(0.5)
    assert first["step_band"] == 1 and second["step_band"] == 0


def test_band_figures_smaller_fine_range_in_both_orders():
    centre = np.array([1.00e9, 1.01e9])
    for ranges in ([40e6, 20e6], [20e6, 40e6]):
        ranges = np.array(ranges)
        figures = osc.band_figures(centre + ranges / 2, centre - ranges / 2)
        assert figures["step_to_range"] == pytest.approx(0.5)
        assert figures["overlap_pct"] == pytest.approx(200.0)


def test_band_figures_all_falling_bands_fail():
    fast, slow = linear_bands()
    with pytest.raises(MeasurementError):
        osc.band_figures(fast[::-1], slow[::-1])


def test_band_figures_flat_pair_counted_not_judged():
    fast, slow = linear_bands()
    fast[1], slow[1] = fast[0], slow[0]
    figures = osc.band_figures(fast, slow)
    assert figures["falling_steps"] == 1
    assert figures["overlap_pct"] == pytest.approx(100 * (40e6 - 20e6) / 20e6)
    assert figures["step_to_range"] == pytest.approx(0.5)


@pytest.mark.parametrize("garble", ["nan", "short", "text", "empty"])
def test_band_figures_garbled_table_fails(garble):
    fast, slow = linear_bands()
    fast = list(fast)
    if garble == "nan":
        fast[3] = float("nan")
    elif garble == "short":
        fast = fast[:-1]
    elif garble == "text":
        fast[2] = "1.0 GHz"
    else:
        fast, slow = [], []
    with pytest.raises(MeasurementError):
        osc.band_figures(fast, slow)


# INTERPOLATION

def test_band_table_interpolates_between_measured_codes():
    measured_vc = np.array([0.9, 0.5, 0.1])
    fast = 2.0e9 - 1.5e9 * measured_vc
    slow = 0.95 * fast
    all_vc = np.linspace(0.9, 0.1, 5)
    table_fast, table_slow = osc.band_table(measured_vc, fast, slow, all_vc)
    assert table_fast == pytest.approx(2.0e9 - 1.5e9 * all_vc)
    assert table_slow == pytest.approx(0.95 * (2.0e9 - 1.5e9 * all_vc))


def test_band_table_refuses_extrapolation():
    with pytest.raises(MeasurementError):
        osc.band_table([0.8, 0.2], [1e9, 2e9], [0.95e9, 1.9e9], [0.9, 0.5])


def test_band_table_repeated_vc_fails():
    with pytest.raises(MeasurementError):
        osc.band_table([0.5, 0.5, 0.2], [1e9, 1.1e9, 2e9], [0.9e9, 1e9, 1.9e9], [0.3])


# FINE LSB

def test_fine_lsb_largest_step_in_both_orders():
    codes = [0, 256, 511]
    frequencies = [1.030e9, 1.000e9, 0.985e9]
    expected = 30e6 / 256
    assert osc.fine_lsb(codes, frequencies) == pytest.approx(expected)
    assert osc.fine_lsb(codes[::-1], frequencies[::-1]) == pytest.approx(expected)
    assert osc.fine_lsb(codes, [0.985e9, 1.000e9, 1.030e9]) == pytest.approx(30e6 / 255)


def test_fine_lsb_missing_input_fails():
    with pytest.raises(MeasurementError):
        osc.fine_lsb([0], [1e9])
    with pytest.raises(MeasurementError):
        osc.fine_lsb([0, 0], [1e9, 1.01e9])


# FINE LAW

GRID = [0, 64, 128, 192, 256, 320, 384, 448, 511]


def quadratic_law(codes, gain=100e3, curve=100.0):
    codes = np.asarray(codes, float)
    return 1.05e9 - gain * codes - curve * codes ** 2


def test_fine_spread_known_answer():
    # Between codes a and b the law falls by gain + curve * (a + b) a code.
    frequencies = quadratic_law(GRID)
    expected = (100e3 + 100 * (384 + 448)) / (100e3 + 100 * (64 + 128))
    assert osc.fine_spread(GRID, frequencies) == pytest.approx(expected, rel=1e-9)
    codes, gains = osc.local_fine_gains(GRID, frequencies)
    assert list(codes) == [64, 128, 192, 256, 320, 384]
    assert gains[0] == pytest.approx(100e3 + 100 * 192)


def test_fine_spread_worst_in_both_orders():
    falling = quadratic_law(GRID, curve=100.0)
    rising = quadratic_law(GRID, gain=200e3, curve=-100.0)
    first = osc.fine_spread(GRID, falling)
    second = osc.fine_spread(GRID, rising)
    assert first == pytest.approx((100e3 + 83200) / (100e3 + 19200))
    assert second == pytest.approx((200e3 - 19200) / (200e3 - 83200))
    assert osc.fine_spread(GRID[::-1], falling[::-1]) == pytest.approx(first)
    shuffle = [4, 0, 8, 2, 6, 1, 7, 3, 5]
    assert osc.fine_spread(np.array(GRID)[shuffle], rising[shuffle]) == pytest.approx(second)


def test_fine_spread_ignores_codes_outside_window():
    frequencies = quadratic_law(GRID, curve=0.0)
    frequencies[0] += 50e6
    frequencies[-1] -= 50e6
    assert osc.fine_spread(GRID, frequencies) == pytest.approx(1.0)


def test_fine_spread_rising_law_fails():
    frequencies = quadratic_law(GRID, curve=0.0)
    with pytest.raises(MeasurementError):
        osc.fine_spread(GRID, frequencies[::-1])
    frequencies[5] = frequencies[4] + 1e3
    with pytest.raises(MeasurementError):
        osc.fine_spread(GRID, frequencies)


@pytest.mark.parametrize("garble", ["nan", "text", "no_low", "no_high", "too_few", "repeated", "short", "empty"])
def test_fine_spread_garbled_input_fails(garble):
    codes, frequencies = list(GRID), list(quadratic_law(GRID))
    if garble == "nan":
        frequencies[3] = float("nan")
    elif garble == "text":
        frequencies[4] = "0.99 GHz"
    elif garble == "no_low":
        del codes[1], frequencies[1]
    elif garble == "no_high":
        del codes[7], frequencies[7]
    elif garble == "too_few":
        codes, frequencies = [64, 256, 448], list(quadratic_law([64, 256, 448]))
    elif garble == "repeated":
        codes[4] = 192
    elif garble == "short":
        frequencies = frequencies[:-1]
    else:
        codes, frequencies = [], []
    with pytest.raises(MeasurementError):
        osc.fine_spread(codes, frequencies)


# STEP AGAINST ITS NEIGHBOURS

def test_step_deviations_known_answer():
    values = np.concatenate([[0.0], np.cumsum([1.0, 1.0, 1.1, 1.0, 1.0])])
    found = osc.step_deviations(values)
    assert found == pytest.approx([100 * (1 / 1.05 - 1), 10.0, 100 * (1 / 1.05 - 1)])


def test_step_deviations_falling_sequence_as_rising():
    values = 0.75 - 0.005 * np.concatenate([[0.0], np.cumsum([1.0, 1.0, 1.2, 1.0, 1.0])])
    assert osc.worst_step(values) == pytest.approx((20.0, 2))


def test_worst_step_in_both_orders():
    larger = np.concatenate([[0.0], np.cumsum([1.0, 1.0, 1.2, 1.0, 1.0, 0.9, 1.0, 1.0])])
    assert osc.worst_step(larger) == pytest.approx((20.0, 2))
    smaller = np.concatenate([[0.0], np.cumsum([1.0, 1.0, 0.9, 1.0, 1.0, 1.2, 1.0, 1.0])])
    assert osc.worst_step(smaller) == pytest.approx((20.0, 5))
    below = np.concatenate([[0.0], np.cumsum([1.0, 1.0, 0.7, 1.0, 1.0, 1.2, 1.0, 1.0])])
    assert osc.worst_step(below) == pytest.approx((-30.0, 2))


def test_ten_times_unit_reads_nine_hundred_percent():
    steps = np.ones(127)
    steps[79] = 10.0
    values = 0.75 - 0.005 * np.concatenate([[0.0], np.cumsum(steps)])
    assert osc.worst_step(values) == pytest.approx((900.0, 79))


@pytest.mark.parametrize("garble", ["nan", "short", "text", "flat", "reversing"])
def test_step_deviations_garbled_input_fails(garble):
    values = list(np.linspace(0.75, 0.10, 128))
    if garble == "nan":
        values[40] = float("nan")
    elif garble == "short":
        values = values[:3]
    elif garble == "text":
        values[7] = "0.7 V"
    elif garble == "flat":
        values = [0.5] * 128
    else:
        values[60], values[61], values[62] = 0.9, 0.1, 0.9
    with pytest.raises(MeasurementError):
        osc.step_deviations(values)


# BAND CENTRES ON A SPLINE

def test_band_centres_follow_a_smooth_curve():
    measured_vc = np.linspace(0.75, 0.10, 16)
    centre = 2.0e9 * np.exp(-2.5 * measured_vc)
    all_vc = np.linspace(0.75, 0.10, 128)
    found = osc.band_centres(measured_vc, 1.02 * centre, 0.98 * centre, all_vc)
    assert found == pytest.approx(2.0e9 * np.exp(-2.5 * all_vc), rel=1e-6)
    assert abs(osc.worst_step(found)[0]) < 0.05


def test_band_centres_carry_an_uneven_vc_step():
    measured_vc = np.linspace(0.75, 0.10, 16)
    centre = 2.0e9 - 1.5e9 * measured_vc
    steps = np.ones(127)
    steps[50] = 1.1
    all_vc = 0.75 - 0.65 * np.concatenate([[0.0], np.cumsum(steps)]) / steps.sum()
    found = osc.band_centres(measured_vc, centre + 20e6, centre - 20e6, all_vc)
    assert osc.worst_step(found) == pytest.approx((10.0, 50), rel=1e-3)


@pytest.mark.parametrize("garble", ["outside", "repeated", "few", "negative"])
def test_band_centres_garbled_input_fails(garble):
    measured_vc = np.linspace(0.75, 0.10, 16)
    fast = 2.0e9 - 1.5e9 * measured_vc
    slow = 0.96 * fast
    all_vc = np.linspace(0.75, 0.10, 128)
    if garble == "outside":
        all_vc[0] = 0.80
    elif garble == "repeated":
        measured_vc[3] = measured_vc[4]
    elif garble == "few":
        measured_vc, fast, slow = measured_vc[:3], fast[:3], slow[:3]
        all_vc = np.linspace(measured_vc[0], measured_vc[-1], 10)
    else:
        fast[5], slow[5] = -1e9, -1.1e9
    with pytest.raises(MeasurementError):
        osc.band_centres(measured_vc, fast, slow, all_vc)


# RISING BAND STEPS

def test_rising_step_leaves_out_a_flat_top():
    centres = np.concatenate([[1.0, 1.0, 0.999], 1.0 + 0.01 * np.arange(1, 20)])
    centres[12] += 0.001
    deviation, at, left_out = osc.worst_rising_step(centres)
    assert (at, left_out) == (11, 2)
    assert deviation == pytest.approx(100 * (0.011 / 0.0095 - 1))


def test_rising_step_in_both_orders():
    steps = np.ones(12)
    steps[3], steps[8] = 1.05, 0.9
    assert osc.worst_rising_step(np.concatenate([[0], np.cumsum(steps)]))[:2] == pytest.approx((-10.0, 8))
    steps[3], steps[8] = 0.9, 1.05
    assert osc.worst_rising_step(np.concatenate([[0], np.cumsum(steps)]))[:2] == pytest.approx((-10.0, 3))


@pytest.mark.parametrize("garble", ["nan", "short", "falling"])
def test_rising_step_garbled_input_fails(garble):
    values = list(np.linspace(1.0, 2.0, 20))
    if garble == "nan":
        values[4] = float("nan")
    elif garble == "short":
        values = values[:3]
    else:
        values = values[::-1]
    with pytest.raises(MeasurementError):
        osc.worst_rising_step(values)


# BANDS AROUND THE WORST STEP
def test_codes_around_cover_a_step_and_its_neighbours():
    assert osc.codes_around(4, [0, 8, 17]) == [2, 3, 4, 5, 6, 7]


def test_codes_around_stay_inside_the_range_and_skip_measured_codes():
    assert osc.codes_around(0, [0, 1, 8]) == [2, 3]
    assert osc.codes_around(126, [119, 127]) == [124, 125, 126]
    assert osc.codes_around(40, range(36, 45)) == []


@pytest.mark.parametrize("step", [-1, 127, 4.5, "4", None, True])
def test_codes_around_reject_a_step_off_the_range(step):
    with pytest.raises(MeasurementError):
        osc.codes_around(step, [0, 8])


def test_rising_step_skips_steps_judged_elsewhere():
    steps = np.ones(12)
    steps[3], steps[8] = 1.05, 0.9
    values = np.concatenate([[0], np.cumsum(steps)])
    deviation, at, left_out = osc.worst_rising_step(values, skip=range(7, 10))
    assert (at, left_out) == (3, 0)
    assert deviation == pytest.approx(5.0)


@pytest.mark.parametrize("skip", [[-1], [12]])
def test_rising_step_skip_off_the_steps_fails(skip):
    with pytest.raises(MeasurementError):
        osc.worst_rising_step(np.arange(13.0), skip=skip)
