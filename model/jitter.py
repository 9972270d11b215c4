import math
import re

import numba
import numpy as np
from scipy import signal

from model import analysis
from model.analysis import FigureError

BAND_HZ = (10e3, 25e6)
RUN_CYCLES = 1 << 19
SEGMENT_CYCLES = 1 << 16
TDC_HALF_SPAN = 32
ALIASES = 40


# INTEGRATION

def check_density(offset_hz, density, name="density"):
    offset_hz = np.asarray(offset_hz, float)
    density = np.asarray(density, float)
    if offset_hz.ndim != 1 or offset_hz.size < 2 or offset_hz.shape != density.shape:
        raise FigureError(f"{name}: offsets and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(offset_hz)) and np.all(np.isfinite(density))):
        raise FigureError(f"{name}: offsets and values must be finite")
    if offset_hz[0] <= 0 or np.any(np.diff(offset_hz) <= 0):
        raise FigureError(f"{name}: offsets must be positive and increasing")
    return offset_hz, density


def on_grid(offset_hz, density, grid):
    """Power-law interpolation of a positive density, extended at both ends by its end slopes."""
    logf, logs = np.log(offset_hz), np.log(np.maximum(density, 1e-300))
    slope_low = (logs[1] - logs[0]) / (logf[1] - logf[0])
    slope_high = (logs[-1] - logs[-2]) / (logf[-1] - logf[-2])
    logg = np.log(grid)
    values = np.interp(logg, logf, logs)
    values = np.where(logg < logf[0], logs[0] + slope_low * (logg - logf[0]), values)
    values = np.where(logg > logf[-1], logs[-1] + slope_high * (logg - logf[-1]), values)
    return np.exp(values)


def ssb_to_phase(l_dbc_hz):
    """One-sided phase density in rad^2/Hz from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(l_dbc_hz, float) / 10)


def integrated_jitter(offset_hz, phase_density, carrier_hz, band=BAND_HZ, points=20001):
    """rms time jitter in seconds of a one-sided phase density (rad^2/Hz) over the band."""
    offset_hz, phase_density = check_density(offset_hz, phase_density, "phase density")
    if np.any(phase_density < 0):
        raise FigureError("a phase density is negative")
    if not carrier_hz > 0:
        raise FigureError(f"carrier {carrier_hz!r} Hz is not positive")
    if offset_hz[0] > band[0] * 1.0001 or offset_hz[-1] < band[1] * 0.9999:
        raise FigureError(f"the density covers {offset_hz[0]:.3g} to {offset_hz[-1]:.3g} Hz, not the band "
                          f"{band[0]:.3g} to {band[1]:.3g} Hz")
    grid = np.geomspace(band[0], band[1], points)
    variance = np.trapezoid(on_grid(offset_hz, phase_density, grid), grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def tuning_to_phase(offset_hz, voltage_density, gain_hz_per_v):
    """Phase density (rad^2/Hz) of a tuning node's voltage noise (V^2/Hz) through its gain."""
    offset_hz, voltage_density = check_density(offset_hz, voltage_density, "tuning noise")
    if np.any(voltage_density < 0) or not np.isfinite(gain_hz_per_v):
        raise FigureError("tuning noise must be a non-negative density with a finite gain")
    return gain_hz_per_v ** 2 * voltage_density / offset_hz ** 2


def high_pass(transfer, offset_hz):
    """|1 - H|^2, the share of the oscillator's own noise that the loop leaves."""
    return np.abs(1 - analysis.response(transfer, offset_hz)) ** 2


def reference_at_output(offset_hz, reference_dbc_hz, transfer, ratio):
    """L(f) in dBc/Hz at the oscillator of a reference whose L(f) is given, through the loop's jitter transfer:
    the reference level raised by 20 log N and shaped by |H|."""
    offset_hz, reference_dbc_hz = check_density(offset_hz, reference_dbc_hz, "reference noise")
    if not (np.isfinite(ratio) and ratio >= 1):
        raise FigureError(f"ratio {ratio!r} is not a division ratio")
    shape = np.abs(analysis.response(transfer, offset_hz))
    return reference_dbc_hz + 20 * np.log10(ratio) + 20 * np.log10(np.maximum(shape, 1e-30))


# TIME-DOMAIN LOOP

@numba.njit(cache=False)
def _loop(increments, kp, ki, walk, fraction, offset, quantise_tdc, quantise_dac):
    cycles = increments.size
    error_out = np.empty(cycles)
    phase = 0.0
    integral = 0.0
    previous = 0.0
    older = 0.0
    for k in range(cycles):
        error_out[k] = phase
        error = phase + offset
        if quantise_tdc:
            error = math.floor(error)
        if error > TDC_HALF_SPAN - 1:
            error = TDC_HALF_SPAN - 1
        elif error < -TDC_HALF_SPAN:
            error = -TDC_HALF_SPAN
        integral += ki * error
        code = integral + kp * error
        if quantise_dac:
            code = math.floor(code + 0.5)
        phase += increments[k] - walk * ((1 - fraction) * previous + fraction * older)
        older = previous
        previous = code
    return error_out


def loop_run(increments_taps, kp, ki, g, fraction, offset, quantise_tdc, quantise_dac):
    """Oscillator phase in taps at each reference edge, for a free-running walk given in taps a cycle."""
    return _loop(np.ascontiguousarray(increments_taps, float), float(kp), float(ki), float(g), float(fraction),
                 float(offset), bool(quantise_tdc), bool(quantise_dac))


def band_jitter(samples_s, reference_hz=analysis.REFERENCE_HZ, band=BAND_HZ):
    """rms of a time-error sequence on the reference grid within the band, in seconds."""
    samples_s = np.asarray(samples_s, float)
    if samples_s.size < SEGMENT_CYCLES or not np.all(np.isfinite(samples_s)):
        raise FigureError("the time-domain run is too short or not finite")
    frequency, density = signal.welch(samples_s, fs=reference_hz, window="hann", nperseg=SEGMENT_CYCLES,
                                      detrend="linear")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(np.trapezoid(density[inside], frequency[inside]))


def oscillator_walk(offset_hz, phase_density, carrier_hz, cycles, seed, reference_hz=analysis.REFERENCE_HZ):
    """Free-running time error gained in each reference cycle (s), with the oscillator's noise above half the
    reference folded in, because the TDC samples it once a cycle."""
    offset_hz, phase_density = check_density(offset_hz, phase_density, "oscillator noise")
    frequency = np.arange(cycles // 2 + 1) * reference_hz / cycles
    frequency[0] = frequency[1] / 2
    folded = np.zeros_like(frequency)
    for m in range(-ALIASES, ALIASES + 1):
        image = np.abs(frequency + m * reference_hz)
        image = np.where(image == 0, frequency[0], image)
        folded += on_grid(offset_hz, phase_density, image)
    time_density = folded / (2 * math.pi * carrier_hz) ** 2
    increment_density = 4 * np.sin(math.pi * frequency / reference_hz) ** 2 * time_density
    generator = np.random.default_rng(seed)
    scale = np.sqrt(increment_density * cycles * reference_hz / 4)
    spectrum = scale * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    spectrum[0] = 0.0
    return np.fft.irfft(spectrum, n=cycles)


# NOISE INPUTS

def noise_field(noise, name):
    value = noise.get(name) if isinstance(noise, dict) else getattr(noise, name, None)
    if value is None:
        raise FigureError(f"the phase-noise results give no {name}")
    return value


def sources(noise):
    """{name: one-sided phase density on the noise grid} of every oscillator source and tuning node."""
    offset_hz = np.asarray(noise_field(noise, "offset_hz"), float)
    dco = noise_field(noise, "dco")
    if not isinstance(dco, dict) or not dco:
        raise FigureError("the phase-noise results give no oscillator source")
    # A total beside its groups would count every source twice.
    groups = {name: value for name, value in dco.items() if name != "total"} or dco
    densities = {}
    for name, l_dbc_hz in groups.items():
        check_density(offset_hz, l_dbc_hz, f"dco {name}")
        densities["dco_" + re.sub(r"\W+", "_", name.strip()).lower()] = ssb_to_phase(l_dbc_hz)
    for node in ("vt", "vc"):
        densities[node] = tuning_to_phase(offset_hz, noise_field(noise, f"{node}_psd"),
                                          abs(float(noise_field(noise, f"{node}_gain_hz_per_v"))))
    return offset_hz, densities


# FIGURES

def point_jitter(point, tap_s, noise, seed=7, cycles=RUN_CYCLES, fraction=0.0, walk_s=None, log=print):
    """Each source's share (s) at one operating point, and their root sum of squares."""
    carrier_hz = float(noise_field(noise, "carrier_hz"))
    offset_hz, densities = sources(noise)
    transfer = analysis.jitter_transfer(point["kp"], point["ki"], point["g"], fraction)
    shares = {}
    for name, density in densities.items():
        shaped = density * high_pass(transfer, offset_hz)
        shares[name] = integrated_jitter(offset_hz, shaped, carrier_hz)

    # Quantisation shares come from the difference of three runs on the same oscillator noise, because with
    # a noiseless reference the loop wanders across a whole tap and the error is not white.
    if walk_s is None:
        walk_s = oscillator_walk(offset_hz, sum(densities.values()), carrier_hz, cycles, seed)
    walk = walk_s / tap_s
    rng = np.random.default_rng(seed + 1)
    offset, residue = rng.uniform(-0.5, 0.5), rng.uniform(0, 1)
    walk = walk + point["g"] * residue
    runs = [band_jitter(loop_run(walk, point["kp"], point["ki"], point["g"], fraction, offset, tdc, dac) * tap_s)
            for tdc, dac in ((False, False), (True, False), (True, True))]
    shares["tdc"] = math.sqrt(max(0.0, runs[1] ** 2 - runs[0] ** 2))
    shares["fine_dac"] = math.sqrt(max(0.0, runs[2] ** 2 - runs[1] ** 2))
    analytic = math.sqrt(sum(shares[name] ** 2 for name in densities))
    log(f"  time-domain runs {runs[0] * 1e12:.2f} / {runs[1] * 1e12:.2f} / {runs[2] * 1e12:.2f} ps "
        f"(linear / quantised TDC / and fine DAC), loop-shaped sources {analytic * 1e12:.2f} ps")
    total_s = math.sqrt(sum(value ** 2 for value in shares.values()))
    log(f"  estimate {total_s * 1e12:.2f} ps: " + ", ".join(f"{name} {value * 1e12:.2f}" for name, value in shares.items()))
    return total_s, shares


def worst_jitter(results):
    """(total, shares) of the largest total."""
    if not results:
        raise FigureError("no jitter results")
    totals = [total for total, _ in results]
    if not all(np.isfinite(totals)):
        raise FigureError("a jitter total is not finite")
    return results[int(np.argmax(totals))]


def figures(tables, noise=None, start=None, points=None, log=print):
    """jitter_ps (estimate), worst of both ratios and every operating point, with each source's share."""
    if noise is None:
        raise FigureError("no phase-noise results for the jitter estimate")
    if points is None:
        points = analysis.all_operating_points(tables, start, log)
    fraction = analysis.ckr_fraction(tables)
    result, everything = {}, []
    for ratio in analysis.RATIOS:
        if ratio not in noise:
            raise FigureError(f"no phase-noise results for N = {ratio}")
        chosen = centre_points(points[ratio])
        offset_hz, densities = sources(noise[ratio])
        carrier_hz = float(noise_field(noise[ratio], "carrier_hz"))
        walk_s = oscillator_walk(offset_hz, sum(densities.values()), carrier_hz, RUN_CYCLES, seed=7)
        found = []
        for point in chosen:
            log(f"N = {ratio}, {point['temperature']:g} C, segment {point['segment']}, fine {point['fine']}")
            tap = analysis.tap_seconds(tables, point["temperature"])
            found.append(point_jitter(point, tap, noise[ratio], fraction=fraction, walk_s=walk_s, log=log))
        total, shares = worst_jitter(found)
        result[f"jitter_ps_n{ratio}"] = total * 1e12
        everything.append((total, shares))
    total, shares = worst_jitter(everything)
    result["jitter_ps"] = total * 1e12
    for name, value in shares.items():
        result[f"jitter_{name}_ps"] = value * 1e12
    return result


def centre_points(points):
    """The middle point of every segment at each temperature."""
    chosen = {}
    for point in points:
        key = (point["temperature"], point["segment"])
        chosen.setdefault(key, []).append(point)
    return [group[len(group) // 2] for group in chosen.values()]
