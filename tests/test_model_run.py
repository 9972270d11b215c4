import numpy as np
import pytest

from model import calibrate, run
from model.calibrate import CalibrationError
from model.plant import PERIOD, Tables


def exact(**knobs):
    return Tables.synthetic(target_offset=0.0, **knobs)


# CALIBRATION FROM THE TABLES
def test_estimate_known_answers():
    tables = exact()
    presets = calibrate.estimate(tables, 20, 27.0)
    assert (presets["coarse_preset"], presets["fine_preset"]) == (64, 256)
    assert presets["taps_per_period"] == round(16 * 1e-9 / 26e-12)
    chord = 20 * (1 / tables.frequency(64, 160, 27) - 1 / tables.frequency(64, 64, 27)) / 96 / 26e-12
    assert presets["fine_gain"][0] == round(chord * 65536)
    assert presets["step_up"] / 16 == pytest.approx(0.4 * 511, rel=0.05)
    assert presets["step_up"] < presets["step_down"] * 1.1 and presets["step_down"] < presets["step_up"] * 1.1
    assert presets["source"] == "tables"


def test_estimate_follows_the_gain_and_step_knobs():
    gains = calibrate.estimate(exact(gain_ratio=1.7), 20, 27.0)["fine_gain"]
    assert gains[0] > gains[1] > gains[2] > gains[3]
    assert gains[0] / gains[3] == pytest.approx(1.7 ** (288 / 384), rel=0.02)
    # the step is measured on the walk, so 0.71 of the range needs no room in the fine range
    presets = calibrate.estimate(exact(step_share=0.71), 20, 27.0)
    assert presets["step_up"] / 16 == pytest.approx(0.71 * 511, rel=0.03)


def test_estimate_at_ratio_16_and_other_temperatures():
    tables = exact(target_hz=0.8e9)
    cold = calibrate.estimate(tables, 16, -40.0)
    hot = calibrate.estimate(tables, 16, 125.0)
    assert hot["coarse_preset"] > cold["coarse_preset"]
    assert hot["taps_per_period"] == cold["taps_per_period"] == round(16 * 1.25e-9 / 26e-12)


def test_estimate_fails_without_a_band():
    with pytest.raises(CalibrationError):
        calibrate.estimate(exact(shift=30.0), 20, 27.0)
    with pytest.raises(CalibrationError):
        calibrate.calibrate(exact(), 18)
    with pytest.raises(CalibrationError):
        calibrate.calibrate(exact(), 20, source="guess")


# STEP RESPONSE
@pytest.mark.parametrize("step_ps", [150, -150])
def test_step_response_settles_towards_zero(step_ps):
    tables = exact()
    presets = calibrate.estimate(tables, 20, 27.0)
    errors = calibrate.step_response(tables, presets, step_ps * 1e-12, 70) * 1e12
    assert errors[0] == pytest.approx(step_ps, abs=1.0)
    # one period of latency: the first update moves the fine code for the period after the next sample
    assert errors[1] == pytest.approx(errors[0], abs=1.0)
    assert abs(errors[2]) < abs(errors[1]) - 5
    assert np.max(np.abs(errors[-20:])) < 0.04 * 1e3


def test_step_response_rejects_a_step_beyond_half_a_period():
    tables = exact()
    with pytest.raises(CalibrationError):
        calibrate.step_response(tables, calibrate.estimate(tables, 20), 11e-9, 10)


def test_preset_start_locks_and_raises_the_fine_code_when_fdiv_is_early():
    tables = exact()
    presets = calibrate.estimate(tables, 20, 27.0)
    loop = run.from_presets(tables, 20, presets, 27.0, phase_s=200e-12)
    data = run.trace(loop, 120)
    moved = data["fine"][data["fine"] != presets["fine_preset"]]
    assert moved.size and moved[0] > presets["fine_preset"]
    assert data["lock"][-1] == 1
    assert np.all(data["coarse"] == 64)


def test_locked_gives_a_loop_in_lock():
    loop = run.locked(exact(), 20, 27.0)
    assert loop.logic.lock and loop.logic.state == 7


# LOCK TIME
class StandIn:
    """Logic that locks after a number of cycles set by its plant's start phase."""

    def __init__(self, ratio20=True):
        self.coarse, self.fine, self.tdc_mode, self.lock, self.state, self.cycles = 64, 256, 0, False, 0, 0
        self.flags = {"band": False}
        self.limit = None

    def write(self, address, value):
        pass

    def step(self, q, up, dn, ck4_count=0):
        self.cycles += 1
        self.lock = self.limit is not None and self.cycles >= self.limit


def test_lock_figures_take_the_worst_start_and_count_misses(monkeypatch):
    limits = {16: [300, 500, 200], 20: [700, None, 100]}
    made = []

    def start(tables, ratio, temperature, phase_s, seed, scale):
        loop = run.Loop(StandIn(), run.Plant(tables, ratio, temperature, phase_s, seed))
        loop.logic.limit = limits[ratio][seed]
        made.append((ratio, seed))
        return loop

    monkeypatch.setattr(run, "from_reset", start)
    found = run.lock_figures(exact(), count=3, cycles=1000, log=lambda text: None)
    assert found["lock_us_n16"] == pytest.approx(500 * PERIOD * 1e6)
    assert found["lock_us_n20"] == pytest.approx(1000 * PERIOD * 1e6)
    assert found["lock_misses"] == 1 and found["lock_us"] == found["lock_us_n20"]
    assert found["state_idle_cycles"] == 1000 and found["state_idle_us"] == pytest.approx(20.0)
    limits[20] = [100, 200, 50]
    found = run.lock_figures(exact(), count=3, cycles=1000, log=lambda text: None)
    assert found["lock_us"] == pytest.approx(500 * PERIOD * 1e6) and found["lock_misses"] == 0
    assert found["lock_margin_us"] == pytest.approx(20 - 500 * PERIOD * 1e6)
    assert found["state_idle_cycles"] == 500
    assert len(made) == 12


class Scripted:
    """A loop whose logic walks through given (state, cycles) and locks after the last, or raises a flag."""

    def __init__(self, script, fail=False):
        self.states = [state for state, count in script for _ in range(count)]
        self.fail = fail
        self.logic = StandIn()
        self.logic.state = self.states[0]

    def step(self):
        self.states.pop(0)
        if self.states:
            self.logic.state = self.states[0]
        elif self.fail:
            self.logic.flags["band"] = True
        else:
            self.logic.lock = True


def test_lock_steps_count_each_state_and_add_a_repeated_one():
    found, spent = run.lock_steps(Scripted([(1, 10), (2, 231), (4, 40), (5, 80), (4, 25), (7, 90)]))
    assert found == 476
    assert spent == {"start": 10, "band": 231, "acquire": 65, "gain": 80, "track": 90}


def test_lock_steps_without_lock():
    found, spent = run.lock_steps(Scripted([(1, 10), (2, 30)], fail=True))
    assert found is None and spent == {"start": 10, "band": 30}
    found, spent = run.lock_steps(Scripted([(1, 10), (2, 3000)]), cycles=100)
    assert found is None and spent == {"start": 10, "band": 90}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_steps_take_each_state_longest_in_sequence_order(order):
    starts = [{"track": 90, "band": 231, "start": 10}, {"band": 300, "track": 60, "acquire": 40}][::order]
    worst = run.worst_steps(starts)
    assert list(worst) == ["start", "band", "acquire", "track"]
    assert worst["band"] == pytest.approx(300 * PERIOD) and worst["track"] == pytest.approx(90 * PERIOD)
    assert worst["start"] == pytest.approx(0.2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cycles_take_each_state_most_cycles(order):
    starts = [{"band": 264, "acquire": 224, "gain": 80}, {"band": 250, "acquire": 75, "gain": 203, "step": 177}]
    worst = run.worst_cycles(starts[::order])
    assert worst == {"band": 264, "acquire": 224, "gain": 203, "step": 177}
    assert list(worst) == ["band", "acquire", "gain", "step"]


def test_worst_steps_reject_no_start_and_an_unknown_state():
    with pytest.raises(run.RunError):
        run.worst_steps([])
    with pytest.raises(run.RunError):
        run.worst_steps([{"warmup": 5}])
    for count in (-1, 2.5, None):
        with pytest.raises(run.RunError):
            run.worst_cycles([{"band": count}])


def test_starts_are_seeded_and_spread():
    first, again = run.starts(20), run.starts(20)
    assert first == again and len(first) == run.STARTS >= 64
    assert len({round(s["phase_s"], 12) for s in first}) == run.STARTS
    assert run.starts(20, 8) == first[:8]
    assert all(-40 <= s["temperature"] <= 125 and abs(s["scale"] - 1) <= run.BAND_SPREAD for s in first)
    assert run.starts(16) != first


@pytest.mark.parametrize("knobs", [dict(step_share=1.7), dict(step_share=0.1), dict(fine_range=0.01),
                                   dict(fine_range=0.12)])
def test_estimate_flags_a_step_or_gain_beyond_the_logic_limits(knobs):
    with pytest.raises(CalibrationError, match="limits"):
        calibrate.estimate(exact(**knobs), 20, 27.0)
