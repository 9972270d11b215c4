from fractions import Fraction

import pytest

from model.logic import Tracker

BOUNDS = (0, 2560, 4096, 5632, 8192)   # segment bounds, 1/16 code
FLAT = [5120] * 4
FALLING = [7000, 6000, 5000, 4000]      # gain falling 1.75 times from the bottom segment to the top


def exact_codes(start, frequency, table):
    """Codes (1/16 code) of a path from start that takes frequency (2^-20 tap a cycle), towards the nearer end."""
    up = start < 4096
    position, left, codes = start, Fraction(frequency), Fraction(0)
    s = next(k for k in range(4) if BOUNDS[k] <= start < BOUNDS[k + 1])
    while True:
        room = BOUNDS[s + 1] - position if up else position - BOUNDS[s]
        end = s == (3 if up else 0)
        if end or left <= room * table[s]:
            return codes + left / table[s]
        left -= room * table[s]
        codes += room
        position = BOUNDS[s + 1] if up else BOUNDS[s]
        s += 1 if up else -1


def cycle(tracker, start, table, load=False, steps=(0, 0), tracking=False, run=True, fault=False):
    tracker.evaluate(run, tracking, True, fault, start << 12, start, 64)
    tracker.edge(run, tracking, False, fault, table, load, *steps)


def converted(tracker, start, table, steps, limit=400):
    """Runs the engine from start until a conversion begun there has finished; (delta, delta_up) and its cycles.
    The first conversion to finish may have begun before the start moved, so the second is taken."""
    finished = []
    for count in range(limit):
        cycle(tracker, start, table, steps=steps)
        if tracker.fresh_due:
            finished.append(count)
            if len(finished) == 2:
                return (tracker.delta, tracker.delta_up), finished[1] - finished[0]
    raise AssertionError(f"no conversion within {limit} cycles")


def loaded(steps, start, table):
    tracker = Tracker()
    cycle(tracker, start, table, load=True, steps=steps)
    converted(tracker, start, table, steps)
    return tracker


def test_load_is_the_step_times_the_gain_of_the_integral_segment():
    tracker = loaded((3200, 2400), 4000, FALLING)
    assert (tracker.frequency_up, tracker.frequency_down) == (3200 * 6000, 2400 * 6000)


def test_flat_gains_give_back_the_step():
    tracker = loaded((3200, 2400), 4000, FLAT)
    for start, want in ((800, (3200, True)), (3000, (3200, True)), (7400, (2400, False)), (5000, (2400, False))):
        assert converted(tracker, start, FLAT, (3200, 2400))[0] == want


@pytest.mark.parametrize("start", [800, 7400, 3000, 5200])
def test_falling_gains_follow_the_path(start):
    tracker = loaded((3200, 3200), 4100, FALLING)
    (delta, up), _ = converted(tracker, start, FALLING, (3200, 3200))
    frequency = tracker.frequency_up if up else tracker.frequency_down
    assert up == (start < 4096)
    assert 0 <= exact_codes(start, frequency, FALLING) - delta < 1


def test_steps_from_the_two_ends_differ_as_the_gains():
    # The same frequency takes more codes down from the top, where the gain is low, than up from the bottom.
    tracker = loaded((3200, 3200), 4100, FALLING)
    (up_codes, _), _ = converted(tracker, 800, FALLING, (3200, 3200))
    (down_codes, _), cycles = converted(tracker, 7400, FALLING, (3200, 3200))
    assert up_codes < 3200 * 0.85 and down_codes > 3200 * 1.05
    assert cycles < 120


def test_zero_gain_saturates():
    tracker = loaded((3200, 3200), 4100, [0] * 4)
    assert converted(tracker, 800, [0] * 4, (3200, 3200))[0] == (0xFFFF, True)


def residual_after_hop(hop_up, residual):
    """Both frequencies after a hop whose integral settles residual (1/16 code) beyond where it moved."""
    tracker = loaded((3200, 2400), 4100, FLAT)
    start = 800 if hop_up else 7400
    (delta, _), _ = converted(tracker, start, FLAT, (3200, 2400))
    tracker.evaluate(True, True, True, False, start << 12, start, 64)
    assert tracker.handover and tracker.handover_up == hop_up
    tracker.edge(True, True, False, False, FLAT, False, 3200, 2400)
    landed = start + (delta if hop_up else -delta) + residual
    for _ in range(200):
        cycle(tracker, landed, FLAT, steps=(3200, 2400), tracking=True)
    return tracker.frequency_up, tracker.frequency_down


@pytest.mark.parametrize("hop_up", [True, False])
@pytest.mark.parametrize("residual", [40, -40])
def test_residual_corrects_both_directions_by_half(hop_up, residual):
    up, down = residual_after_hop(hop_up, residual)
    change = (residual if hop_up else -residual) * 5120 // 2
    assert (up, down) == (3200 * 5120 + change, 2400 * 5120 + change)


def test_hop_waits_for_a_conversion_of_the_loaded_steps():
    tracker = loaded((3200, 2400), 800, FLAT)
    tracker.evaluate(True, True, True, False, 800 << 12, 800, 64)
    assert tracker.handover
    cycle(tracker, 800, FLAT, load=True, steps=(3000, 2400))
    tracker.evaluate(True, True, True, False, 800 << 12, 800, 64)
    assert not tracker.handover
    (delta, up), _ = converted(tracker, 800, FLAT, (3000, 2400))
    assert (delta, up) == (3000, True)
