"""Oscillator band table: segment frequencies, interpolation on f(vc), overlap, step to range and fine law."""

import numpy as np
from scipy.interpolate import CubicSpline

from baftune.edges import MeasurementError, crossings


# Loads on ckv as in the macro: divider, output buffer into the serializer, TDC line and wiring
CKV_LOADS = [
    "* LOADS",
    "Xdivider vdd 0 ckv ck2 ck2b div2",
    "Cdivider ck2 0 5f",
    "Xoutput vdd 0 ckv ckout out_buffer",
    "Xserializer serial ckout vdd 0 sg13g2_buf_16",
    "Cserializer ckout 0 150f",
    "Xtdc tdc_line ckv vdd 0 sg13g2_inv_2",
    "Ctdc ckv 0 20f",
    "Cwire ckv 0 15f",
    "Cwireb ckvb 0 15f",
    "Cvc vc 0 20f",
]


def segment_frequencies(time, wave, windows, level, least_edges=3):
    """Mean frequency of wave in each (start, stop) window, from its rising crossings of level."""
    edges = crossings(time, wave, level)
    found = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < least_edges:
            raise MeasurementError(f"{inside.size} rising edges from {start:.3e} to {stop:.3e} s: too few to time")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def window_mean(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(value[inside])):
        raise MeasurementError(f"no usable samples from {start:.3e} to {stop:.3e} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def _checked(*arrays):
    try:
        arrays = [np.asarray(array, float) for array in arrays]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"band table holds a value that is not a number: {error}") from None
    size = arrays[0].size
    for array in arrays:
        if array.ndim != 1 or array.size != size:
            raise MeasurementError("band table columns must be flat and of equal length")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("band table holds a value that is not finite")
    if size < 2:
        raise MeasurementError("a band table needs two bands or more")
    return arrays


def band_table(measured_vc, measured_fast, measured_slow, all_vc):
    """Fine-code ends of every band, interpolated on the measured f(vc) curves.

    measured_fast is the frequency at fine code 0 and measured_slow at fine code 511, both at measured_vc.
    Returns (fast, slow) at each entry of all_vc. A code whose vc lies outside the measured span raises,
    because the curve would be extrapolated there."""
    vc, fast, slow = _checked(measured_vc, measured_fast, measured_slow)
    all_vc = _checked(all_vc)[0]
    order = np.argsort(vc)
    vc, fast, slow = vc[order], fast[order], slow[order]
    if np.any(np.diff(vc) <= 0):
        raise MeasurementError("two measured codes have the same vc")
    margin = 1e-6 * (vc[-1] - vc[0])
    if all_vc.min() < vc[0] - margin or all_vc.max() > vc[-1] + margin:
        raise MeasurementError("a code's vc lies outside the measured span")
    return np.interp(all_vc, vc, fast), np.interp(all_vc, vc, slow)


def band_figures(fast, slow):
    """Least overlap (percent of the centre step) and largest step to fine range of bands ordered by code.

    The step from band k to k+1 is held against the smaller fine range of the two bands. A pair whose
    centre does not rise overlaps wholly and is counted in falling_steps rather than in the figures."""
    fast, slow = _checked(fast, slow)
    fine_range = fast - slow
    if np.any(fine_range <= 0):
        raise MeasurementError(f"fine code 0 is not faster than fine code 511 at band {int(np.argmin(fine_range))}")
    centre = 0.5 * (fast + slow)
    step = np.diff(centre)
    rising = step > 0
    if not np.any(rising):
        raise MeasurementError("no band centre rises with the code")
    overlap_pct = np.where(rising, 100 * (fast[:-1] - slow[1:]) / np.where(rising, step, 1), np.inf)
    step_to_range = np.where(rising, step, 0) / np.minimum(fine_range[:-1], fine_range[1:])
    return {"overlap_pct": float(overlap_pct.min()), "overlap_band": int(np.argmin(overlap_pct)),
            "step_to_range": float(step_to_range.max()), "step_band": int(np.argmax(step_to_range)),
            "falling_steps": int(np.count_nonzero(~rising))}


def fine_lsb(codes, frequencies):
    """Largest frequency change for one fine LSB between neighbouring measured fine codes."""
    codes, frequencies = _checked(codes, frequencies)
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("a fine code is repeated")
    return float(np.max(np.abs(np.diff(frequencies)) / np.diff(codes)))


def local_fine_gains(codes, frequencies, low=64, high=448, least=5):
    """Fine gain (hertz a code, positive as the frequency falls) between neighbouring measured codes from low to high.

    Codes low and high must both be measured, with at least least codes from low to high in all."""
    codes, frequencies = _checked(codes, frequencies)
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("a fine code is repeated")
    inside = (codes >= low) & (codes <= high)
    codes, frequencies = codes[inside], frequencies[inside]
    if codes.size < least or codes[0] != low or codes[-1] != high:
        raise MeasurementError(f"the fine law needs codes {low} and {high} and {least} codes in all between them")
    gains = -np.diff(frequencies) / np.diff(codes)
    if np.any(gains <= 0):
        where = int(codes[np.argmin(gains)])
        raise MeasurementError(f"the frequency does not fall with the fine code above code {where}")
    return codes[:-1], gains


def fine_spread(codes, frequencies, low=64, high=448, least=5):
    """Largest over smallest local fine gain from fine code low to high."""
    gains = local_fine_gains(codes, frequencies, low, high, least)[1]
    return float(gains.max() / gains.min())


def _steps(values):
    steps = np.diff(values)
    if steps.size < 3:
        raise MeasurementError("a step against its neighbours needs four values or more")
    return steps


def step_deviations(values):
    """Each step of values against the mean of its two neighbouring steps, in percent.

    Step k runs from values[k] to values[k + 1], so steps 1 to len(values) - 3 are judged. The steps may
    run either way, but every mean of two neighbours must run the way of the whole sequence."""
    values = _checked(values)[0]
    steps = _steps(values) * np.sign(values[-1] - values[0])
    neighbours = 0.5 * (steps[:-2] + steps[2:])
    if np.any(neighbours <= 0):
        raise MeasurementError(f"the steps beside step {int(np.argmin(neighbours)) + 1} do not run one way")
    return 100 * (steps[1:-1] / neighbours - 1)


def worst_step(values):
    """The largest step deviation in magnitude (percent, signed) and the step where it lies."""
    deviations = step_deviations(values)
    index = int(np.argmax(np.abs(deviations)))
    return float(deviations[index]), index + 1


def band_centres(measured_vc, measured_fast, measured_slow, all_vc):
    """Band centre at each entry of all_vc on a cubic spline of the measured centres against vc.

    The spline's second derivative is continuous, so the step from one code to the next follows the
    code's vc step, where the straight lines of band_table would put a kink into the steps at every
    measured code."""
    vc, fast, slow = _checked(measured_vc, measured_fast, measured_slow)
    all_vc = _checked(all_vc)[0]
    order = np.argsort(vc)
    vc, centre = vc[order], 0.5 * (fast[order] + slow[order])
    if np.any(centre <= 0):
        raise MeasurementError("a band centre is not a positive frequency")
    if vc.size < 4:
        raise MeasurementError("a spline of the bands needs four measured codes or more")
    if np.any(np.diff(vc) <= 0):
        raise MeasurementError("two measured codes have the same vc")
    margin = 1e-6 * (vc[-1] - vc[0])
    if all_vc.min() < vc[0] - margin or all_vc.max() > vc[-1] + margin:
        raise MeasurementError("a code's vc lies outside the measured span")
    return np.exp(CubicSpline(vc, np.log(centre))(all_vc))


def worst_rising_step(values, skip=()):
    """worst_step over the steps that rise with both their neighbours, and how many steps were left out.

    Where the oscillator's frequency is flat in vc (the top of vc at ss and -40 C) the band centres need not
    rise, and a step there has no meaningful ratio to its neighbours. Those steps are left out, as band_figures
    leaves out the pairs that do not rise. Steps listed in skip (step k runs from values[k] to values[k + 1])
    are judged elsewhere and neither judged nor counted here."""
    steps = _steps(_checked(values)[0])
    skipped = np.zeros(steps.size, bool)
    for step in skip:
        if not 0 <= step < steps.size:
            raise MeasurementError(f"step {step} to skip is not one of the {steps.size} steps")
        skipped[step] = True
    rising = (steps[:-2] > 0) & (steps[1:-1] > 0) & (steps[2:] > 0)
    judged = np.flatnonzero(rising & ~skipped[1:-1])
    if judged.size == 0:
        raise MeasurementError("no step rises with both its neighbours")
    deviations = 100 * (steps[judged + 1] / (0.5 * (steps[judged] + steps[judged + 2])) - 1)
    worst = int(np.argmax(np.abs(deviations)))
    return float(deviations[worst]), int(judged[worst]) + 1, int(np.count_nonzero(~rising & ~skipped[1:-1]))


def codes_around(step, measured, below=2, above=3, count=128):
    """Codes from step - below to step + above, inside the code range, that measured does not hold yet.

    Step k runs from code k to k + 1 and is judged against steps k - 1 and k + 1, so the default reach
    measures every code of those three steps and one more on each side."""
    if isinstance(step, bool) or not isinstance(step, (int, np.integer)) or not 0 <= step < count - 1:
        raise MeasurementError(f"step {step!r} is not a step between two of {count} codes")
    have = {int(code) for code in measured}
    return [code for code in range(max(step - below, 0), min(step + above, count - 1) + 1) if code not in have]
