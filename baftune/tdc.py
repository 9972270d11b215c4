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
