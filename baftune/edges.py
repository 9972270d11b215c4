"""Edge times, periods and phase differences from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


class BandTableError(MeasurementError):
    """A band table that contradicts itself or a band that leaves the sweep's window. The run behind it
    was sound, so the fault lies in the circuit measured."""


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise MeasurementError("the waveform has a non-finite value or time running backwards")
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip=2):
    """Mean frequency over whole periods between rising crossings, after the first skip of them."""
    edges = crossings(time, value, level)[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges after the first {skip}: the node does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def counts_between(fast, slow):
    """Number of fast edges in each interval between consecutive slow edges."""
    fast, slow = np.sort(np.asarray(fast, float)), np.asarray(slow, float)
    if slow.size < 2:
        raise MeasurementError("fewer than two edges of the slow clock")
    if np.any(np.diff(slow) <= 0):
        raise MeasurementError("the slow clock's edges are not increasing")
    return np.diff(np.searchsorted(fast, slow))


def phase_errors(reference, feedback):
    """Feedback edge time minus the nearest reference edge, for each reference edge that has a feedback edge
    within half a reference period. Positive: feedback late."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("too few edges to pair")
    half = 0.5 * np.median(np.diff(reference))
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    candidates = np.stack([feedback[index - 1], feedback[np.minimum(index, feedback.size - 1)]])
    nearest = candidates[np.argmin(np.abs(candidates - reference), axis=0), np.arange(reference.size)]
    keep = np.abs(nearest - reference) < half
    return reference[keep], (nearest - reference)[keep]
