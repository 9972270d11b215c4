import math

import control
import numpy as np
import pytest

from model import analysis

PERIOD = 20e-9


# STAND-INS

class LinearTables:
    """Bands 1% apart, fine gain falling linearly from slope_low to slope_high Hz a code across 0..511."""

    def __init__(self, slope_low=100e3, slope_high=100e3, tap_s=26e-12, ckr_delay_s=0.0):
        self.slope_low, self.slope_high = slope_low, slope_high
        self.tap_s = tap_s
        self.ckr_delay_s = ckr_delay_s

    def frequency(self, coarse, fine, temperature):
        fine = np.asarray(fine, float)
        slope_change = (self.slope_high - self.slope_low) / 511
        walk = self.slope_low * fine + 0.5 * slope_change * fine ** 2
        return 1.0e9 * (1 + 0.01 * (coarse - 64)) - walk + 25.6e6


class FixedLogic:
    """In lock on band 64, with the same gains in every segment."""

    def __init__(self, gains, lock=True, flags=None):
        self.coarse, self.fine, self.tdc_mode = 64, 256, 0
        self.lock = lock
        self.flags = flags or {"band": False}
        self._gains = gains

    calibrating = False

    def gains(self):
        return self._gains

    def step(self, q, up, dn, ck4_count):
        pass


class SettlingLogic(FixedLogic):
    """Takes new gains some steps after lock, as the twin's reciprocals do after a table write, and can
    lose lock on the way."""

    def __init__(self, early, late, after, drop_at=None):
        super().__init__(early)
        self.late, self.after, self.drop_at = late, after, drop_at
        self.steps = 0

    @property
    def calibrating(self):
        return self.steps < self.after

    def step(self, q, up, dn, ck4_count):
        self.steps += 1
        if self.steps == self.after:
            self._gains = self.late
        if self.steps == self.drop_at:
            self.lock = False


class IdlePlant:
    temperature = 27.0

    def cycle(self, coarse, fine, tdc_mode):
        return dict(q_word=(1 << 32) - 1, up=0, dn=0, ck4_edges=0, error_s=0.0, frequency_hz=1e9)


def starter(gains, **state):
    return lambda tables, ratio, temperature: (FixedLogic(gains, **state), IdlePlant())


def tap_gain(tables):
    return analysis.local_gain(tables, 64, 256, 27.0)


# KNOWN ANSWERS

def test_first_order_loop_bandwidth_matches_closed_form():
    k = 0.2
    transfer = control.tf([k], [1, -(1 - k)], PERIOD)
    cosine = (1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k))
    expected = math.acos(cosine) / (2 * math.pi * PERIOD)
    bandwidth, peaking = analysis.bandwidth_and_peaking(transfer)
    assert bandwidth == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(1.783e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_second_order_loop_matches_direct_formula():
    kp, ki, g = 64, 1, 0.002
    frequency = np.logspace(4, np.log10(25e6), 3001)
    z = np.exp(2j * np.pi * frequency * PERIOD)
    loop = g * (kp + ki / (1 - 1 / z)) * z ** -2 / (1 - 1 / z)
    direct = loop / (1 + loop)
    transfer = analysis.jitter_transfer(kp, ki, g)
    assert np.allclose(analysis.response(transfer, frequency), direct, rtol=1e-9)
    bandwidth, peaking = analysis.bandwidth_and_peaking(transfer)
    assert bandwidth == pytest.approx(1.453e6, rel=2e-3)
    assert peaking == pytest.approx(0.777, abs=0.005)


def test_later_code_change_lowers_the_margin():
    _, early = analysis.bandwidth_and_peaking(analysis.jitter_transfer(64, 1, 0.002, 0.0))
    _, late = analysis.bandwidth_and_peaking(analysis.jitter_transfer(64, 1, 0.002, 0.3))
    assert late > early


def test_time_domain_loop_follows_the_transfer_function():
    kp, ki, g, a = 40.0, 0.8, 0.0035, 0.15
    cycles = 200
    reference = np.full(cycles, 10.0)
    reference[0] = 0.0
    oscillator = np.zeros(cycles)
    integral, codes = 0.0, [0.0, 0.0]
    for k in range(cycles - 1):
        error = oscillator[k] - reference[k]
        integral += ki * error
        codes.append(integral + kp * error)
        oscillator[k + 1] = oscillator[k] - g * ((1 - a) * codes[-2] + a * codes[-3])
    transfer = analysis.jitter_transfer(kp, ki, g, a)
    _, expected = control.step_response(transfer, T=np.arange(cycles) * PERIOD)
    assert np.allclose(oscillator[1:], 10 * np.ravel(expected)[:-1], atol=1e-9)


# WORST OF

def test_worst_bandwidth_picks_the_furthest_outside_in_either_order():
    assert analysis.worst_bandwidth([1.5e6, 1.1e6]) == 1.1e6
    assert analysis.worst_bandwidth([1.1e6, 1.5e6]) == 1.1e6
    assert analysis.worst_bandwidth([1.15e6, 1.9e6]) == 1.9e6
    assert analysis.worst_bandwidth([1.9e6, 1.15e6]) == 1.9e6
    assert analysis.worst_bandwidth([1.5e6, 1.25e6, 1.7e6]) == 1.25e6
    assert analysis.worst_bandwidth([1.7e6, 1.5e6, 1.25e6]) == 1.25e6


def test_worst_peaking_in_either_order():
    assert analysis.worst_peaking([0.4, 1.6]) == 1.6
    assert analysis.worst_peaking([1.6, 0.4]) == 1.6


# FIGURES

def test_figures_follow_the_fine_gain_across_the_window():
    tables = LinearTables(100e3, 100e3)
    g = tap_gain(tables)
    gains = [(0.128 / g, 0.002 / g)] * 4
    result = analysis.figures(tables, starter(gains), log=lambda _: None)
    assert result["bandwidth_mhz_n20_min"] < 1.453 < result["bandwidth_mhz_n20_max"]
    assert result["bandwidth_mhz"] == pytest.approx(1.453, rel=0.03)
    assert result["peaking_db"] == pytest.approx(0.777, abs=0.02)

    falling = LinearTables(130e3, 70e3)
    result = analysis.figures(falling, starter(gains), log=lambda _: None)
    assert result["bandwidth_mhz_n20_max"] > 1.6 and result["bandwidth_mhz_n20_min"] < 1.3
    assert result["bandwidth_mhz"] in (result["bandwidth_mhz_n20_min"], result["bandwidth_mhz_n20_max"])


def test_gains_are_read_once_the_table_has_settled():
    tables = LinearTables(100e3, 100e3)
    g = tap_gain(tables)
    slow, right = [(0.064 / g, 0.001 / g)] * 4, [(0.128 / g, 0.002 / g)] * 4
    start = lambda tables, ratio, temperature: (SettlingLogic(slow, right, analysis.GAIN_SETTLE_CYCLES - 1),
                                                IdlePlant())
    result = analysis.figures(tables, start, log=lambda _: None)
    assert result["bandwidth_mhz"] == pytest.approx(1.453, rel=0.03)
    start = lambda tables, ratio, temperature: (SettlingLogic(right, slow, analysis.GAIN_SETTLE_CYCLES - 1),
                                                IdlePlant())
    assert analysis.figures(tables, start, log=lambda _: None)["bandwidth_mhz"] < 0.8


def test_a_table_that_never_lands_fails():
    gains = [(50, 1)] * 4
    start = lambda tables, ratio, temperature: (SettlingLogic(gains, gains, analysis.GAIN_SETTLE_CYCLES + 1),
                                                IdlePlant())
    with pytest.raises(analysis.FigureError, match="still runs"):
        analysis.figures(LinearTables(), start, log=lambda _: None)


def test_lock_lost_while_the_table_settles_fails():
    gains = [(50, 1)] * 4
    start = lambda tables, ratio, temperature: (SettlingLogic(gains, gains, 10, drop_at=5), IdlePlant())
    with pytest.raises(analysis.FigureError, match="dropped"):
        analysis.figures(LinearTables(), start, log=lambda _: None)


# GARBLED INPUT

def test_negative_or_missing_gains_fail():
    with pytest.raises(analysis.FigureError):
        analysis.open_loop(-1, 1, 0.002)
    with pytest.raises(analysis.FigureError):
        analysis.open_loop(float("nan"), 1, 0.002)
    with pytest.raises(analysis.FigureError):
        analysis.open_loop(0, 0, 0.002)


def test_unstable_loop_fails():
    with pytest.raises(analysis.FigureError, match="unstable"):
        analysis.bandwidth_and_peaking(analysis.jitter_transfer(640, 10, 0.01))


def test_empty_or_nan_worst_fails():
    for bad in ([], [float("nan")]):
        with pytest.raises(analysis.FigureError):
            analysis.worst_bandwidth(bad)
        with pytest.raises(analysis.FigureError):
            analysis.worst_peaking(bad)


def test_wrong_fine_sign_or_missing_tap_fails():
    rising = LinearTables(-100e3, -100e3)
    with pytest.raises(analysis.FigureError, match="fall"):
        analysis.local_gain(rising, 64, 256, 27.0)
    no_tap = LinearTables(tap_s=None)
    with pytest.raises(analysis.FigureError, match="tap"):
        analysis.local_gain(no_tap, 64, 256, 27.0)


def test_wrong_number_of_segments_fails():
    tables = LinearTables()
    logic = FixedLogic([(50, 1)] * 3)
    with pytest.raises(analysis.FigureError, match="segment"):
        analysis.operating_points(tables, logic, 27.0)


def test_parked_or_unlocked_logic_fails():
    parked = starter([(50, 1)] * 4, flags={"band": True})
    with pytest.raises(analysis.FigureError, match="band"):
        analysis.figures(LinearTables(), parked, log=lambda _: None)
    unlocked = starter([(50, 1)] * 4, lock=False)
    with pytest.raises(analysis.FigureError, match="not in lock"):
        analysis.figures(LinearTables(), unlocked, log=lambda _: None)


# TWIN LOOP

def test_twin_loop_follows_the_transfer_function_after_a_phase_step():
    from model import logic as twin
    from model.plant import PERIOD, Plant, Tables

    tables = Tables.synthetic()
    logic = twin.Logic(ratio20=True)
    logic.write(twin.CTRL, twin.RUN | twin.RATIO20 | twin.TRACKER)
    loop = analysis.Loop(logic, Plant(tables, 20, 27.0))
    for _ in range(3000):
        loop.step()
    assert logic.lock
    before = np.mean([loop.step()["error_s"] for _ in range(50)])

    # Stay below the loss threshold so that the loop keeps its tracking gear.
    jump = 120e-12
    loop.plant.jump(jump)
    errors = np.array([loop.step()["error_s"] for _ in range(60)]) - before
    kp, ki = logic.gains()[analysis.segment_of(logic.fine)]
    g = tables.fine_gain(logic.coarse, logic.fine, 27.0, 20)
    transfer = control.feedback(1, analysis.open_loop(kp, ki, g, tables.ckr_delay_s / PERIOD))
    _, expected = control.step_response(transfer, T=np.arange(60) * PERIOD)
    assert abs(errors[1] - errors[0]) < 0.25 * tables.tap_s
    assert np.max(np.abs(errors - jump * np.ravel(expected))) < 0.5 * tables.tap_s
