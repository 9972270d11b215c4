import json
import math
from pathlib import Path

import control
import numpy as np
from scipy.optimize import brentq

REFERENCE_HZ = 50e6
RATIOS = (16, 20)
TEMPERATURES = (-40.0, 125.0)
SEGMENTS = ((64, 160), (160, 256), (256, 352), (352, 448))
BANDWIDTH_WINDOW = (1.2e6, 1.8e6)
SLOPE_SPAN = 8            # fine codes either side of a point for its local gain
GAIN_SETTLE_CYCLES = 400  # cycles after lock within which the table and its reciprocals must land
HALF_POWER_DB = 10 * math.log10(0.5)


class FigureError(ValueError):
    pass


# LOOP TRANSFER

def open_loop(kp, ki, g, ckr_fraction=0.0, reference_hz=REFERENCE_HZ):
    """Open loop in taps on the reference grid. A sample at fref edge k sets the code at ckr edge k+1, which
    lies ckr_fraction of a period after fref edge k+1, so that cycle runs partly on the older code."""
    for name, value in (("kp", kp), ("ki", ki), ("g", g)):
        if not np.isfinite(value) or value < 0:
            raise FigureError(f"{name} = {value} is not a finite gain of zero or more")
    if kp + ki <= 0 or g <= 0:
        raise FigureError("the loop has no gain")
    if not 0 <= ckr_fraction < 1:
        raise FigureError(f"ckr_fraction {ckr_fraction} lies outside 0 to 1")
    a = ckr_fraction
    numerator = g * np.polymul([kp + ki, -kp], [1 - a, a])
    denominator = np.polymul([1, 0, 0], [1, -2, 1])
    return control.tf(numerator, denominator, 1 / reference_hz)


def jitter_transfer(kp, ki, g, ckr_fraction=0.0, reference_hz=REFERENCE_HZ):
    return control.feedback(open_loop(kp, ki, g, ckr_fraction, reference_hz), 1)


def response(transfer, frequency):
    """Complex response of a sampled transfer function at frequencies in Hz."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) * transfer.dt)
    return transfer(z)


def stable(transfer):
    return bool(np.all(np.abs(transfer.poles()) < 1 - 1e-9))


def bandwidth_and_peaking(transfer):
    """(-3 dB bandwidth in Hz, peaking in dB) of a closed loop that passes DC."""
    if not stable(transfer):
        raise FigureError(f"the closed loop is unstable (largest pole {np.abs(transfer.poles()).max():.4f})")
    nyquist = 0.5 / transfer.dt
    grid = np.logspace(math.log10(nyquist) - 5, math.log10(nyquist), 4001)
    grid[-1] = nyquist * (1 - 1e-9)
    level = 20 * np.log10(np.abs(response(transfer, grid)))
    if abs(level[0]) > 0.01:
        raise FigureError(f"the closed loop reads {level[0]:.3f} dB near DC, not unity")
    below = np.flatnonzero(level < HALF_POWER_DB)
    if below.size == 0:
        raise FigureError("the closed loop never falls to half power below Nyquist")
    first = below[0]

    def excess(f):
        return 20 * math.log10(abs(response(transfer, f))) - HALF_POWER_DB

    bandwidth = brentq(excess, grid[first - 1], grid[first], xtol=1.0)
    fine = np.linspace(grid[0], grid[first], 4001)
    peaking = max(0.0, float(np.max(20 * np.log10(np.abs(response(transfer, fine))))))
    return float(bandwidth), peaking


# WORST OF

def bandwidth_distance(bandwidth, window=BANDWIDTH_WINDOW):
    """Distance outside the window in Hz, negative while inside."""
    low, high = window
    return max(low - bandwidth, bandwidth - high)


def worst_bandwidth(bandwidths, window=BANDWIDTH_WINDOW):
    values = [float(b) for b in bandwidths]
    if not values or not all(np.isfinite(values)):
        raise FigureError(f"no usable bandwidths in {bandwidths!r}")
    return max(values, key=lambda b: bandwidth_distance(b, window))


def worst_peaking(peakings):
    values = [float(p) for p in peakings]
    if not values or not all(np.isfinite(values)):
        raise FigureError(f"no usable peaking figures in {peakings!r}")
    return max(values)


# PLANT GAIN

def tap_seconds(tables, temperature):
    if hasattr(tables, "tap_at"):
        tap = tables.tap_at(temperature)
    else:
        tap = getattr(tables, "tap_s", None)
    if tap is None or not np.isfinite(tap) or tap <= 0:
        raise FigureError(f"the tables give no usable TDC tap ({tap!r})")
    return float(tap)


def frequency(tables, coarse, fine, temperature):
    f = np.asarray(tables.frequency(coarse, fine, temperature), float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise FigureError(f"no usable frequency at coarse {coarse}, fine {fine}, {temperature} C")
    return f


def local_gain(tables, coarse, fine, temperature, reference_hz=REFERENCE_HZ):
    """Phase walk of the TDC in taps per fine code per reference cycle, from the band table's slope."""
    low = max(0, fine - SLOPE_SPAN)
    high = min(511, fine + SLOPE_SPAN)
    f_low, f_mid, f_high = frequency(tables, coarse, np.array([low, fine, high]), temperature)
    slope = (f_low - f_high) / (high - low)
    if slope <= 0:
        raise FigureError(f"the frequency does not fall with the fine code near {fine} "
                          f"(coarse {coarse}, {temperature} C)")
    return float(slope / f_mid / reference_hz / tap_seconds(tables, temperature))


def segment_of(fine):
    for index, (low, high) in enumerate(SEGMENTS):
        if fine < high or index == len(SEGMENTS) - 1:
            return index


def segment_points(segment):
    low, high = segment
    return np.linspace(low + SLOPE_SPAN, high - SLOPE_SPAN, 5).round().astype(int)


# CLOSED-LOOP START

def default_start(tables, ratio, temperature):
    try:
        from model.run import locked
    except ImportError as error:
        raise FigureError(f"no way to start the loop: {error}") from None
    return locked(tables, ratio, temperature)


class Loop:
    """The logic and plant stepped one ckr edge at a time. The logic registers the TDC sample on the ckr edge
    after fref and its codes on the next one, so the plant runs each period on the codes that the logic held
    before its latest step."""

    def __init__(self, logic, plant):
        self.logic, self.plant = logic, plant
        self.held = (logic.coarse, logic.fine, logic.tdc_mode)

    def step(self):
        result = self.plant.cycle(*self.held)
        logic = self.logic
        self.held = (logic.coarse, logic.fine, logic.tdc_mode)
        logic.step(result["q_word"], result["up"], result["dn"], result["ck4_edges"])
        return result


def started(tables, ratio, temperature, start=None):
    """A loop in lock at one temperature, checked."""
    loop = (start or default_start)(tables, ratio, temperature)
    if not isinstance(loop, Loop):
        loop = Loop(*loop)
    logic, plant = loop.logic, loop.plant
    raised = [name for name, value in logic.flags.items() if value]
    if raised:
        raise FigureError(f"N = {ratio} at {temperature:g} C: the logic parked with flags {raised}")
    if not logic.lock:
        raise FigureError(f"N = {ratio} at {temperature:g} C: the loop is not in lock after its start")
    plant.temperature = temperature
    return loop


def settled(loop, name):
    """The loop run on in lock until the engine has written the survey's table and its reciprocals, which can
    be up to about 150 cycles after the lock flag rises."""
    for cycle in range(GAIN_SETTLE_CYCLES):
        if not loop.logic.calibrating:
            return loop
        loop.step()
        if not loop.logic.lock:
            raise FigureError(f"{name}: lock dropped {cycle + 1} cycles after it was first seen")
    raise FigureError(f"{name}: the calibrations' arithmetic still runs {GAIN_SETTLE_CYCLES} cycles after lock")


def ckr_fraction(tables, reference_hz=REFERENCE_HZ):
    delay = getattr(tables, "ckr_delay_s", 0.0)
    fraction = float(delay) * reference_hz
    if not 0 <= fraction < 1:
        raise FigureError(f"ckr delay {delay!r} is not within one reference period")
    return fraction


# OPERATING POINTS

def operating_points(tables, logic, temperature, reference_hz=REFERENCE_HZ):
    """Loop figures at points across every segment of the tracking window, on the band the logic holds and
    with the gains that it realises there."""
    gains = logic.gains()
    if len(gains) != len(SEGMENTS):
        raise FigureError(f"the logic gives {len(gains)} segment gains, not {len(SEGMENTS)}")
    fraction = ckr_fraction(tables, reference_hz)
    points = []
    for index, (segment, (kp, ki)) in enumerate(zip(SEGMENTS, gains)):
        for code in segment_points(segment):
            g = local_gain(tables, logic.coarse, int(code), temperature, reference_hz)
            transfer = jitter_transfer(kp, ki, g, fraction, reference_hz)
            bandwidth, peaking = bandwidth_and_peaking(transfer)
            points.append(dict(segment=index, fine=int(code), temperature=temperature, coarse=int(logic.coarse),
                               kp=kp, ki=ki, g=g, fraction=fraction, bandwidth=bandwidth, peaking=peaking))
    return points


def all_operating_points(tables, start=None, log=print):
    """{ratio: operating points} of a loop started at each temperature end."""
    points = {}
    for ratio in RATIOS:
        points[ratio] = []
        for temperature in TEMPERATURES:
            logic = settled(started(tables, ratio, temperature, start), f"N = {ratio} at {temperature:g} C").logic
            log(f"N = {ratio}, {temperature:g} C: in lock on coarse {logic.coarse}, fine {logic.fine}")
            for point in operating_points(tables, logic, temperature):
                log(f"  segment {point['segment']} fine {point['fine']:3d}: kp {point['kp']:.6g} "
                    f"ki {point['ki']:.6g} g {point['g']:.6g} -> {point['bandwidth'] / 1e6:.3f} MHz, "
                    f"{point['peaking']:.2f} dB")
                points[ratio].append(point)
    return points


def figures(tables, start=None, points=None, log=print):
    """bandwidth_mhz and peaking_db over both ratios, both temperature ends and every segment (model)."""
    if points is None:
        points = all_operating_points(tables, start, log)
    result = {}
    all_bandwidths, all_peaking = [], []
    for ratio in RATIOS:
        bandwidths = [point["bandwidth"] for point in points[ratio]]
        peakings = [point["peaking"] for point in points[ratio]]
        result[f"bandwidth_mhz_n{ratio}"] = worst_bandwidth(bandwidths) / 1e6
        result[f"bandwidth_mhz_n{ratio}_min"] = min(bandwidths) / 1e6
        result[f"bandwidth_mhz_n{ratio}_max"] = max(bandwidths) / 1e6
        result[f"peaking_db_n{ratio}"] = worst_peaking(peakings)
        all_bandwidths += bandwidths
        all_peaking += peakings
    result["bandwidth_mhz"] = worst_bandwidth(all_bandwidths) / 1e6
    result["peaking_db"] = worst_peaking(all_peaking)
    return result


def save_points(folder, points):
    """The operating points as JSON, for the datasheet's jitter-transfer plot."""
    text = json.dumps({str(ratio): found for ratio, found in points.items()}, indent=1)
    (Path(folder) / "operating_points.json").write_text(text)


def load_points(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no operating points at {path}")
    try:
        points = {int(ratio): found for ratio, found in json.loads(path.read_text()).items()}
        for found in points.values():
            for point in found:
                [float(point[key]) for key in ("kp", "ki", "g", "fraction", "bandwidth", "peaking")]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FigureError(f"{path}: unreadable operating points ({error})") from None
    if not points or not all(points.values()):
        raise FigureError(f"{path} holds no operating points")
    return points
