import re
import string
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from baftune import spice
from baftune.coarse import held_outputs
from baftune.edges import BandTableError, MeasurementError
from model.plant import COARSE_CODES, FINE_CODES, Tables

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import characterise as loop_runs  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
TARGETS = {16: 0.8e9, 20: 1.0e9}
ANCHORS = (16, 40, 64, 96, 127)
ANCHOR_NS = 15.0           # three whole periods down to 0.25 GHz, below the bottom band at ss and 125 C
FINE_SCAN = (0, 128, 256, 384, 511)
REGION_POINTS = 4
REGION_MARGIN = 3          # bands beyond the walk of the target over temperature
SEGMENT_NS = 8.0
LONG_HOP = 8               # bands

SETTLE_STEP_NS = 10.0
SETTLE_WINDOW_NS = 30.0
FINE_STEP = (224, 288)     # crosses the 256 carry, 64 codes so that the step stands well above the ring's ripple


def template(name, **fields):
    return string.Template((DECKS / name).read_text()).substitute(**fields)


def at_temperature(corner, temperature, folder):
    """A copy of the corner whose header sets another temperature."""
    header = Path(corner["header"]).read_text()
    if not re.search(r"(?m)^\.temp\b", header):
        raise MeasurementError("the corner's header sets no temperature")
    text = re.sub(r"(?m)^\.temp\b.*$", f".temp {temperature:g}", header)
    path = Path(folder) / f"header_{temperature:g}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return corner | {"header": str(path), "temp": float(temperature)}


# COARSE DAC AT DC
TAP_CHECK_CODES = (21, 64, 106)
TAP_CHECK_STEPS = 0.02     # of a mean step; leakage of the off switches at 125 C moves vc 0.24 % of a step at tt


def tap_steps(codes, vdd):
    steps = []
    for code in codes:
        steps += [f"alter vc{bit} = {((code >> bit) & 1) * vdd}" for bit in range(6, -1, -1)]
        steps += ["op", f"echo coarse_out {code} $&v(vc)"]
        steps += [f"echo coarse_tap {code} {tap} $&v(xcoarse.t{tap})" for tap in range(COARSE_CODES)]
    return "\n".join(steps)


def taps_from_log(log, codes):
    """vc at every code from the taps, checked against the output at a few codes.

    No switch of the tree carries DC current, so vc at code k is tap k, and one operating point gives every
    code. Each check code must put its own tap on vc, and the taps must not move with the code."""
    taps = {}
    for code, tap, value in re.findall(r"(?m)^coarse_tap (\d+) (\d+) ([-+0-9.eE]+)$", log):
        taps.setdefault(int(code), {})[int(tap)] = float(value)
    outputs = {int(code): float(value) for code, value in re.findall(r"(?m)^coarse_out (\d+) ([-+0-9.eE]+)$", log)}
    for code in codes:
        if code not in outputs or sorted(taps.get(code, {})) != list(range(COARSE_CODES)):
            raise MeasurementError(f"coarse DAC at code {code}: output or taps missing from the log")
    first = np.array([taps[codes[0]][tap] for tap in range(COARSE_CODES)])
    if not np.all(np.isfinite(first)):
        raise MeasurementError("coarse DAC taps are not finite")
    limit = TAP_CHECK_STEPS * abs(first[0] - first[-1]) / (COARSE_CODES - 1)
    for code in codes:
        values = np.array([taps[code][tap] for tap in range(COARSE_CODES)])
        if np.max(np.abs(values - first)) > limit:
            raise MeasurementError(f"coarse DAC taps move with the code (code {code})")
        if abs(outputs[code] - values[code]) > limit:
            raise MeasurementError(f"coarse DAC at code {code} puts {outputs[code]:.6f} V on vc, "
                                   f"against its tap at {values[code]:.6f} V")
    return first


def coarse_vc(corner, folder, name):
    """vc of every coarse code at DC, from the coarse DAC alone."""
    bits = "\n".join(f"vc{bit} c{bit} 0 0" for bit in range(6, -1, -1))
    deck = template("coarse_dc.sp", preamble=spice.preamble(corner), bits=bits,
                    steps=tap_steps(TAP_CHECK_CODES, corner["vdd"]))
    log = spice.run(deck, folder, name, minutes=5)
    return taps_from_log(log, TAP_CHECK_CODES)


# OSCILLATOR GRID
def sweep(corner, folder, name, segments, segment_ns=SEGMENT_NS, settle_hops=True):
    """Frequency, vt and vc of each (coarse, fine) segment, vc from the DAC's stand-in at each held code.

    A segment after a long coarse hop is run twice and only the second one kept, because the ring's swing and
    buffers take longer than the sweep's 3 ns to settle after such a hop, and the first segment after the
    release reads about 2 % off. Anchors far from the target may skip the repeat."""
    played, kept = [], []
    for index, segment in enumerate(segments):
        if index == 0 or settle_hops and abs(segment[0] - segments[index - 1][0]) > LONG_HOP:
            played.append(segment)
        kept.append(len(played))
        played.append(segment)
    held = held_outputs(corner, folder, [c for c, _ in played], f"{name}_dac", spice.preamble(corner))
    found = oscillator(corner, folder, name, played, segment_ns, held)
    return [{key: float(value) for key, value in found[index].items()} for index in kept]


def oscillator(corner, folder, name, segments, segment_ns, held=None):
    """Frequency and the mean vt and vc over the last part of each segment of one transient. The first
    segment is played twice by the sweep, so it needs no lead-in, and three edges a segment are wanted."""
    found, _ = loop_runs.oscillator_sweep(corner, folder, name, segments, segment_ns, lead_ns=0.0, least_edges=3,
                                          held=held)
    return found


def band_for(anchors, vc, target):
    """Coarse code whose vc gives target at fine code 256, from the anchors' frequency against vc."""
    points = sorted((float(vc[int(p["coarse"])]), np.log(p["f"])) for p in anchors)
    if np.any(np.diff([v for v, _ in points]) <= 0):
        raise BandTableError("the coarse DAC gives two anchor bands one vc")
    curve = PchipInterpolator([v for v, _ in points], [f for _, f in points], extrapolate=True)
    estimate = np.exp(curve(vc))
    return int(np.argmin(np.abs(estimate - target)))


def regions(bands):
    """Coarse codes to measure around each target, covering its walk over temperature."""
    result = []
    for codes in bands.values():
        low = max(min(codes) - REGION_MARGIN, 0)
        high = min(max(codes) + REGION_MARGIN, COARSE_CODES - 1)
        count = REGION_POINTS + (2 if high - low > 24 else 0)
        result.append(sorted({int(round(c)) for c in np.linspace(low, high, count)}))
    return result


def one_law(vt_values, vts, shape):
    """A fine law at vt_values: monotone cubic inside the measured vt, straight beyond it."""
    inside = PchipInterpolator(vts, shape, extrapolate=False)(np.clip(vt_values, vts[0], vts[-1]))
    below = shape[0] + (vt_values - vts[0]) * (shape[1] - shape[0]) / (vts[1] - vts[0])
    above = shape[-1] + (vt_values - vts[-1]) * (shape[-1] - shape[-2]) / (vts[-1] - vts[-2])
    return np.where(vt_values < vts[0], below, np.where(vt_values > vts[-1], above, inside))


SLOPE_SPACING_V = 0.012    # about two steps


def coarse_slope(points):
    """d(log f)/d(vc) at any vc, from the secants between the bands read at fine code 256.

    Bands read within SLOPE_SPACING_V of each other are averaged first, because a band read right after a
    hop carries an error that a secant across one step would magnify into the slope that corrects it."""
    read = sorted((p["vc"], np.log(p["f"])) for p in points if p["fine"] == 256)
    merged = []
    for value, level in read:
        if merged and value - merged[-1][0][0] < SLOPE_SPACING_V:
            merged[-1][0].append(value)
            merged[-1][1].append(level)
        else:
            merged.append(([value], [level]))
    vcs = np.array([np.mean(values) for values, _ in merged])
    levels = np.array([np.mean(found) for _, found in merged])
    if vcs.size < 2:
        raise MeasurementError("fewer than two bands read at fine code 256")
    secants = np.diff(levels) / np.diff(vcs)
    middles = 0.5 * (vcs[1:] + vcs[:-1])
    return lambda value: np.interp(value, middles, secants)


def at_code_vc(points, vc):
    """Each point moved along the coarse law from the vc read in its window to its code's vc at DC.

    On the transistor DAC the window opens 3 ns after a coarse hop, while vc loaded by the ring still settles
    with a time constant of about 2.6 ns, so a hop of six to eight codes reads up to 0.7 of a step off. The
    sweeps now hold each code's DC output on a stand-in that steps at once, so the move is a few uV at most,
    and it stays for reads whose vc is off its tap."""
    slope = coarse_slope(points)
    moved = []
    for p in points:
        target = float(vc[int(p["coarse"])])
        shift = float(slope(p["vc"])) * (target - p["vc"])
        moved.append(p | {"vc": target, "f": float(p["f"] * np.exp(shift))})
    return moved


def band_grid(points, vc, vt):
    """ckv for every coarse and fine code at one temperature.

    The frequency at fine code 256 is interpolated on vc through every measured band, and each band's fine
    law (frequency against vt) is interpolated on vc between the bands scanned over the fine range."""
    vc = np.asarray(vc, float)
    points = at_code_vc(points, vc)

    # FINE LAWS
    # Each law is log f against vt, taken as zero at the DC vt of fine code 256.
    reference = float(vt[256])
    laws = []
    for coarse in sorted({p["coarse"] for p in points}):
        by_code = {}
        for p in points:
            if p["coarse"] == coarse:
                by_code.setdefault(p["fine"], []).append((p["vt"], np.log(p["f"])))
        if len(by_code) < 3:
            continue
        scan = sorted(tuple(np.mean(found, axis=0)) for found in by_code.values())
        vts = np.array([v for v, _ in scan])
        if np.any(np.diff(vts) <= 0):
            raise BandTableError(f"vt does not rise with the fine code at coarse {coarse}")
        shape = np.array([f for _, f in scan])
        if np.any(np.diff(shape) >= 0):
            raise BandTableError(f"the frequency does not fall with the fine code at coarse {coarse}")
        laws.append((float(vc[int(coarse)]), vts, shape - one_law(np.array([reference]), vts, shape)[0]))
    if not laws:
        raise MeasurementError("no band was measured at three fine codes or more")
    laws.sort(key=lambda law: law[0])

    def fine_law(vt_values, vc_value):
        shapes = np.array([one_law(vt_values, vts, shape) for _, vts, shape in laws])
        centres = [centre for centre, _, _ in laws]
        weights = np.array([np.interp(vc_value, centres, row) for row in np.eye(len(laws))])
        return weights @ shapes

    # COARSE LAW
    # A band read at fine code 256 while vt still settles is brought to the reference vt along its fine law.
    repeats = {}
    for p in points:
        if p["fine"] == 256:
            level = np.log(p["f"]) - fine_law(np.array([p["vt"]]), p["vc"])[0]
            repeats.setdefault(p["coarse"], []).append(level)
    for coarse, found in repeats.items():
        if np.ptp(found) > 2e-3:
            raise BandTableError(f"two runs of band {coarse:.0f} differ by {100 * np.ptp(found):.2f} %")
    middle = []
    for value, level in sorted((float(vc[int(coarse)]), float(np.mean(found))) for coarse, found in repeats.items()):
        # Bands within two steps are joined into one, whose error a spline then cannot magnify into a kink.
        if middle and value - middle[-1][0][0] < SLOPE_SPACING_V:
            middle[-1][0].append(value)
            middle[-1][1].append(level)
        else:
            middle.append(([value], [level]))
    middle = [(float(np.mean(values)), float(np.mean(levels))) for values, levels in middle]
    if len(middle) < 3:
        raise MeasurementError("fewer than three bands measured at fine code 256")
    vcs = np.array([v for v, _ in middle])
    if np.any(np.diff(vcs) <= 0):
        raise BandTableError("the coarse DAC gives two measured bands one vc")
    log_middle = np.array([f for _, f in middle])
    # A natural spline ends with no curvature, so the straight lines beyond the bands join it smoothly and no
    # band step kinks at a measured band, as the monotone cubic's steps did by up to 12 % at the bands.
    coarse_curve = CubicSpline(vcs, log_middle, bc_type="natural", extrapolate=False)
    low_slope, high_slope = coarse_curve(vcs[0], 1), coarse_curve(vcs[-1], 1)

    def coarse_law(value):
        inside = coarse_curve(value)
        below = log_middle[0] + low_slope * (value - vcs[0])
        above = log_middle[-1] + high_slope * (value - vcs[-1])
        return np.where(value < vcs[0], below, np.where(value > vcs[-1], above, inside))

    grid = np.empty((COARSE_CODES, FINE_CODES))
    for coarse in range(COARSE_CODES):
        grid[coarse] = np.exp(coarse_law(vc[coarse]) + fine_law(np.asarray(vt, float), vc[coarse]))
    return grid


# DAC SETTLING
def settling(corner, folder, boundary, report):
    """Normalised vc and vt step responses, the coarse one across the segment boundary below boundary."""
    vdd = corner["vdd"]
    coarse_edge, fine_edge = SETTLE_STEP_NS, SETTLE_STEP_NS + SETTLE_WINDOW_NS + 5
    stop = fine_edge + SETTLE_WINDOW_NS + 3
    codes = "\n".join([
        loop_runs.code_sources("c", 7, [boundary - 1, boundary], coarse_edge, 0.0, vdd),
        loop_runs.code_sources("f", 9, [FINE_STEP[0], FINE_STEP[1]], fine_edge, 0.0, vdd)])
    levels = dict(zip(("r1p", "r1n", "r2p", "r2n", "r3p", "r3n"), (0.6, 0.6, 1.0, 0.1, 1.0, 0.1)))
    ring = ".ic " + " ".join(f"v({spice.dco_node(corner['netlist'], 'xcore.' + node)})={level}"
                             for node, level in levels.items())
    deck = template("settling.sp", preamble=spice.preamble(corner, stdcells=True), root=ROOT, codes=codes,
                    ring=ring, vt=loop_runs.vt_node(corner), tran=f".tran 1p {stop}n 0 20p", waves="settling.dat")
    spice.run(deck, folder, "settling", minutes=10)
    data = spice.read_wrdata(Path(folder) / "settling.dat", ["vc", "vt", "ckv"])
    result = {}
    for name, node, edge in (("coarse", "vc", coarse_edge), ("fine", "vt", fine_edge)):
        time, fraction = normalised_step(data["time"], data[node], edge * 1e-9, SETTLE_WINDOW_NS * 1e-9)
        result[name] = (time, fraction)
        ends = np.flatnonzero(np.abs(fraction - 1) > 0.01)
        report(f"{name} DAC ({node}) settles to 1 % in {time[ends[-1]] * 1e9 if ends.size else 0:.2f} ns, "
               f"largest excursion {fraction.min():.3f} to {fraction.max():.3f}")
    return result


def normalised_step(time, value, edge, window, average=1.0e-9):
    """Step response from edge. The ring's ripple is averaged out over a centred window from one window
    after the edge, and the first window is kept raw so that nothing of the step leaks before the edge."""
    grid = np.arange(edge - 3e-9, edge + window + 1e-12, 10e-12)
    if grid[0] - average < time[0] or grid[-1] + average > time[-1]:
        raise MeasurementError("the step window leaves the run")
    fine = np.arange(grid[0] - average / 2, grid[-1] + average / 2, 2e-12)
    width = int(round(average / 2e-12))
    smooth = np.convolve(np.interp(fine, time, value), np.ones(width) / width, "valid")
    smooth = np.interp(grid, fine[width // 2: width // 2 + smooth.size], smooth)
    raw = np.interp(grid, time, value)
    before = np.mean(smooth[grid < edge - average])
    after = np.mean(smooth[grid > grid[-1] - 3e-9])
    if abs(after - before) < 1e-4:
        raise MeasurementError("the code step moves its DAC output by less than 0.1 mV")
    keep = grid >= edge
    blended = np.where(grid < edge + average, raw, smooth)
    fraction = (blended[keep] - before) / (after - before)
    fraction[0] = 0.0
    offsets = grid[keep] - edge
    return offsets - offsets[0], fraction


# TDC
def tdc(corner, folder, report):
    """Tap, zero, ckr delay and where the sign flops change sides, in taps from code 32."""
    signs = []

    def listen(text):
        found = re.search(r"count (\d+), up (\d), dn (\d)", text)
        if found:
            signs.append(tuple(int(x) for x in found.groups()))
        report(text)

    line = loop_runs.tdc_line(corner, folder, listen)
    inside = sorted((count, dn) for count, up, dn in signs if 0 < count < 64)
    early = [count for count, dn in inside if dn]
    late = [count for count, dn in inside if not dn]
    if early and late and max(late) < min(early):
        sign_taps = 0.5 * (max(late) + min(early)) - 32
    else:
        sign_taps = 0.0
        report("the sweep does not bracket the change of sign cleanly, so it is taken at code 32")
    return line | {"sign_taps": sign_taps}


# ALL TOGETHER
def tables(corner, folder, report):
    """Tables for the model at the corner, every figure of them logged."""
    folder = Path(folder)
    temperatures = {t: at_temperature(corner, t, folder) for t in TEMPERATURES}

    # DC TABLES
    vc, vt = {}, {}
    for t, at in temperatures.items():
        vc[t] = coarse_vc(at, folder, f"coarse_dc_{t:g}")
        vt[t] = np.array(loop_runs.fine_dac_dc(at, folder / f"fine_dc_{t:g}", list(range(FINE_CODES))))
        report(f"{t:g} C: vc {vc[t][0]:.4f} to {vc[t][-1]:.4f} V, vt {vt[t][0]:.4f} to {vt[t][-1]:.4f} V")

    # WHERE THE TARGETS LIE
    anchors, bands = {}, {ratio: [] for ratio in TARGETS}
    for t in (TEMPERATURES[0], TEMPERATURES[-1]):
        anchors[t] = sweep(temperatures[t], folder, f"anchors_{t:g}", [(c, 256) for c in ANCHORS], ANCHOR_NS,
                           settle_hops=False)
        for ratio, target in TARGETS.items():
            bands[ratio].append(band_for(anchors[t], vc[t], target))
    report("target bands at -40 / 125 C: " + ", ".join(f"N = {r}: {b[0]} / {b[1]}" for r, b in bands.items()))
    chosen = regions(bands)

    # BAND GRID
    grids, measured = [], {}
    for t, at in temperatures.items():
        segments = []
        for codes in chosen:
            centre = codes[len(codes) // 2]
            segments += [(coarse, f) for coarse in codes for f in (FINE_SCAN if coarse == centre else (256,))]
        segments = list(dict.fromkeys(segments))
        if t not in anchors:
            anchors[t] = sweep(at, folder, f"anchors_{t:g}", [(c, 256) for c in ANCHORS], ANCHOR_NS, settle_hops=False)
        # anchors read after long hops, so inside a region the region's own bands stand
        outside = [p for p in anchors[t] if not any(codes[0] <= p["coarse"] <= codes[-1] for codes in chosen)]
        points = sweep(at, folder, f"bands_{t:g}", segments) + outside
        measured[t] = points
        for p in points:
            report(f"{t:g} C coarse {p['coarse']:3.0f} fine {p['fine']:3.0f}: {p['f'] / 1e9:.5f} GHz, "
                   f"vc {p['vc']:.4f} V, vt {p['vt']:.4f} V")
        grids.append(band_grid(points, vc[t], vt[t]))

    # SETTLING AND TDC
    own = corner["temp"]
    nearest = min(TEMPERATURES, key=lambda t: abs(t - own))
    centre = int(np.argmin(np.abs(grids[TEMPERATURES.index(nearest)][:, 256] - TARGETS[20])))
    boundary = int(np.clip(8 * round(centre / 8), 8, 120))
    steps = settling(corner, folder, boundary, report)
    # The tap is measured at the corner's own temperature only. At tt it moved 26.1, 27.5 and 28.3 ps over
    # -40, 27 and 125 C, and the two other runs cost more than 3 minutes of the bench's 30.
    line = tdc(temperatures[nearest], folder / "tdc", report)

    source = {"regions": chosen, "boundary": boundary, "measured": {f"{t:g}": p for t, p in measured.items()},
              "vc": {f"{t:g}": list(map(float, v)) for t, v in vc.items()}}
    return Tables(corner["corner"], TEMPERATURES, np.array(grids), line["tap"], line["ckr_delay"],
                  steps["fine"], steps["coarse"], zero_s=line["zero"], sign_taps=line["sign_taps"], source=source)

