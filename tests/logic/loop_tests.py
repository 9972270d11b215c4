import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from closed_loop import (ClosedLoop, PERIOD_PS, READ_DELAY_PS, REFERENCE_PERIOD, load_models, loop_response,
                         sequencer_states, unknown_outputs)

# LIMITS
LOCK_LIMIT = 1000        # 20 us from reset
FAIL_LIMIT = 2500
PARK_CYCLES = 256
LOCK_ERROR = 0.04        # of an oscillator period
LOSS_ERROR = 0.15
SEGMENTS = ((64, 160), (160, 256), (256, 352), (352, 448))


# SCENARIOS
def synthetic(ratio=20, **knobs):
    _, _, Tables = load_models()
    knobs.setdefault("target_hz", 50e6 * ratio)
    return Tables.synthetic(**knobs)


def start_word(ratio):
    """ctrl as after reset, with run set and the ratio chosen."""
    import model.logic as twin
    word = twin.RESET[twin.CTRL] | twin.RUN
    return word if ratio == 20 else word & ~twin.RATIO20


async def begin(dut, tables, ratio, temperature=27.0, phase_s=0.0, seed=1, jitter_s=0.0):
    """Reset, then start the sequence with the plant in the loop."""
    import model.logic as twin
    Logic, Plant, _ = load_models()
    plant = Plant(tables, ratio, temperature=temperature, phase_s=phase_s, seed=seed, jitter_s=jitter_s)
    loop = ClosedLoop(dut, plant, Logic(ratio20=ratio == 20))
    await loop.reset()
    loop.write(twin.CTRL, start_word(ratio))
    return loop


def trace(loop):
    """States entered with their cycles, and the last codes, for a failure message."""
    names = {code: name for name, code in sequencer_states().items()}
    entered = []
    for before, after in zip([None] + loop.history[:-1], loop.history):
        if before is None or after.state != before.state:
            entered.append(f"{names.get(after.state, after.state)}@{after.cycle}")
    last = loop.history[-1] if loop.history else None
    codes = f"coarse {last.coarse} fine {last.fine} error {last.error_s * 1e12:.0f} ps" if last else "no cycle"
    return f"{' '.join(entered[-12:])}; {codes}; flags {flags_set(loop)}"


def flags_set(loop):
    return sorted(name for name, value in dict(loop.twin.flags).items() if value)


def state_code(fragment):
    matches = [code for name, code in sequencer_states().items() if fragment in name]
    assert matches, f"the sequencer declares no state named like {fragment}"
    return matches[0]


def period_s(loop):
    return 1 / loop.plant.frequency_hz if loop.plant.frequency_hz else 1 / (50e6 * loop.plant.ratio)


async def lock_and_hold(loop, limit=LOCK_LIMIT, hold=64, what="lock"):
    start = loop.cycle
    locked = await loop.run(limit, until=lambda record: record.lock)
    assert locked is not None, f"{what}: no lock within {limit} cycles ({trace(loop)})"
    for _ in range(hold):
        record = await loop.step()
        assert record.lock, f"{what}: lock dropped at cycle {record.cycle} ({trace(loop)})"
    error = max(abs(record.error_s) for record in loop.history[-16:])
    assert error < LOCK_ERROR * period_s(loop), \
        f"{what}: phase error {error * 1e12:.1f} ps in lock ({trace(loop)})"
    assert not flags_set(loop), f"{what}: flags {flags_set(loop)} set in lock"
    return locked - start


def fine_share(loop):
    return loop.history[-1].fine / 511


# LOCK FROM RESET
async def lock_from_reset(dut, ratio, band=None, **knobs):
    loop = await begin(dut, synthetic(ratio, **knobs), ratio)
    cycles = await lock_and_hold(loop)
    if band is not None:
        assert loop.history[-1].coarse == band, f"locked in band {loop.history[-1].coarse}, not {band}"
    dut._log.info("locked after %d cycles at coarse %d fine %d", cycles, loop.history[-1].coarse,
                  loop.history[-1].fine)
    return loop


@cocotb.test()
async def lock_from_reset_n20(dut):
    await lock_from_reset(dut, 20)


@cocotb.test()
async def lock_from_reset_n16(dut):
    await lock_from_reset(dut, 16)


@cocotb.test()
async def bands_20_percent_fast_n20(dut):
    await lock_from_reset(dut, 20, shift=1.2)


@cocotb.test()
async def bands_20_percent_slow_n20(dut):
    await lock_from_reset(dut, 20, shift=0.8)


@cocotb.test()
async def bands_20_percent_fast_n16(dut):
    await lock_from_reset(dut, 16, shift=1.2)


@cocotb.test()
async def bands_20_percent_slow_n16(dut):
    await lock_from_reset(dut, 16, shift=0.8)


# Synthetic bands are 0.018 apart in log frequency (0.4 of a 4.5 % fine range), so these shifts put the
# target in band 1 and band 126
@cocotb.test()
async def target_in_band_1(dut):
    await lock_from_reset(dut, 20, band=1, shift=math.exp(63 * 0.018))


@cocotb.test()
async def target_in_band_126(dut):
    await lock_from_reset(dut, 20, band=126, shift=math.exp(-62 * 0.018))


# FINE CODE NEAR EITHER END AND A HANDOVER
# About 20 codes a degree at 4.5 % of fine range, so 0.003 C a cycle walks 0.06 codes a cycle
RAMP_C = 0.003


async def ramp(loop, rate, until, limit, what):
    """Moves the temperature every cycle with lock held; returns the record at which until() held."""
    for _ in range(limit):
        loop.plant.temperature = loop.plant.temperature + rate
        record = await loop.step()
        assert record.lock, f"{what}: lock dropped at cycle {record.cycle} ({trace(loop)})"
        if until(record):
            return record
    raise AssertionError(f"{what}: not reached within {limit} cycles ({trace(loop)})")


async def handover(dut, share, heating):
    """Heating lowers the frequency, so the fine code falls toward 10 % and the band goes up."""
    loop = await begin(dut, synthetic(20), 20)
    await lock_and_hold(loop)
    rate = RAMP_C if heating else -RAMP_C
    code = round(share * 511)
    reached = (lambda record: record.fine <= code) if heating else (lambda record: record.fine >= code)
    await ramp(loop, rate, reached, 8000, f"walk to {share:.0%}")
    await lock_and_hold(loop, limit=64, what=f"lock near {share:.0%}")
    assert abs(fine_share(loop) - share) < 0.05, f"held at fine {loop.history[-1].fine}, not near {share:.0%}"

    coarse = loop.history[-1].coarse
    handed = await ramp(loop, rate, lambda record: record.coarse != coarse, 4000, "handover")
    assert handed.coarse == coarse + (1 if heating else -1), \
        f"coarse went from {coarse} to {handed.coarse} (heating {heating})"
    first = len(loop.history)
    for _ in range(128):
        loop.plant.temperature = loop.plant.temperature + rate
        record = await loop.step()
        assert record.lock, f"lock dropped at cycle {record.cycle} after the handover ({trace(loop)})"
        assert record.coarse == handed.coarse, f"coarse hopped again at cycle {record.cycle}"
    assert 0.3 < fine_share(loop) < 0.7, f"fine {loop.history[-1].fine} after the handover, not near mid-scale"
    worst = max(abs(record.error_s) for record in loop.history[first - 1:])
    assert worst < LOSS_ERROR * period_s(loop), f"phase error reached {worst * 1e12:.0f} ps after the handover"


@cocotb.test()
async def fine_near_20_percent_and_handover(dut):
    await handover(dut, 0.2, heating=True)


@cocotb.test()
async def fine_near_80_percent_and_handover(dut):
    await handover(dut, 0.8, heating=False)


# R19: HOPS FROM EITHER END OF THE FINE RANGE WITH UNEQUAL SEGMENT GAINS
# The gain falls 1.7 times from code 64 to code 448, so a band step takes about 1.5 times as many codes
# down from the top (about 461) as up from the bottom (about 51).
KICK_HZ = 1e6            # largest frequency error after a hop (R13, R14)


async def hop_from_range_end(dut, heating, gain_ratio=1.5):
    """A ramp walks the fine code to one end of the range and the tracker hops; the frequency error that the
    hop leaves stays under 1 MHz and the lock holds."""
    tables = synthetic(20, gain_ratio=gain_ratio)
    loop = await begin(dut, tables, 20)
    await lock_and_hold(loop)
    dut._log.info("gain table %s, plant %s", [f"{v:.4f}" for v in loop.twin.fine_gains()],
                  [f"{v:.4f}" for v in segment_gains(tables, loop.history[-1].coarse, 20)])
    rate = RAMP_C if heating else -RAMP_C
    coarse = loop.history[-1].coarse
    handed = await ramp(loop, rate, lambda record: record.coarse != coarse, 12000, "handover")
    assert handed.coarse == coarse + (1 if heating else -1), \
        f"coarse went from {coarse} to {handed.coarse} (heating {heating})"
    start = loop.history[-2].fine
    hop = len(loop.history)
    for _ in range(128):
        loop.plant.temperature = loop.plant.temperature + rate
        await loop.step()
    target = 50e6 * 20
    kick = max(abs(record.frequency_hz - target) for record in loop.history[hop:hop + 32])
    worst = max(abs(record.error_s) for record in loop.history[hop:])
    dut._log.info("hop %s from fine %d to %d: kick %.2f MHz, phase error %.0f ps", "up" if heating else "down",
                  start, loop.history[hop].fine, kick / 1e6, worst * 1e12)
    dropped = [record.cycle for record in loop.history[hop:] if not record.lock]
    assert not dropped, f"lock dropped at cycle {dropped[0]} after the hop ({trace(loop)})"
    assert kick < KICK_HZ, f"the hop from fine {start} kicked {kick / 1e6:.2f} MHz"
    assert worst < LOSS_ERROR * period_s(loop), f"phase error reached {worst * 1e12:.0f} ps after the hop"


@cocotb.test()
async def hop_up_from_bottom_unequal_gains(dut):
    """R19: heating walks the fine code down to about 51 and the band goes up."""
    await hop_from_range_end(dut, heating=True)


@cocotb.test()
async def hop_down_from_top_unequal_gains(dut):
    """R19: cooling walks the fine code up to about 461 and the band goes down."""
    await hop_from_range_end(dut, heating=False)


# REVIEW CASES
@cocotb.test()
async def start_9ns_early_n20(dut):
    """R9: a loop closing with fdiv 9 ns early sees its falling edge in the line."""
    loop = await begin(dut, synthetic(20), 20)
    acquire = state_code("acquire")
    entered = await loop.run(LOCK_LIMIT, until=lambda record: record.state == acquire)
    assert entered is not None, f"the acquire gear was never entered ({trace(loop)})"
    loop.plant.jump(9e-9 - loop.error_s)
    await lock_and_hold(loop, what="start 9 ns early")
    near = [record for record in loop.history[entered:] if 7.5e-9 < abs(record.error_s) < 9.5e-9]
    assert len(near) < 64, f"{len(near)} cycles spent 7.5 to 9.5 ns off ({trace(loop)})"


def true_steps(tables, coarse, fine, temperature=27.0):
    """Band steps up and down in fine codes as the calibration defines them: the frequency between the bands at
    the held fine code over the local fine slope there."""
    def frequency(band, code):
        return tables.frequency(band, code, temperature)
    slope = (frequency(coarse, fine - 8) - frequency(coarse, fine + 8)) / 16
    up = (frequency(coarse + 1, fine) - frequency(coarse, fine)) / slope
    down = (frequency(coarse, fine) - frequency(coarse - 1, fine)) / slope
    return up, down


async def band_step_within_2_percent(dut, target_offset):
    """R10: each direction's band step within 2 % with no room in the fine range."""
    tables = synthetic(20, step_share=0.71, target_offset=target_offset)
    loop = await begin(dut, tables, 20)
    await lock_and_hold(loop)
    step = state_code("step")
    held = [record.fine for record in loop.history if record.state == step]
    assert held, f"the step calibration never ran ({trace(loop)})"
    fine = max(set(held), key=held.count)
    up, down = loop.twin.step_estimates()
    true_up, true_down = true_steps(tables, loop.history[-1].coarse, fine)
    assert abs(up / true_up - 1) < 0.02 and abs(down / true_down - 1) < 0.02, \
        f"steps {up:.1f} up, {down:.1f} down against {true_up:.1f}, {true_down:.1f} at fine {fine}"


@cocotb.test()
async def band_step_071_of_fine_range(dut):
    """Lock lands above mid-scale (about fine 365)."""
    await band_step_within_2_percent(dut, 0.3)


@cocotb.test()
async def band_step_071_fine_below_mid(dut):
    """Lock lands below mid-scale (about fine 147)."""
    await band_step_within_2_percent(dut, -0.3)


async def near_integer(dut, ratio):
    import model.logic as twin
    tap_s = 19e-12
    loop = await begin(dut, synthetic(ratio, target_offset=0.0, tap_s=tap_s), ratio)
    await lock_and_hold(loop)
    target = 50e6 * ratio
    # The edge that enters period mode still holds the old fine code, so the detune counts from the next one
    history = loop.history
    measuring = [after.frequency_hz for earlier, before, after in zip(history, history[1:], history[2:])
                 if earlier.tdc_mode and before.tdc_mode]
    assert measuring, f"period mode never held for two cycles ({trace(loop)})"
    closest = min(abs(frequency / target - 1) for frequency in measuring)
    assert closest >= 0.003, f"ckv came within {closest:.2%} of N times fref in period mode"
    taps = await loop.peek(twin.TAPS_PER_PERIOD) / 16
    assert abs(taps * tap_s * target - 1) < 0.03, f"{taps:.2f} taps a period against {1 / (tap_s * target):.2f}"


@cocotb.test()
async def near_integer_ratio_19ps_n20(dut):
    """R12: period mode with ckv close to N times fref and the fast corner's tap."""
    await near_integer(dut, 20)


@cocotb.test()
async def near_integer_ratio_19ps_n16(dut):
    """R4 and R12: the 0.80 GHz period is longer than the line at 19 ps a tap."""
    await near_integer(dut, 16)


def segment_gains(tables, coarse, ratio, temperature=27.0):
    """Mean fine gain of each segment in taps a code a cycle."""
    gains = []
    for low, high in SEGMENTS:
        f_low, f_high = (tables.frequency(coarse, code, temperature) for code in (low, high))
        middle = tables.frequency(coarse, (low + high) // 2, temperature)
        gains.append(ratio * (f_low - f_high) / (high - low) / middle**2 / tables.tap_s)
    return gains


@cocotb.test()
async def fine_gain_falling_1_7_times(dut):
    """R11: each segment's gain within 5 % and its bandwidth 1.5 MHz within 10 %."""
    tables = synthetic(20, gain_ratio=1.7)
    loop = await begin(dut, tables, 20)
    await lock_and_hold(loop)
    # the survey's table and its reciprocals land on the engine up to some 150 cycles after lock
    await loop.run(400, until=lambda record: not loop.twin.calibrating)
    assert not loop.twin.calibrating, "the calibrations' arithmetic still runs 400 cycles after lock"
    coarse = loop.history[-1].coarse
    truth = segment_gains(tables, coarse, 20)
    measured = loop.twin.fine_gains()
    misses = []
    for index, (gain, true) in enumerate(zip(measured, truth)):
        if abs(gain / true - 1) > 0.05:
            misses.append(f"segment {index} gain {gain:.4f} against {true:.4f}")
    delay = tables.ckr_delay_s / REFERENCE_PERIOD
    for index, ((kp, ki), true) in enumerate(zip(loop.twin.gains(), truth)):
        bandwidth, peaking = loop_response(true, kp, ki, delay)
        if not 1.35e6 < bandwidth < 1.65e6 or peaking > 1.5:
            misses.append(f"segment {index} {bandwidth / 1e6:.2f} MHz {peaking:.2f} dB")
    assert not misses, "; ".join(misses)


# R18: A RESTART CALIBRATES AGAIN
# The default gain is 1e-4 of f a code, 0.0512 of f over the range, so a range of 0.082 is 1.6 times it.
# The survey's table is a line through two measurements, the survey's of two pairs only, so it is held to the
# 8 % that tests/test_logic_twin.py holds the line to; a table left at the default is 37 % off.
GAIN_TOLERANCE = 0.08


@cocotb.test()
async def restart_after_acquire_timeout_recalibrates(dut):
    """R18: a fine gain 1.6 times the default and an acquisition time-out; the segment gains after the relock
    are measured ones, the RTL's equal to the twin's and each within the survey's 8 % of the plant's."""
    import model.logic as twin
    tables = synthetic(20, fine_range=0.082, step_share=0.22)   # a band step of 1.8 % of f, 113 codes
    loop = await begin(dut, tables, 20)
    await lock_and_hold(loop)
    before = loop.twin.fine_gains()

    # 80 ps of phase walk a cycle: lock drops, and the acquire gear times out into a restart
    start = state_code("start")
    loop.plant.jitter_s = 80e-12
    restarted = await loop.run(FAIL_LIMIT, until=lambda record: record.state == start)
    assert restarted is not None, f"no restart after the acquire gear lost the loop ({trace(loop)})"
    loop.plant.jitter_s = 0.0
    first = len(loop.history)
    await lock_and_hold(loop, what="relock after a restart")
    gain, step = state_code("gain"), state_code("step")
    again = {record.state for record in loop.history[first:]}
    assert gain in again and step in again, f"the restart did not calibrate again ({trace(loop)})"

    measured = loop.twin.fine_gains()
    default = twin.default_fine_gain(loop.twin.registers[twin.TAPS_PER_PERIOD]) / 65536
    rtl = [await loop.peek(twin.FINE_GAIN0 + s) for s in range(4)]
    assert rtl == [loop.twin.registers[twin.FINE_GAIN0 + s] for s in range(4)], \
        f"RTL gains {rtl} against the twin's {[loop.twin.registers[twin.FINE_GAIN0 + s] for s in range(4)]}"
    truth = segment_gains(tables, loop.history[-1].coarse, 20)
    misses = [f"segment {index} gain {value:.4f} against {true:.4f} (default {default:.4f}, before {old:.4f})"
              for index, (value, true, old) in enumerate(zip(measured, truth, before))
              if abs(value / true - 1) > GAIN_TOLERANCE]
    dut._log.info("gains before %s, after %s, plant %s", [f"{v:.4f}" for v in before],
                  [f"{v:.4f}" for v in measured], [f"{v:.4f}" for v in truth])
    assert not misses, "; ".join(misses)


# CALIBRATION FAILURES
async def calibration_fails(dut, tables, ratio, flag, jitter_s=0.0):
    loop = await begin(dut, tables, ratio, jitter_s=jitter_s)
    flagged = await loop.run(FAIL_LIMIT, until=lambda record: loop.twin.flags.get(flag))
    assert flagged is not None, f"flag {flag} not set within {FAIL_LIMIT} cycles ({trace(loop)})"

    # Parking may take a few edges after the flag
    await loop.run(4)
    parked = loop.history[-1]
    await loop.run(PARK_CYCLES)
    moved = [record.cycle for record in loop.history[parked.cycle:] if (record.coarse, record.fine) !=
             (parked.coarse, parked.fine)]
    assert not moved, f"codes moved at cycle {moved[0]} after the {flag} flag"
    assert not any(record.lock for record in loop.history), f"lock set during a failed calibration ({trace(loop)})"
    assert flags_set(loop) == [flag], f"flags {flags_set(loop)}, expected {flag} alone"


@cocotb.test()
async def no_band_reaches_target_fast(dut):
    """Every band is too fast for the target."""
    await calibration_fails(dut, synthetic(20, shift=4.0), 20, "band")


@cocotb.test()
async def no_band_reaches_target_slow(dut):
    """Every band is too slow for the target."""
    await calibration_fails(dut, synthetic(20, shift=0.25), 20, "band")


@cocotb.test()
async def too_few_valid_snapshots(dut):
    """At 6 ps a tap the line never holds a whole high or low interval of ckv."""
    await calibration_fails(dut, synthetic(20, tap_s=6e-12), 20, "period")


@cocotb.test()
async def fine_gain_above_twice_default(dut):
    await calibration_fails(dut, synthetic(20, fine_range=0.14), 20, "fine_gain")


@cocotb.test()
async def fine_gain_below_half_default(dut):
    await calibration_fails(dut, synthetic(20, fine_range=0.018), 20, "fine_gain")


# The target sits just above band 64 at mid-scale, so either band-search rule leaves the fine code in range
@cocotb.test()
async def band_step_above_twice_default(dut):
    await calibration_fails(dut, synthetic(20, step_share=0.95, target_offset=-0.1), 20, "step")


@cocotb.test()
async def band_step_below_low_limit(dut):
    await calibration_fails(dut, synthetic(20, step_share=0.12, target_offset=-0.1), 20, "step")


@cocotb.test()
async def acquire_never_settles(dut):
    """80 ps of random phase walk a cycle keeps the error beyond the lock threshold."""
    await calibration_fails(dut, synthetic(20), 20, "acquire", jitter_s=80e-12)


# LOSS OF LOCK
async def lose_and_relock(dut, ratio, disturb):
    loop = await begin(dut, synthetic(ratio), ratio)
    await lock_and_hold(loop)
    disturb(loop.plant)
    lost = await loop.run(16, until=lambda record: not record.lock)
    assert lost is not None, f"lock held for 16 cycles after the disturbance ({trace(loop)})"
    await lock_and_hold(loop, what="relock")


@cocotb.test()
async def loss_of_lock_phase_jump_n20(dut):
    await lose_and_relock(dut, 20, lambda plant: plant.jump(5e-9))


@cocotb.test()
async def loss_of_lock_frequency_jump_n16(dut):
    def disturb(plant):
        plant.scale = 1.02
    await lose_and_relock(dut, 16, disturb)


# RESET IN EVERY STATE
def scenarios():
    return {
        "lock": (20, {}, None),
        "relock": (20, {}, 5e-9),
        "band": (20, {"shift": 4.0}, None),
    }


async def reset_mid_cycle(loop):
    """Asserts reset between edges; returns the outputs found unknown and the codes while it is held."""
    dut = loop.dut
    await Timer(PERIOD_PS // 4 - READ_DELAY_PS, unit="ps")
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    unknown = unknown_outputs(dut)
    held = None if unknown else (loop.codes(), int(dut.lock.value))
    for _ in range(2):
        await loop.clock(loop.ck4_edges)
        unknown |= unknown_outputs(dut)
    dut.rst_n.value = 1
    for _ in range(4):
        await loop.clock(loop.ck4_edges)
        unknown |= unknown_outputs(dut)
    return unknown, held


@cocotb.test()
async def reset_in_every_state(dut):
    unknown = set()
    reached = {}
    try:
        states = sequencer_states()

        # First entry of each state in each scenario, from the twin alone
        for name, (ratio, knobs, jump) in scenarios().items():
            loop = await begin(dut, synthetic(ratio, **knobs), ratio)
            loop.checked = True
            jumped = False
            for _ in range(FAIL_LIMIT):
                record = await loop.step()
                reached.setdefault(record.state, (name, record.cycle))
                if jump and record.lock and not jumped:
                    loop.plant.jump(jump)
                    jumped = True

        # One reset in each state, one edge after entering it
        expected = {}
        for state, (name, cycle) in sorted(reached.items()):
            ratio, knobs, jump = scenarios()[name]
            loop = await begin(dut, synthetic(ratio, **knobs), ratio)
            expected.setdefault("codes", loop.codes())
            jumped = False
            while loop.cycle < cycle + 1:
                record = await loop.step()
                if jump and record.lock and not jumped:
                    loop.plant.jump(jump)
                    jumped = True
            found, held = await reset_mid_cycle(loop)
            unknown |= found
            assert not found, f"unknown {sorted(found)} after a reset in state {state}"
            assert held == (expected["codes"], 0), \
                f"codes and lock {held} in reset from state {state}, expected {(expected['codes'], 0)}"
        missing = sorted(name for name, code in states.items() if code not in reached)
        assert not missing, f"states never reached: {missing}"
    finally:
        report = os.environ.get("LOGIC_STATE_RESET_REPORT")
        if report:
            Path(report).write_text(json.dumps({"reset_unknowns": len(unknown), "outputs": sorted(unknown),
                                                "states": sorted(reached)}))
