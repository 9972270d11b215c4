import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from baftune import spice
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


# HELD CODES
# An oscillator run that holds its coarse codes takes vc from a stand-in: for each code a source at the DAC's
# own output, read from its operating point at the run's corner and temperature, behind two RC sections fitted
# to the DAC's output impedance at that code. The ring's PMOS load gates draw no DC current, so the source
# gives the DC tap exactly, and the sections give the ring's ripple the impedance that it meets on the DAC.
IMPEDANCE_SWEEP = "dec 4 1meg 10g"
LADDER_MISFIT = 0.5        # worst share of |Z| between the ladder and the DAC; a broken read, not a close fit
LEAST_POINTS = 6
SWITCH_OHMS = 1            # against the ladder's hundreds of ohms


def output_deck(preamble, vdd, codes, prefix):
    """The DAC alone at each code: vc at its operating point (echoed) and its output impedance (one file a code)."""
    lines = ["coarse DAC output and output impedance at held codes", preamble, "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(WIDTH - 1, -1, -1)]
    lines += ["Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac",
              "* 1 A of AC into vc, so that v(vc) reads the output impedance",
              "idraw vss vc dc 0 ac 1",
              ".control", "option reltol=1e-6", "set wr_singlescale"]
    for code in codes:
        lines += [f"alter vc{bit} = {((code >> bit) & 1) * vdd}" for bit in range(WIDTH - 1, -1, -1)]
        lines += ["op", f"echo coarse_vc {code} $&v(vc)", f"ac {IMPEDANCE_SWEEP}", f"wrdata {prefix}_{code}.txt v(vc)"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_outputs(log, folder, codes, prefix):
    """{code: (vc, frequencies, impedances)} from the log and files of output_deck."""
    volts = {int(code): float(value) for code, value in re.findall(r"(?m)^coarse_vc (\d+) ([-+0-9.eE]+)\s*$", log)}
    found = {}
    for code in codes:
        path = Path(folder) / f"{prefix}_{code}.txt"
        if code not in volts or not path.is_file():
            raise MeasurementError(f"coarse DAC at code {code}: output or impedance missing")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
        if data.shape[1] != 3:
            raise MeasurementError(f"{path}: {data.shape[1]} columns, wanted frequency, real and imaginary")
        found[code] = (volts[code], data[:, 0], data[:, 1] + 1j * data[:, 2])
    return found


def ladder_impedance(frequency, r_inner, c_inner, r_outer, c_outer):
    """Impedance at vc of a source behind r_inner, c_inner at the middle node and r_outer on to vc, c_outer at vc."""
    omega = 2j * np.pi * np.asarray(frequency, float)
    middle = 1 / (1 / r_inner + omega * c_inner)
    return 1 / (1 / (middle + r_outer) + omega * c_outer)


def fit_ladder(frequency, impedance):
    """The ladder of ladder_impedance closest to a measured output impedance, its resistances adding to the
    impedance at the lowest frequency. A misfit beyond LADDER_MISFIT raises."""
    try:
        frequency = np.asarray(frequency, float)
        impedance = np.asarray(impedance, complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"output impedance is not a number: {error}") from None
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < LEAST_POINTS:
        raise MeasurementError(f"output impedance needs {LEAST_POINTS} points or more, flat and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasurementError("output impedance is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("output impedance frequencies do not rise from above zero")
    resistance = impedance[0].real
    if resistance <= 0 or abs(impedance[0].imag) > 0.1 * resistance:
        raise MeasurementError(f"output impedance at {frequency[0]:.3g} Hz is not a resistance: {impedance[0]:.4g}")
    total = abs((1 / impedance[0]).imag) / (2 * np.pi * frequency[0])

    def ladder(parameters):
        share = 1 / (1 + np.exp(-parameters[0]))
        return (1 - share) * resistance, np.exp(parameters[1]), share * resistance, np.exp(parameters[2])

    def misfit(parameters):
        error = ladder_impedance(frequency, *ladder(parameters)) / impedance - 1
        return np.concatenate([error.real, error.imag])

    start = [np.log(0.25 / 0.75), np.log(0.85 * max(total, 1e-15)), np.log(0.15 * max(total, 1e-15))]
    best = least_squares(misfit, start)
    values = ladder(best.x)
    worst = float(np.max(np.abs(ladder_impedance(frequency, *values) - impedance) / np.abs(impedance)))
    if worst > LADDER_MISFIT:
        raise MeasurementError(f"no two RC sections match the DAC's output impedance (misfit {worst:.2f})")
    return dict(zip(("r_inner", "c_inner", "r_outer", "c_outer"), map(float, values))) | {"misfit": worst}


def held_outputs(corner, folder, codes, name, preamble):
    """{code: ladder of fit_ladder and its vc} for each code, from one run of output_deck."""
    codes = sorted({int(code) for code in codes})
    log = spice.run(output_deck(preamble, corner["vdd"], codes, name), folder, name, minutes=10)
    return {code: fit_ladder(frequency, impedance) | {"vc": volts}
            for code, (volts, frequency, impedance) in read_outputs(log, folder, codes, name).items()}


def held_lines(outputs, schedule, node="vc", ground="vss", edge_s=25e-12):
    """Netlist and .ic lines of the stand-in for the DAC.

    schedule is a list of (start_s, code), the first from time 0. With one code its ladder drives node
    directly. With more each code's ladder sits at its own output and joins node through a switch while the
    code is held, so a hop moves vc at once."""
    if not schedule or schedule[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(schedule, schedule[1:])):
        raise MeasurementError("a coarse schedule must start at time 0 and rise")
    held = list(dict.fromkeys(code for _, code in schedule))
    missing = [code for code in held if code not in outputs]
    if missing:
        raise MeasurementError(f"no DAC output measured at coarse {missing[0]}")
    lines, initial = ["* COARSE DAC STAND-IN"], []
    if len(held) > 1:
        lines.append(f".model coarse_switch sw vt=0.5 vh=0.1 ron={SWITCH_OHMS} roff=1e12")
    for code in held:
        out = outputs[code]
        tap, middle, end = f"coarse_tap{code}", f"coarse_middle{code}", node if len(held) == 1 else f"coarse_out{code}"
        lines += [f"Vcoarse_tap{code} {tap} {ground} {out['vc']:.7g}",
                  f"Rcoarse_inner{code} {tap} {middle} {out['r_inner']:.5g}",
                  f"Ccoarse_inner{code} {middle} {ground} {out['c_inner']:.5g}",
                  f"Rcoarse_outer{code} {middle} {end} {out['r_outer']:.5g}",
                  f"Ccoarse_outer{code} {end} {ground} {out['c_outer']:.5g}"]
        initial.append(f".ic v({middle})={out['vc']:.7g} v({end})={out['vc']:.7g}")
        if len(held) == 1:
            continue
        points, level = [], None
        for start, now in schedule:
            new = int(now == code)
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points += [f"{start + edge_s:.5e} {level}", f"{start + 2 * edge_s:.5e} {new}"]
            level = new
        lines += [f"Vcoarse_on{code} coarse_on{code} {ground} pwl({' '.join(points)})",
                  f"Scoarse{code} {end} {node} coarse_on{code} {ground} coarse_switch"]
    return lines, initial
