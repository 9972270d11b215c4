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


# STAND-IN FOR HELD CODES
LADDER = {"r_inner": 630.0, "c_inner": 2.1e-12, "r_outer": 200.0, "c_outer": 0.35e-12}
FREQUENCIES = np.logspace(6, 10, 17)


def test_fit_ladder_recovers_a_known_ladder():
    found = coarse.fit_ladder(FREQUENCIES, coarse.ladder_impedance(FREQUENCIES, **LADDER))
    for name, value in LADDER.items():
        assert found[name] == pytest.approx(value, rel=0.01)
    assert found["misfit"] < 1e-3


def test_ladder_impedance_is_its_resistance_at_low_frequency_and_falls():
    impedance = coarse.ladder_impedance(FREQUENCIES, **LADDER)
    assert impedance[0].real == pytest.approx(830.0, rel=1e-3)
    assert abs(impedance[-1]) < 100 and impedance[-1].imag < 0


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "negative", "inductive"])
def test_fit_ladder_rejects_a_garbled_impedance(garble):
    frequency, impedance = FREQUENCIES.copy(), coarse.ladder_impedance(FREQUENCIES, **LADDER)
    if garble == "nan":
        impedance[4] = np.nan
    elif garble == "short":
        frequency, impedance = frequency[:4], impedance[:4]
    elif garble == "backwards":
        frequency = frequency[::-1]
    elif garble == "negative":
        impedance = -impedance
    else:
        impedance = 500 + 2j * np.pi * frequency * 1e-8
    with pytest.raises(MeasurementError):
        coarse.fit_ladder(frequency, impedance)


def write_outputs(folder, codes, columns=3):
    impedance = coarse.ladder_impedance(FREQUENCIES, **LADDER)
    for code in codes:
        data = np.column_stack([FREQUENCIES, impedance.real, impedance.imag])[:, :columns]
        np.savetxt(folder / f"held_{code}.txt", data)
    return "\n".join(f"coarse_vc {code} {0.75 - 0.005 * code}" for code in codes)


def test_read_outputs_pairs_each_code_with_its_file(tmp_path):
    log = write_outputs(tmp_path, [0, 64])
    found = coarse.read_outputs(log, tmp_path, [0, 64], "held")
    assert found[64][0] == pytest.approx(0.43)
    assert found[0][2][0].real == pytest.approx(830.0, rel=1e-3)


@pytest.mark.parametrize("garble", ["no echo", "no file", "columns"])
def test_read_outputs_rejects_a_missing_or_garbled_read(tmp_path, garble):
    log = write_outputs(tmp_path, [0, 64], columns=2 if garble == "columns" else 3)
    if garble == "no echo":
        log = log.split("\n")[0]
    elif garble == "no file":
        (tmp_path / "held_64.txt").unlink()
    with pytest.raises(MeasurementError):
        coarse.read_outputs(log, tmp_path, [0, 64], "held")


def held(codes):
    return {code: LADDER | {"vc": 0.75 - 0.005 * code, "misfit": 0.1} for code in codes}


def test_one_held_code_drives_vc_through_its_ladder():
    lines, initial = coarse.held_lines(held([64]), [(0.0, 64)])
    assert "Rcoarse_outer64 coarse_middle64 vc 200" in lines
    assert "Vcoarse_tap64 coarse_tap64 vss 0.43" in lines
    assert not any(line.startswith("S") for line in lines)


def test_a_hop_switches_one_ladder_off_and_the_next_on():
    lines, initial = coarse.held_lines(held([64, 70]), [(0.0, 64), (8e-9, 70), (16e-9, 64)])
    switches = {line.split()[0] for line in lines if line.startswith("S")}
    assert switches == {"Scoarse64", "Scoarse70"}
    control = next(line for line in lines if line.startswith("Vcoarse_on70"))
    assert control.endswith("pwl(0 0 8.02500e-09 0 8.05000e-09 1 1.60250e-08 1 1.60500e-08 0)")
    assert ".ic v(coarse_middle70)=0.4 v(coarse_out70)=0.4" in initial


@pytest.mark.parametrize("schedule", [[], [(1e-9, 64)], [(0.0, 64), (0.0, 70)], [(0.0, 64), (8e-9, 71)]])
def test_held_lines_reject_a_bad_schedule(schedule):
    with pytest.raises(MeasurementError):
        coarse.held_lines(held([64, 70]), schedule)
