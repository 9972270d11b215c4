import numpy as np

from baftune.edges import MeasurementError

CODES = 128
WIDTH = 7
HOLD_NS = 20.0             # a one-code move is within 0.1 % of a step after about 18 ns
TAIL_NS = 1.0
EDGE_PS = 50
MAX_STEP_NS = 4.0
# reltol 1e-3 leaves single holds up to 3 % of a step off, 1e-4 within 0.1 %
RELTOL = 1e-4


def code_sources(codes, vdd, hold_ns=HOLD_NS, edge_ps=EDGE_PS, resistance="1k", prefix="c"):
    """One PWL source a bit behind a resistor, each hold_ns carrying the next code from time 0."""
    lines = []
    for bit in range(WIDTH - 1, -1, -1):
        levels = [((code >> bit) & 1) * vdd for code in codes]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                edge = index * hold_ns
                points += [f"{edge:g}n {levels[index - 1]}", f"{edge + edge_ps / 1000:g}n {levels[index]}"]
        node = f"{prefix}{bit}"
        lines.append(f"V{node} {node}_drive 0 pwl({' '.join(points)})")
        lines.append(f"R{node} {node}_drive {node} {resistance}")
    return "\n".join(lines)


def transient(codes, hold_ns=HOLD_NS):
    return f".tran 10p {len(codes) * hold_ns:g}n 0 {MAX_STEP_NS:g}n"


def _checked(time, value, count, hold_ns):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasurementError("the staircase's waveform is empty, ragged or not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the staircase's time does not rise")
    if time[-1] < count * hold_ns * 1e-9 * (1 - 1e-6):
        raise MeasurementError(f"the staircase stops at {time[-1] * 1e9:.1f} ns, short of its "
                               f"{count} holds of {hold_ns:g} ns")
    return time, value


def hold_levels(time, value, count, hold_ns=HOLD_NS, tail_ns=TAIL_NS):
    """Mean of value over the last tail_ns of each of count holds."""
    time, value = _checked(time, value, count, hold_ns)
    levels = []
    for index in range(count):
        stop = (index + 1) * hold_ns * 1e-9
        start = stop - tail_ns * 1e-9
        grid = np.linspace(start, stop, 21)
        levels.append(float(np.mean(np.interp(grid, time, value))))
    return np.array(levels)


def settling_times(time, value, codes, hold_ns=HOLD_NS, fraction=0.01, tail_ns=TAIL_NS):
    """For each move into hold k (k >= 1): the time from the code edge until value stays within fraction
    of the move's size around the hold's final level. A move that never settles inside its hold reads
    the whole hold."""
    time, value = _checked(time, value, len(codes), hold_ns)
    levels = hold_levels(time, value, len(codes), hold_ns, tail_ns)
    times = []
    for index in range(1, len(codes)):
        edge, stop = index * hold_ns * 1e-9, (index + 1) * hold_ns * 1e-9
        band = fraction * abs(levels[index] - levels[index - 1])
        inside = (time > edge) & (time <= stop)
        outside = inside & (np.abs(value - levels[index]) > band)
        if not np.any(outside):
            times.append(0.0)
            continue
        last = int(np.flatnonzero(outside)[-1])
        times.append(hold_ns if last + 1 >= time.size or time[last + 1] > stop - tail_ns * 1e-9
                     else (time[last + 1] - edge) * 1e9)
    return np.array(times)


def excursions(time, value, codes, hold_ns=HOLD_NS, tail_ns=TAIL_NS):
    """For each move into hold k (k >= 1): how far value leaves the range between the two holds' levels."""
    time, value = _checked(time, value, len(codes), hold_ns)
    levels = hold_levels(time, value, len(codes), hold_ns, tail_ns)
    found = []
    for index in range(1, len(codes)):
        inside = (time > index * hold_ns * 1e-9) & (time <= (index + 1) * hold_ns * 1e-9)
        low, high = sorted((levels[index - 1], levels[index]))
        found.append(max(0.0, float(np.max(value[inside] - high)), float(np.max(low - value[inside]))))
    return np.array(found)


def ramp_codes(full_scale=True):
    """Up through every code, down through every code, then both full-scale moves."""
    up = list(range(CODES))
    codes = up + up[::-1][1:]
    return codes + [CODES - 1, 0] if full_scale else codes
