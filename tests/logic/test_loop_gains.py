import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_PERIOD = 20e-9
FINE_GAIN = 100e3  # Hz per fine LSB at 1 GHz


def reset_shift(name):
    text = (ROOT / "rtl" / "baftune_registers.sv").read_text()
    match = re.search(rf"^\s*{name}\s*<=\s*4'd(\d+);", text, re.M)
    assert match, f"no reset value for {name}"
    return int(match.group(1))


def closed_loop(fine_gain, kp, ki):
    """Bandwidth and peaking of the sampled loop with the filter's one cycle of latency."""
    frequency = np.logspace(4, np.log10(25e6), 20000)
    z = np.exp(2j * np.pi * frequency * REFERENCE_PERIOD)
    filter_gain = kp + ki / (1 - 1 / z)
    open_loop = fine_gain * REFERENCE_PERIOD * filter_gain * z**-2 / (1 - 1 / z)
    magnitude = 20 * np.log10(np.abs(open_loop / (1 + open_loop)))
    below = np.flatnonzero(magnitude < -3)
    assert below.size, "closed loop never falls 3 dB"
    return frequency[below[0]], magnitude.max()


def damping(fine_gain, kp, ki):
    natural = np.sqrt(fine_gain * ki / REFERENCE_PERIOD)
    return fine_gain * kp / (2 * natural)


def test_reset_gains_meet_bandwidth_and_damping():
    kp = 2 ** reset_shift("kp_shift")
    ki = 2 ** reset_shift("ki_shift")
    bandwidth, peak = closed_loop(FINE_GAIN, kp, ki)
    assert damping(FINE_GAIN, kp, ki) >= 1.2
    assert 1.3e6 < bandwidth < 1.7e6
    assert peak < 1.1


def test_known_loop_figures():
    assert abs(damping(100e3, 64, 1) - 1.431) < 0.001
    bandwidth, peak = closed_loop(100e3, 64, 1)
    assert abs(bandwidth - 1.45e6) < 0.02e6 and abs(peak - 0.78) < 0.02
    slow, _ = closed_loop(50e3, 64, 1)
    fast, _ = closed_loop(200e3, 64, 1)
    assert slow < bandwidth / 1.8 and fast > bandwidth * 2


def test_integral_gain_sets_damping():
    assert damping(100e3, 64, 2) < 1.2 < damping(100e3, 64, 1)
    _, damped = closed_loop(100e3, 64, 1)
    _, peaked = closed_loop(100e3, 64, 2)
    assert peaked > damped + 0.5
