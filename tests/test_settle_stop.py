import importlib.util

import numpy as np
import pytest

from baftune.loop import LoopError
from baftune.spice import ROOT

spec = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

COUNT = settle.HELD_CYCLES + settle.AFTER_CYCLES


def flags(unlocked, locked):
    return np.array([0] * unlocked + [1] * locked)


def test_a_stopped_run_ends_on_its_last_logged_cycle():
    assert settle.cycles_run(True, 37 + COUNT, flags(37, COUNT)) == 37 + COUNT
    assert settle.cycles_run(True, 24 + COUNT, flags(24, COUNT)) == 24 + COUNT


def test_a_run_that_never_stopped_ran_every_cycle():
    assert settle.cycles_run(False, settle.MAX_CYCLES + 1, flags(settle.MAX_CYCLES + 1, 0)) == settle.MAX_CYCLES


def test_a_stop_without_the_lock_held_fails():
    broken = flags(30, COUNT)
    broken[-settle.AFTER_CYCLES] = 0
    with pytest.raises(LoopError):
        settle.cycles_run(True, broken.size, broken)
    with pytest.raises(LoopError):
        settle.cycles_run(True, 30 + COUNT, flags(31, COUNT - 1))


def test_a_stop_after_the_last_measured_cycle_keeps_every_cycle():
    late = flags(settle.MAX_CYCLES + 1 - COUNT, COUNT)
    assert settle.cycles_run(True, late.size, late) == settle.MAX_CYCLES


def test_a_stop_too_early_fails():
    with pytest.raises(LoopError):
        settle.cycles_run(True, COUNT - 1, flags(0, COUNT - 1))
