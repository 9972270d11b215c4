"""Closed-loop figures: cycle counts, correction sign, supply power, per-cycle phase error and the lock decision."""

import re
from pathlib import Path

import numpy as np

from baftune import edges, spice

LOG_FIELDS = ("cycle", "time_ns", "count", "up", "dn", "fine", "coarse", "lock", "state")
LOG_LINE = re.compile(r"^\s*\d+\s+[-+0-9.eE]+(\s+-?\d+){7}\s*$")
ACQUIRE, TRACK = 4, 7     # sequencer states in the log


class LoopError(ValueError):
    pass


def read_cycle_log(path):
    """Columns of the bench shell's cycle log, one row a ckr edge."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no cycle log {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopError(f"{path} is empty")
    for line in lines:
        if not LOG_LINE.match(line):
            raise LoopError(f"{path}: unreadable line {line!r}")
    data = np.array([line.split() for line in lines], float)
    columns = {name: data[:, index] for index, name in enumerate(LOG_FIELDS)}
    if np.any(np.diff(columns["cycle"]) != 1):
        raise LoopError(f"{path}: cycles are missing or out of order")
    return columns


def count_error(ckv_edges, fdiv_edges, ratio):
    """Largest |oscillator cycles between consecutive fdiv rising edges - ratio|."""
    counts = edges.counts_between(ckv_edges, fdiv_edges)
    if counts.size < 1:
        raise LoopError("no whole divider cycle")
    return int(np.max(np.abs(counts - ratio))), counts


def phase_errors(fref_edges, fdiv_edges, zero=0.0):
    """fref minus fdiv at each reference edge that has an fdiv edge within half a period, less the TDC's
    zero. Positive means fdiv early (oscillator ahead), as in the logic's phase error."""
    times, late = edges.phase_errors(fref_edges, fdiv_edges)
    return times, -late - zero


def correction_sign(start_error, fine_codes):
    """1 if the fine code moved against the starting phase error, else 0. A positive error (fdiv early)
    must raise the fine code: its first move and its net move both count."""
    fine = np.asarray(fine_codes, float)
    if fine.size < 2 or not np.all(np.isfinite(fine)):
        raise LoopError("fewer than two fine codes")
    if start_error == 0:
        raise LoopError("a zero starting error gives no sign to check")
    steps = np.diff(fine)
    moved = steps[steps != 0]
    if moved.size == 0:
        return 0
    wanted = np.sign(start_error)
    return int(np.sign(moved[0]) == wanted and np.sign(fine[-1] - fine[0]) == wanted)


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop, in W. ngspice gives a source's
    current into its positive terminal, so a supply that delivers power shows a negative current."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise LoopError("time and current must be equal finite arrays")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise LoopError(f"window {start} to {stop} is not inside the run {time[0]} to {time[-1]}")
    grid = np.linspace(start, stop, 20001)
    power = -vdd * np.interp(grid, time, current)
    mean = float(np.trapezoid(power, grid) / (stop - start))
    if mean <= 0:
        raise LoopError(f"the supply delivers no power ({mean} W): current sign or node is wrong")
    return mean


def probed_top(text, top, supply="vdd"):
    """(SPICE text, instances) with top's supply reaching each instance through its own 0 V source,
    vsupply_<instance>, so that ngspice reports every block's supply current. Nothing else changes."""
    lines, inside, instances = [], False, []
    for line in spice.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == top.lower()
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            model = max(index for index, word in enumerate(words) if "=" not in word)
            nodes = words[1:model]
            if supply in nodes:
                instance = keyword
                words[1:model] = [f"{supply}_{instance}" if node == supply else node for node in nodes]
                lines.append(f"vsupply_{instance} {supply} {supply}_{instance} 0")
                instances.append(instance)
                line = " ".join(words)
        lines.append(line)
    if not instances:
        raise LoopError(f"no instance of subcircuit {top} is on {supply}")
    return "\n".join(lines) + "\n", instances


def block_powers(time, currents, vdd, start, stop):
    """{name: mean power in W} between start and stop from probe currents that flow into each block."""
    if not currents:
        raise LoopError("no block current")
    return {name: supply_power(time, -np.asarray(current, float), vdd, start, stop)
            for name, current in currents.items()}


def settled(errors, lock_flags, period, threshold=0.04, last=10):
    """(locked, lock_cycle): locked is 1 when the lock flag, once set, holds to the end and |error| stays
    below threshold periods over the last cycles; lock_cycle is the first cycle with the flag set, or -1."""
    errors, flags = np.asarray(errors, float), np.asarray(lock_flags, float)
    if errors.size < last or flags.size < 1:
        raise LoopError(f"{errors.size} phase errors and {flags.size} lock flags, at least {last} errors needed")
    if not np.all(np.isfinite(errors)) or not np.all(np.isin(flags, (0, 1))):
        raise LoopError("phase errors must be finite and lock flags 0 or 1")
    if period <= 0:
        raise LoopError("period must be positive")
    if not np.any(flags == 1):
        return 0, -1
    lock_cycle = int(np.argmax(flags == 1))
    held = bool(np.all(flags[lock_cycle:] == 1))
    quiet = bool(np.all(np.abs(errors[-last:]) < threshold * period))
    return int(held and quiet), lock_cycle


KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")


def subcircuits(text):
    """{name: instance lines} of every .subckt in a SPICE text, continuation lines joined."""
    found, current = {}, None
    for line in spice.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current].append(words)
    return found


def device_count(text, top):
    """Kit devices (transistors, designed resistors and capacitors) under top, each instance counted once.
    Plain C and R lines are wire loads and are left out. An unknown subcircuit raises."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise LoopError(f"no subcircuit {top}")
    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        total = 0
        for words in cells[name]:
            if words[0][0].lower() != "x":
                continue
            model = next((w.lower() for w in reversed(words[1:]) if "=" not in w), None)
            if model in KIT_DEVICES:
                total += 1
            elif model in cells:
                total += count(model)
            else:
                raise LoopError(f"{name}: instance {words[0]} of unknown subcircuit {model}")
        memo[name] = total
        return total

    return count(top.lower())


def code_for(points, target, key):
    """Code at which the measured frequency crosses target, by linear interpolation between measured codes.
    points are dicts with the code under key and the frequency under "f"."""
    if len(points) < 2:
        raise LoopError("fewer than two measured codes")
    codes = np.array([p[key] for p in points], float)
    freqs = np.array([p["f"] for p in points], float)
    if not np.all(np.isfinite(freqs)):
        raise LoopError("a measured frequency is not finite")
    order = np.argsort(freqs)
    codes, freqs = codes[order], freqs[order]
    if not freqs[0] <= target <= freqs[-1]:
        raise LoopError(f"{target / 1e9:.4f} GHz lies outside {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz "
                        f"over {key} codes {codes.min():.0f} to {codes.max():.0f}")
    return float(np.interp(target, freqs, codes))


def fine_gain(points, fine, span=None):
    """Frequency step of one fine LSB near fine (Hz, positive), from the two measured codes nearest to it, or
    fitted over every measured code within span of it. The frequency must fall as the fine code rises."""
    if span is None:
        near = sorted(sorted((abs(p["fine"] - fine), p["fine"], p["f"]) for p in points)[:2])
    else:
        near = sorted((abs(p["fine"] - fine), p["fine"], p["f"]) for p in points if abs(p["fine"] - fine) <= span)
    codes = np.array([c for _, c, _ in near], float)
    freqs = np.array([f for _, _, f in near], float)
    if np.unique(codes).size < 2:
        raise LoopError("fewer than two fine codes near the preset")
    slope = np.polyfit(codes, freqs, 1)[0]
    if slope >= 0:
        raise LoopError(f"the frequency rises with the fine code ({slope:.3g} Hz per LSB)")
    return -slope


def tdc_fit(gaps, counts):
    """(tap, zero) from TDC codes against fref - fdiv: the tap delay from the slope over codes inside the
    line, and the time at which the fitted code reads 32."""
    gaps, counts = np.asarray(gaps, float), np.asarray(counts, float)
    if gaps.shape != counts.shape:
        raise LoopError("gaps and counts differ in length")
    inside = (counts > 0) & (counts < 64)
    if inside.sum() < 3:
        raise LoopError(f"only {inside.sum()} codes inside the line")
    slope, intercept = np.polyfit(gaps[inside], counts[inside], 1)
    if slope <= 0:
        raise LoopError(f"the code falls as fdiv comes earlier (slope {slope:.3g} per s)")
    return 1.0 / slope, (32 - intercept) / slope


def read_raw_point(path, index=-1):
    """{vector name: value} at one time point of an ngspice ASCII raw file (the last by default)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no raw file {path}")
    text = path.read_text()
    header, _, values = text.partition("\nValues:\n")
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)$", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)$", header)
    if not values or not variables or not points or "\nVariables:\n" not in header:
        raise LoopError(f"{path} is not an ASCII raw file")
    count, length = int(variables.group(1)), int(points.group(1))
    names = []
    for line in header.split("\nVariables:\n", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            names.append(words[1])
    numbers = values.split()
    if len(names) != count or length < 1 or len(numbers) != length * (count + 1):
        raise LoopError(f"{path}: {len(names)} names and {len(numbers)} numbers for {count} vectors and "
                        f"{length} points")
    try:
        table = np.array(numbers, float).reshape(length, count + 1)[:, 1:]
    except ValueError:
        raise LoopError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table[index])):
        raise LoopError(f"{path}: a value at point {index} is not finite")
    return dict(zip(names, table[index]))


def initial_conditions(point, keep=None, replace=None):
    """.ic lines for every node voltage of point (from read_raw_point), except device-internal nodes named
    with '#', nodes that keep(name) rejects, and nodes given again in replace {name: value}."""
    replace = replace or {}
    values = {}
    for name, value in point.items():
        found = re.fullmatch(r"v\(([^()#]+)\)", name)
        if found and (keep is None or keep(found.group(1))):
            values[found.group(1)] = value
    values.update(replace)
    if not values:
        raise LoopError("no node voltage to start from")
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(values.items()))


def held_lock(errors, counts, period, loss=0.15):
    """1 when every cycle's phase error stays below the loss threshold (periods) and the TDC count stays
    inside the line (1 to 63), else 0."""
    errors, counts = np.asarray(errors, float), np.asarray(counts, float)
    if errors.size < 1 or errors.shape != counts.shape:
        raise LoopError(f"{errors.size} phase errors and {counts.size} counts")
    if not np.all(np.isfinite(errors)) or not np.all(np.isin(counts, np.arange(65))):
        raise LoopError("phase errors must be finite and counts 0 to 64")
    if period <= 0:
        raise LoopError("period must be positive")
    inside = np.all((counts > 0) & (counts < 64))
    return int(bool(inside and np.all(np.abs(errors) < loss * period)))


def agreement_pct(measured, modelled):
    """RMS difference of two phase-step responses over the RMS of the measured one, in percent."""
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if measured.size < 2 or measured.shape != modelled.shape:
        raise LoopError(f"responses of {measured.size} and {modelled.size} cycles")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)):
        raise LoopError("a response holds a value that is not finite")
    scale = np.sqrt(np.mean(measured ** 2))
    if scale == 0:
        raise LoopError("the measured response is zero")
    return float(100 * np.sqrt(np.mean((measured - modelled) ** 2)) / scale)


SEGMENTS = ((64, 160), (160, 256), (256, 352), (352, 448))


def segment_gains(points, tap, ratio):
    """Local fine gain of each segment of the tracking window in taps a code a reference cycle (the phase walk
    of fdiv for one fine code), from the frequency slope over the measured codes inside the segment."""
    if tap <= 0 or ratio <= 0:
        raise LoopError("tap and ratio must be positive")
    gains = []
    for low, high in SEGMENTS:
        inside = [(p["fine"], p["f"]) for p in points if low <= p["fine"] <= high]
        codes, freqs = (np.array(column, float) for column in zip(*inside)) if inside else (np.array([]),) * 2
        if np.unique(codes).size < 2 or not np.all(np.isfinite(freqs)):
            raise LoopError(f"fewer than two measured codes in fine codes {low} to {high}")
        slope = np.polyfit(codes, freqs, 1)[0]
        if slope >= 0:
            raise LoopError(f"the frequency does not fall over fine codes {low} to {high}")
        gains.append(float(ratio * -slope / np.mean(freqs) ** 2 / tap))
    return gains
