"""Codes, zero crossing and tap delay of the delay-line TDC from sampled waveforms."""

import numpy as np

from baftune.edges import MeasurementError

TAPS = 64
ZERO = 32


def thermometer_count(bits):
    """Number of ones in a 64-bit thermometer code, q0 first. A bubble counts as it stands."""
    bits = np.asarray(bits)
    if bits.shape != (TAPS,):
        raise MeasurementError(f"a code has {bits.size} bits, wanted {TAPS}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a code bit is neither 0 nor 1")
    return int(bits.sum())


def bubbles(bits):
    """Ones above the first zero, which a clean thermometer code never has."""
    bits = np.asarray(bits, int)
    zeros = np.flatnonzero(bits == 0)
    return 0 if zeros.size == 0 else int(bits[zeros[0]:].sum())


def sample_bits(time, columns, instants, vdd, margin=0.1):
    """Logic levels of each column at each instant. A level within margin*vdd of mid-rail raises."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if instants.size == 0:
        raise MeasurementError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the waveform")
    levels = np.array([np.interp(instants, time, np.asarray(column, float)) for column in columns]).T
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a sampled level is not finite")
    undecided = np.abs(levels - vdd / 2) < margin * vdd
    if np.any(undecided):
        row, column = np.argwhere(undecided)[0]
        raise MeasurementError(f"output {column} at {levels[row, column]:.3f} V is undecided at {instants[row]:.4e} s")
    return (levels > vdd / 2).astype(int)


def zero_crossing(delays, codes, level=ZERO + 0.5, window=12):
    """Delay where the straight-line fit of code against delay crosses level, and the fit's slope.

    delays are fdiv minus fref in any unit, codes the counts of ones. Only codes within window of
    level and clear of both ends of the line enter the fit. The fit of a floor-quantised code runs half
    a step under the true line, so level = 32.5 gives the delay of the decision between 32 and 33.
    """
    delays, codes = np.asarray(delays, float), np.asarray(codes, float)
    if delays.shape != codes.shape or delays.ndim != 1:
        raise MeasurementError("delays and codes must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(codes))):
        raise MeasurementError("a delay or code is not finite")
    keep = (np.abs(codes - level) <= window) & (codes > 0) & (codes < TAPS)
    if not (np.any(codes[keep] < level) and np.any(codes[keep] > level)):
        raise MeasurementError(f"the sweep does not cross code {level}")
    x, y = delays[keep], codes[keep]
    if np.ptp(x) == 0:
        raise MeasurementError("every kept point has the same delay")
    slope, intercept = np.polyfit(x, y, 1)
    if slope >= 0:
        raise MeasurementError("the code does not fall as fdiv comes later")
    return (level - intercept) / slope, slope


def tap_delay(slope):
    """Mean tap delay from the slope of code against delay, in the unit of the delays."""
    if not np.isfinite(slope) or slope >= 0:
        raise MeasurementError("the slope must be negative and finite")
    return -1.0 / slope


def worst(values, key=abs):
    """The value with the largest key, so the worst of both signs by default."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick from")
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    return max(values, key=key)


# PHASE MODE DECODE
SATURATION = 32


def tap_error(bits, up, dn):
    """Error in taps, positive when fdiv is early, with the rising-edge rule of the logic's decoder.

    A code counts only when the first flop reads 1 and the last reads 0, which is a rising edge of fdiv
    in the line. A falling edge or no edge saturates the error on the side that the sign flops give.
    """
    count = thermometer_count(bits)
    if up not in (0, 1) or dn not in (0, 1):
        raise MeasurementError(f"the sign flops read up = {up} and dn = {dn}")
    bits = np.asarray(bits)
    if bits[0] == 1 and bits[TAPS - 1] == 0:
        return count - ZERO

    # With both or neither flag set, the last tap decides, as in the logic.
    early = bool(dn and not up) or (up == dn and bits[TAPS - 1] == 1)
    return SATURATION if early else -SATURATION


def zero_at_tap(delays, codes, tap, level=ZERO + 0.5, window=12):
    """Delay of the decision between codes 32 and 33, from codes taken at a known tap delay.

    Each code within window of level gives one estimate and the estimates are averaged, which holds
    better than a free fit when the sweep covers only a few taps.
    """
    delays, codes = np.asarray(delays, float), np.asarray(codes, float)
    if delays.shape != codes.shape or delays.ndim != 1:
        raise MeasurementError("delays and codes must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(codes)) and np.isfinite(tap) and tap > 0):
        raise MeasurementError("a delay, code or the tap delay is not finite and positive")
    keep = (np.abs(codes - level) <= window) & (codes > 0) & (codes < TAPS)
    if not (np.any(codes[keep] < level) and np.any(codes[keep] > level)):
        raise MeasurementError(f"the sweep does not cross code {level}")
    if np.corrcoef(delays[keep], codes[keep])[0, 1] >= 0:
        raise MeasurementError("the code does not fall as fdiv comes later")
    return float(np.mean(delays[keep] + (codes[keep] - level) * tap))


def line_tap(times, first, last):
    """Mean tap delay from the crossing times of the even taps, times[k] belonging to tap 2k."""
    times = np.asarray(times, float)
    index = np.arange(times.size)
    keep = (2 * index >= first) & (2 * index <= last)
    if np.count_nonzero(keep) < 3 or not np.all(np.isfinite(times[keep])):
        raise MeasurementError(f"fewer than three even taps crossed between taps {first} and {last}")
    slope = np.polyfit(2 * index[keep], times[keep], 1)[0]
    if slope <= 0:
        raise MeasurementError("the edge does not move down the line")
    return float(slope)


# SIGN FLOPS
def sign_change(delays, early):
    """Delay where the sign flops change from early (dn) to late (up), and half the gap around it.

    delays are fdiv minus fref, early the dn reading at each. Early readings must all lie at smaller
    delays than late ones.
    """
    delays, early = np.asarray(delays, float), np.asarray(early)
    if delays.shape != early.shape or delays.ndim != 1 or delays.size < 2:
        raise MeasurementError("delays and sign readings must be equal arrays of two points or more")
    if not np.all(np.isfinite(delays)) or not np.all((early == 0) | (early == 1)):
        raise MeasurementError("a delay is not finite or a sign reading is not 0 or 1")
    order = np.argsort(delays)
    delays, early = delays[order], early[order]
    if np.all(early == 1) or np.all(early == 0):
        raise MeasurementError("the sign does not change across the sweep")
    last_early = np.flatnonzero(early == 1)[-1]
    if np.any(early[:last_early] == 0):
        raise MeasurementError("a late reading lies among the early ones, or the signs are swapped")
    low, high = delays[last_early], delays[last_early + 1]
    return 0.5 * (low + high), 0.5 * (high - low)


def signs_agree(delays, errors, zero, tap, beyond=1e-9, margin=1.5):
    """Whether every decoded error lies on the side of its true offset.

    A point more than beyond from the zero must read the saturated value of its side, and a point
    inside must read the sign of its true error wherever that is more than margin taps.
    """
    delays, errors = np.asarray(delays, float), np.asarray(errors)
    if delays.shape != errors.shape or delays.size == 0:
        raise MeasurementError("delays and errors must be equal non-empty arrays")
    if not (np.all(np.isfinite(delays)) and np.isfinite(zero) and np.isfinite(tap) and tap > 0):
        raise MeasurementError("a delay, the zero or the tap delay is not finite")
    for delay, error in zip(delays, errors):
        true_taps = (zero - delay) / tap
        if abs(delay - zero) > beyond:
            if error != (SATURATION if true_taps > 0 else -SATURATION):
                return False
        elif abs(true_taps) > margin and np.sign(error) != np.sign(true_taps):
            return False
    return True


# PERIOD MODE
def snapshot_stream(snapshots, length=256):
    """The snapshots repeated in their order, as many as the logic may take.

    With ckv walking exactly 1/n of a period a reference cycle, n snapshots repeat for as long as the
    calibration runs, so the repeated list is what the logic would read.
    """
    snapshots = list(snapshots)
    if not snapshots:
        raise MeasurementError("no period-mode snapshots")
    for q, up, dn in snapshots:
        thermometer_count(q)
    return [snapshots[k % len(snapshots)] for k in range(length)]


def period_error(sixteenths, tap, period):
    """Error in percent of taps per period (in 1/16 tap) against the period over the tap delay."""
    if not (np.isfinite(tap) and tap > 0 and np.isfinite(period) and period > 0):
        raise MeasurementError("the tap delay and the period must be finite and positive")
    if sixteenths <= 0:
        raise MeasurementError("no taps per period")
    return 100.0 * (sixteenths / 16 * tap / period - 1.0)
