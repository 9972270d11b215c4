import numpy as np
import pytest

from baftune import coarse
from baftune.edges import MeasurementError
from model import characterise

HOLD = 20.0
TAU = 2.0e-9


def staircase(levels, tau=TAU, kick=0.0, ring=0.0, hold=HOLD):
    """Each hold settles from the last level to its own with time constant tau. A kick is a 1 ns triangle of
    that height beyond the new level, 2 ns after the edge, and ring a ripple of that share of the move."""
    time = np.arange(0, len(levels) * hold * 1e-9 + 1e-12, 10e-12)
    value = np.full_like(time, levels[0])
    for index in range(1, len(levels)):
        edge = index * hold * 1e-9
        after = time > edge
        move = levels[index] - levels[index - 1]
        since = time[after] - edge
        bump = np.clip(1 - np.abs(since - 2e-9) / 0.5e-9, 0, None)
        value[after] = (levels[index] - move * np.exp(-since / tau) + np.sign(move) * kick * bump
                        + ring * move * np.sin(2 * np.pi * since / 0.4e-9))
    return time, value


# HOLD LEVELS
def test_hold_levels_read_each_code():
    levels = 0.75 - 0.005 * np.arange(6)
    time, value = staircase(levels)
    assert coarse.hold_levels(time, value, 6) == pytest.approx(levels, abs=1e-6)


def test_hold_levels_wants_the_whole_staircase():
    time, value = staircase([0.5, 0.4])
    with pytest.raises(MeasurementError, match="short of"):
        coarse.hold_levels(time, value, 3)


@pytest.mark.parametrize("change", ["nan", "ragged", "backwards"])
def test_hold_levels_rejects_a_garbled_wave(change):
    time, value = staircase([0.5, 0.4, 0.3])
    if change == "nan":
        value[100] = np.nan
    elif change == "ragged":
        value = value[:-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasurementError):
        coarse.hold_levels(time, value, 3)


# SETTLING
def test_settling_of_an_exponential_is_tau_times_ln_100():
    time, value = staircase([0.5, 0.495, 0.49])
    found = coarse.settling_times(time, value, [0, 1, 2])
    assert found == pytest.approx([TAU * np.log(100) * 1e9] * 2, abs=0.02)


@pytest.mark.parametrize("taus", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_settling_tells_the_moves_apart(taus):
    fast, slow = staircase([0.5, 0.495], tau=taus[0]), staircase([0.5, 0.495, 0.5], tau=taus[1])
    time = slow[0]
    value = np.where(time <= HOLD * 2e-9, np.interp(time, *fast), slow[1])
    found = coarse.settling_times(time, value, [0, 1, 0])
    assert found[0] == pytest.approx(taus[0] * np.log(100) * 1e9, abs=0.02)
    assert found[1] == pytest.approx(taus[1] * np.log(100) * 1e9, abs=0.02)


def test_a_move_that_never_settles_reads_its_hold():
    time, value = staircase([0.5, 0.495, 0.49], ring=0.05)
    assert coarse.settling_times(time, value, [0, 1, 2])[0] == HOLD


@pytest.mark.parametrize("levels", [(0.5, 0.495), (0.495, 0.5)])
def test_excursion_of_a_kick(levels):
    time, value = staircase(levels, tau=0.2e-9, kick=0.003)
    assert coarse.excursions(time, value, [0, 1])[0] == pytest.approx(0.003, rel=0.01)


def test_a_plain_exponential_has_no_excursion():
    time, value = staircase([0.5, 0.495, 0.5])
    assert np.all(coarse.excursions(time, value, [0, 1, 0]) < 1e-6)


def test_code_sources_hold_each_code():
    text = coarse.code_sources([0, 1, 3], 1.2, hold_ns=10)
    bit0 = next(line for line in text.split("\n") if line.startswith("Vc0 "))
    assert "10n 0.0 10.05n 1.2" in bit0
    bit1 = next(line for line in text.split("\n") if line.startswith("Vc1 "))
    assert "20n 0.0 20.05n 1.2" in bit1 and "10n" not in bit1
    assert coarse.ramp_codes()[:2] == [0, 1] and coarse.ramp_codes()[-3:] == [0, 127, 0]


# TAPS AT DC
def tap_log(taps, outputs):
    lines = []
    for code, values in taps.items():
        lines.append(f"coarse_out {code} {outputs[code]:.9e}")
        lines += [f"coarse_tap {code} {tap} {value:.9e}" for tap, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def string_taps():
    return 0.75 - 0.00512 * np.arange(128)


def test_taps_give_every_code():
    taps = string_taps()
    log = tap_log({21: taps, 64: taps}, {21: taps[21], 64: taps[64]})
    assert characterise.taps_from_log(log, (21, 64)) == pytest.approx(taps)


@pytest.mark.parametrize("codes", [(21, 64), (64, 21)])
def test_an_output_off_its_tap_fails(codes):
    taps = string_taps()
    outputs = {21: taps[21], 64: taps[64]}
    outputs[codes[1]] += 0.002
    with pytest.raises(MeasurementError, match=f"code {codes[1]} puts"):
        characterise.taps_from_log(tap_log({21: taps, 64: taps}, outputs), codes)


def test_taps_that_move_with_the_code_fail():
    taps = string_taps()
    moved = taps.copy()
    moved[40] += 0.001
    log = tap_log({21: taps, 64: moved}, {21: taps[21], 64: moved[64]})
    with pytest.raises(MeasurementError, match="move"):
        characterise.taps_from_log(log, (21, 64))


@pytest.mark.parametrize("cut", ["tap", "output", "empty"])
def test_a_missing_tap_or_output_fails(cut):
    taps = string_taps()
    log = tap_log({21: taps}, {21: taps[21]})
    if cut == "tap":
        log = log.replace("coarse_tap 21 127 ", "coarse_tap 21 x ")
    elif cut == "output":
        log = log.replace("coarse_out 21", "coarse_out x")
    else:
        log = ""
    with pytest.raises(MeasurementError):
        characterise.taps_from_log(log, (21,))
