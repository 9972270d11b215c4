"""Short transistor runs that the closed-loop benches take their codes and their behavioural fits from."""

import re
import string
import subprocess
from pathlib import Path

import numpy as np

from baftune import cpu, edges, loop, spice
from baftune.coarse import held_lines

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TARGET_HZ = 1.00e9
RATIO = 20
SEGMENT_NS = 10.0
SETTLE_NS = 3.0
START_NS = 8.0
RING_START_NS = 5.0      # the pushed ring runs within a few ns once its tuning nodes are held
HOLD_NS = 2.0            # tuning nodes held at their operating point while the devices' inner gate nodes charge
STEP_PS = 20
TDC_PERIOD_NS = 20.0
# fref - fdiv of each sample, 72 ps apart, which no tap divides, so the fitted slope averages the quantisation
TDC_OFFSETS_NS = (-0.41, -0.338, -0.266, -0.194, -0.122, -0.05, 0.022, 0.094, 0.166, 0.238, 0.31, 0.382)
TDC_STEP_PS = 100
FINE_GRID = (0, 96, 192, 256, 288, 384, 511)
Q = [f"q{k}" for k in range(63, -1, -1)]
CODE_NAMES = [f"c{k}" for k in range(6, -1, -1)] + [f"f{k}" for k in range(8, -1, -1)]


def template(name, **fields):
    return string.Template((HERE / name).read_text()).substitute(root=ROOT, **fields)


def vt_node(corner, instance="xdco"):
    """vt inside the dco instance, named for the netlist that signoff gives."""
    return spice.dco_vt(corner["netlist"], instance)


def bits(code, width):
    return [(code >> k) & 1 for k in range(width - 1, -1, -1)]


def code_sources(prefix, width, codes, segment_ns, start_ns, vdd, edge_ps=50, resistance="1k"):
    """One PWL source a bit behind a resistor, each segment holding one code."""
    lines = []
    for position, bit in enumerate(range(width - 1, -1, -1)):
        levels = [bits(code, width)[position] * vdd for code in codes]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(codes)):
            edge = start_ns + index * segment_ns
            points += [f"{edge}n {levels[index - 1]}", f"{edge + edge_ps / 1000}n {levels[index]}"]
        node = f"{prefix}{bit}"
        lines.append(f"v{node} {node}_drive 0 pwl({' '.join(points)})")
        lines.append(f"r{node} {node}_drive {node} {resistance}")
        lines.append(f"c{node} {node} vss 3f")
    return "\n".join(lines)


def oscillator_sweep(corner, folder, name, segments, segment_ns=SEGMENT_NS, tail_ns=0.0, lead_ns=RING_START_NS,
                     least_edges=2, held=None):
    """Frequency, vt and vc for each (coarse, fine) segment of one transient of the oscillator and its loads.
    With a tail the last code is held on, and the ckv-to-fdiv and ckv-to-ck4 delays and the fdiv edge time
    are measured there. held (from coarse.held_outputs at every coarse code of the segments) puts the DAC's
    stand-in in place of the transistor DAC, which decks that move the code keep."""
    vdd = corner["vdd"]
    start = START_NS + lead_ns
    stop = start + len(segments) * segment_ns + tail_ns
    codes = "\n".join([
        code_sources("c", 7, [c for c, _ in segments], segment_ns, start, vdd),
        code_sources("f", 9, [f for _, f in segments], segment_ns, start, vdd),
    ])
    waves = f"{name}.dat"
    # The extracted ring at ss stays at its balance for tens of ns, and at ff the extracted deck has no
    # operating point, so the sweep starts under uic from held tuning nodes with the ring pushed.
    if held is None:
        dac = "Xcoarse vdd vss c6 c5 c4 c3 c2 c1 c0 vc coarse_dac"
        initial = pushed_start(corner, Path(folder) / f"{name}_op", *segments[0])
    else:
        schedule = [(0.0 if index == 0 else (start + index * segment_ns) * 1e-9, code)
                    for index, (code, _) in enumerate(segments)
                    if index == 0 or code != segments[index - 1][0]]
        lines, ladder_ic = held_lines(held, schedule)
        dac = "\n".join(lines)
        point = tuning_point(corner, Path(folder) / f"{name}_op", *segments[0])
        point = {node: value for node, value in point.items() if not node.startswith("xcoarse.")}
        initial = "\n".join([pushed_start(corner, folder, *segments[0], point=point)] + ladder_ic)
    deck = template("oscillator.sp", preamble=spice.preamble(corner, stdcells=True), codes=codes, waves=waves,
                    vt=vt_node(corner), initial=initial, coarse=dac, tran=f".tran 1p {stop}n 0 {STEP_PS}p uic")
    spice.run(deck, folder, name)
    data = spice.read_wrdata(Path(folder) / waves, ["ckv", "fdiv", "ck4", "vt", "vc", "idd"])
    time, half = data["time"], vdd / 2
    rising = edges.crossings(time, data["ckv"], half)
    windows = [((start + index * segment_ns + SETTLE_NS) * 1e-9, (start + (index + 1) * segment_ns) * 1e-9)
               for index in range(len(segments))]
    counts = [np.count_nonzero((rising >= begin) & (rising <= end)) for begin, end in windows]
    # A ring that runs in no segment points at the deck as much as at the circuit, so that stays a failed
    # run. A single band too slow for its window is a finding about the bands.
    if max(counts) < least_edges:
        raise edges.MeasurementError(f"{name}: ckv runs in none of the {len(segments)} segments")
    found = []
    for (coarse, fine), (begin, end) in zip(segments, windows):
        inside = rising[(rising >= begin) & (rising <= end)]
        if inside.size < least_edges:
            raise edges.BandTableError(f"{name}: only {inside.size} ckv edges at coarse {coarse} fine {fine}")
        window = (time >= begin) & (time <= end)
        found.append({"coarse": coarse, "fine": fine, "f": (inside.size - 1) / (inside[-1] - inside[0]),
                      "vt": float(np.mean(data["vt"][window])), "vc": float(np.mean(data["vc"][window]))})
    if tail_ns <= 0:
        return found, None
    begin = (start + len(segments) * segment_ns) * 1e-9
    fdiv = edges.crossings(time, data["fdiv"], half)
    ck4 = edges.crossings(time, data["ck4"], half)
    delays = {"fdiv": _delay(rising, fdiv[fdiv > begin]), "ck4": _delay(rising, ck4[ck4 > begin]),
              "fdiv_rise": _edge_time(time, data["fdiv"], vdd, begin)}
    return found, delays


def _delay(clock, output):
    """Time from the last clock rising edge before each output edge, averaged."""
    if output.size < 1:
        raise edges.MeasurementError("no divider output edge in the last segment")
    index = np.searchsorted(clock, output) - 1
    if np.any(index < 0):
        raise edges.MeasurementError("a divider edge comes before any ckv edge")
    return float(np.mean(output - clock[index]))


def _edge_time(time, value, vdd, begin):
    """20 to 80 % rise time of the first rising edge after begin."""
    low = edges.crossings(time, value, 0.2 * vdd)
    high = edges.crossings(time, value, 0.8 * vdd)
    low = low[low > begin]
    if low.size < 1:
        raise edges.MeasurementError("no fdiv rising edge to time")
    high = high[high > low[0]]
    if high.size < 1:
        raise edges.MeasurementError("fdiv never reaches 80 % of the supply")
    return float(high[0] - low[0])


def fine_dac_dc(corner, folder, codes):
    """vt at each fine code at DC, from the bias and the dco with vc at mid-supply."""
    vdd = corner["vdd"]
    sources = "\n".join(f"vf{k} f{k} 0 0" for k in range(8, -1, -1))
    vt = vt_node(corner)
    steps = []
    for code in codes:
        steps += [f"alter vf{k} = {((code >> k) & 1) * vdd}" for k in range(8, -1, -1)]
        steps += ["op", f"let dac_vt = v({vt})", f"echo dac_vt {code} $&dac_vt"]
    deck = template("fine_dac_dc.sp", preamble=spice.preamble(corner), bits=sources, steps="\n".join(steps))
    log = spice.run(deck, folder, "fine_dac_dc")
    found = {int(code): float(value) for code, value in re.findall(r"(?m)^dac_vt (\d+) ([-+0-9.eE]+)", log)}
    if sorted(found) != sorted(codes):
        raise edges.MeasurementError(f"fine_dac_dc: vt read for codes {sorted(found)}, wanted {sorted(codes)}")
    return [found[code] for code in codes]


def tuning_point(corner, folder, coarse, fine):
    """{node: volts} of the bias and both DACs at their operating point for the given codes, named as in a
    deck that holds the bias, the coarse DAC and the dco as xbias, xcoarse and xdco. The ring's own nodes
    are left out, because at DC it sits at its unstable balance."""
    vdd = corner["vdd"]
    sources = [f"vc{k} c{k} 0 {((coarse >> k) & 1) * vdd}" for k in range(6, -1, -1)]
    sources += [f"vf{k} f{k} 0 {((fine >> k) & 1) * vdd}" for k in range(8, -1, -1)]
    deck = template("tuning_op.sp", preamble=spice.preamble(corner), bits="\n".join(sources))
    log = spice.run(deck, folder, "tuning_op")
    found = dict(re.findall(r"(?m)^(x(?:bias|coarse|dco)\.[\w.#]+|ibias|vc) = ([-+0-9.eE]+)$", log))
    if not {"ibias", vt_node(corner), "vc"} <= set(found):
        raise edges.MeasurementError("tuning_op: no operating point for ibias, vt and vc")
    dac, vt = spice.dco_dac_prefix(corner["netlist"]), vt_node(corner)
    return {name: float(value) for name, value in found.items()
            if "#" not in name and (name.startswith(dac) or name == vt or not name.startswith("xdco."))}


def pushed_start(corner, folder, coarse, fine, point=None):
    """.ic lines for the supply, the bias and both DACs at their operating point for the first codes (point,
    from tuning_point, when the caller has it already), with the ring pushed, and switches that hold those
    nodes there for the first HOLD_NS.
    The decks with the divider have no operating point at some corners, so they start from these lines
    under uic. Under uic each kit device's inner gate node starts at 0 V and shares its charge with the
    gate's net, which an .ic alone does not hold: at ff and -40 C the first picoseconds pulled the bias
    gate from 0.71 to 0.05 V and vt from 0.51 to 1.12 V, and vt came back only after some 40 ns. Held
    through low-resistance switches for HOLD_NS, the same nodes start within 1 mV of their operating point."""
    vdd = corner["vdd"]
    held = point if point is not None else tuning_point(corner, folder, coarse, fine)
    lines = [f".ic v(vdd)={vdd}"] + [f".ic v({node})={value}" for node, value in held.items()]
    ring = [spice.dco_node(corner["netlist"], f"xcore.{node}") for node in ("r1p", "r1n")]
    lines.append(f".ic v({ring[0]})={0.65 * vdd:.3f} v({ring[1]})={0.15 * vdd:.3f}")
    # 10 ohm against the DAC's kilo-ohm nodes; 1 Tohm once open, below any device's leakage
    lines += [".model start_hold sw vt=0.5 vh=0.1 ron=10 roff=1e12",
              f"vstart_hold start_hold 0 pwl(0 1 {HOLD_NS}n 1 {HOLD_NS + 0.1}n 0)"]
    for index, (node, value) in enumerate(held.items()):
        lines += [f"vstart{index} start{index} 0 {value}", f"sstart{index} {node} start{index} start_hold 0 start_hold"]
    return "\n".join(lines)


def band_sweep(corner, folder, coarse, name, report):
    """One band over the fine grid, with the divider delays at its last code."""
    band, delays = oscillator_sweep(corner, folder, name, [(coarse, f) for f in FINE_GRID], tail_ns=25.0)
    for point in band:
        report(f"coarse {point['coarse']:3d} fine {point['fine']:3d}: {point['f'] / 1e9:.5f} GHz, "
               f"vt {point['vt']:.4f} V, vc {point['vc']:.4f} V")
    return band, delays


def find_codes(corner, folder, report):
    """Coarse band and fine code for 1.00 GHz, the frequency against vt over that band, and the divider delays."""
    coarse_grid = [0, 32, 64, 96, 127]
    # 12 ns segments keep two ckv edges in the window of the slowest band (0.3 GHz at ss and 125 C)
    sweep, _ = oscillator_sweep(corner, folder, "coarse_sweep", [(c, 256) for c in coarse_grid], segment_ns=12.0)
    for point in sweep:
        report(f"coarse {point['coarse']:3d} fine 256: {point['f'] / 1e9:.4f} GHz, vc {point['vc']:.3f} V")
    coarse = int(round(loop.code_for(sweep, TARGET_HZ, "coarse")))
    freqs = np.array([p["f"] for p in sweep])
    vcs = np.array([p["vc"] for p in sweep])
    nearest = int(np.argmin(np.abs(freqs - TARGET_HZ)))
    other = nearest + 1 if nearest + 1 < len(sweep) else nearest - 1
    vc_gain = float((freqs[other] - freqs[nearest]) / (vcs[other] - vcs[nearest]))
    band_hz = float(abs(freqs[other] - freqs[nearest]) / abs(coarse_grid[other] - coarse_grid[nearest]))

    centred = False
    for attempt in range(4):
        band, delays = band_sweep(corner, folder, coarse, f"band_sweep_{attempt}", report)
        try:
            fine = int(round(loop.code_for(band, TARGET_HZ, "fine")))
        except loop.LoopError:
            # the band misses 1.00 GHz over its fine range, so step one band toward it
            coarse += 1 if band[0]["f"] < TARGET_HZ else -1
            report(f"band misses {TARGET_HZ / 1e9:.2f} GHz, moved to coarse {coarse}")
            continue
        # A preset in the outer eighth of the fine range moves one band toward mid-scale. A high code means
        # that the band runs fast at mid-scale, so the band below is tried.
        if centred or 64 <= fine <= 448:
            break
        centred = True
        coarse += -1 if fine > 448 else 1
        report(f"fine code {fine} is far from mid-scale, moved to coarse {coarse}")
    else:
        raise edges.MeasurementError("no band reaches 1.00 GHz within four sweeps")
    report(f"divider delays from ckv: ck4 {delays['ck4'] * 1e12:.1f} ps, fdiv {delays['fdiv'] * 1e12:.1f} ps, "
           f"fdiv rise {delays['fdiv_rise'] * 1e12:.1f} ps")

    # The fine DAC settles over microseconds, far longer than a segment, so the preset comes from the
    # frequency against vt of the sweep and vt against code at DC.
    fit = sorted((p["vt"], p["f"]) for p in band)
    # Every code is measured, because the binary DAC's carries are not monotonic at every corner (9 mV the
    # wrong way at 255 to 256 at ss and 125 C), and a coarser grid would hide them from the preset and the model.
    dc_codes = list(range(512))
    dc_vt = fine_dac_dc(corner, folder, dc_codes)
    dc_f = np.interp(dc_vt, [v for v, _ in fit], [f for _, f in fit])
    points = [{"fine": code, "vt": vt, "f": float(f)} for code, vt, f in zip(dc_codes, dc_vt, dc_f)]
    if not dc_f.min() <= TARGET_HZ <= dc_f.max():
        raise edges.MeasurementError(f"the band misses {TARGET_HZ / 1e9:.2f} GHz with vt at DC")
    fine = int(np.argmin(np.abs(dc_f - TARGET_HZ)))
    report(f"fine code {fine} for {TARGET_HZ / 1e9:.2f} GHz with vt at DC "
           f"{np.interp(fine, dc_codes, dc_vt):.4f} V")
    f_preset = float(np.interp(np.interp(fine, dc_codes, dc_vt), [v for v, _ in fit], [f for _, f in fit]))
    return {"coarse": coarse, "fine": fine, "fit": fit, "vc": band[-1]["vc"], "f_preset": f_preset,
            "vc_gain": vc_gain, "band_hz": band_hz, "delays": delays, "points": points, "sweep": sweep,
            "band": band}


def clock_points(rises_ns, high_ns, vdd, edge_ps=60):
    points = ["0 0"]
    for rise in rises_ns:
        points += [f"{rise:.4f}n 0", f"{rise + edge_ps / 1000:.4f}n {vdd}",
                   f"{rise + high_ns:.4f}n {vdd}", f"{rise + high_ns + edge_ps / 1000:.4f}n 0"]
    return " ".join(points)


def tdc_line(corner, folder, report):
    """Tap delay, the fdiv-to-fref time at the TDC's zero and the ckr delay, from a sweep of the time between
    the two clocks at the TDC's pins. The zero is where the fitted code reads 32."""
    vdd = corner["vdd"]
    fdiv_rises = [4.0 + TDC_PERIOD_NS * k for k in range(len(TDC_OFFSETS_NS))]
    fref_rises = [t + d for t, d in zip(fdiv_rises, TDC_OFFSETS_NS)]
    names = Q
    waves = "tdc_line.dat"
    stop = fdiv_rises[-1] + TDC_PERIOD_NS - 1.0
    deck = template("tdc_line.sp", preamble=spice.preamble(corner, stdcells=True), waves=waves,
                    fref_points=clock_points(fref_rises, TDC_PERIOD_NS / 2, vdd),
                    fdiv_points=clock_points(fdiv_rises, TDC_PERIOD_NS / 2, vdd),
                    q=" ".join(names), qv=" ".join(f"v({n})" for n in names),
                    loads="\n".join(f"C{n} {n} vss 5f" for n in names + ["up", "dn", "ckr"]),
                    tran=f".tran 1p {stop}n 0 {TDC_STEP_PS}p")
    spice.run(deck, folder, "tdc_line")
    data = spice.read_wrdata(Path(folder) / waves, ["fref", "fdiv", "ckr", "up", "dn"] + names)
    time, half = data["time"], vdd / 2
    fref = edges.crossings(time, data["fref"], half)
    fdiv = edges.crossings(time, data["fdiv"], half)
    ckr = edges.crossings(time, data["ckr"], half)
    if fref.size != len(fref_rises) or fdiv.size != len(fdiv_rises) or ckr.size < len(fref_rises):
        raise edges.MeasurementError(f"tdc_line: {fref.size} fref, {fdiv.size} fdiv and {ckr.size} ckr edges, "
                                     f"wanted {len(fref_rises)} of each")
    gaps, counts = [], []
    for k in range(len(fref_rises)):
        sample = ckr[np.searchsorted(ckr, fref[k])] + 0.5e-9
        row = [np.interp(sample, time, data[n]) > half for n in names]
        count = int(sum(row))
        gaps.append(fref[k] - fdiv[k])
        counts.append(count)
        up, dn = (int(np.interp(sample, time, data[n]) > half) for n in ("up", "dn"))
        report(f"fref - fdiv {gaps[-1] * 1e12:7.1f} ps: count {count}, up {up}, dn {dn}")
    tap, zero = loop.tdc_fit(gaps, counts)
    ckr_delay = float(np.mean(ckr[np.searchsorted(ckr, fref)] - fref))
    report(f"tap {tap * 1e12:.2f} ps, zero at fref - fdiv = {zero * 1e12:.1f} ps, ckr delay {ckr_delay * 1e9:.2f} ns")
    return {"tap": tap, "zero": zero, "ckr_delay": ckr_delay}


def fref_path(corner, folder):
    """Delay from the bench's fref source to the TDC's fref pin, through the resistor and kit buffer."""
    waves = "paths.dat"
    deck = template("paths.sp", preamble=spice.preamble(corner, stdcells=True), waves=waves)
    spice.run(deck, folder, "paths")
    data = spice.read_wrdata(Path(folder) / waves, ["source", "fref"])
    half = corner["vdd"] / 2
    source = edges.crossings(data["time"], data["source"], half)
    fref = edges.crossings(data["time"], data["fref"], half)
    if source.size != 1 or fref.size != 1:
        raise edges.MeasurementError("paths: one rising edge expected on each node")
    return float(fref[0] - source[0])


def fref_source(first, count, period, vdd, edge=60e-12):
    """PWL source of count rising edges at fixed period from first, with half-period pulses."""
    return "vfref fref_drive 0 pwl(" + clock_points([(first + k * period) * 1e9 for k in range(count)],
                                                    period / 2 * 1e9, vdd, edge * 1e12) + ")"


def compile_shell(folder, **parameters):
    """The bench shell and the logic as an Icarus image for d_cosim."""
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spice.SimulationError("no logic in rtl/")
    command = ["iverilog", "-g2012", "-o", "shell.vvp", "-s", "loop_shell"]
    command += [f"-Ploop_shell.{name}={value}" for name, value in parameters.items()]
    command += [str(HERE / "loop_shell.sv")] + sources
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
    if done.returncode or errors:
        raise spice.SimulationError(f"iverilog failed: {'; '.join(errors[:3]) or done.returncode}")
    return Path(folder) / "shell.vvp"


def code_resistors(names):
    """The logic's outputs reach the analog inputs through 1 kohm and 100 um of wire."""
    lines = []
    for name in names:
        lines += [f"r{name} {name}_drive {name} 1k", f"c{name} {name} vss 15f"]
    return "\n".join(lines)


def cpu_seconds():
    """CPU time of this bench and of the simulations that it has run so far."""
    return cpu.seconds()


# SHARED START OF THE CLOSED-LOOP BENCHES
def open_bench(name):
    """The corner, its run folder and a function that appends a line to the bench's log."""
    corner = spice.environment()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / f"{name}.log", "w")

    def report(text):
        log.write(text + "\n")
        log.flush()

    report(f"corner {corner['corner']}, vdd {corner['vdd']} V, {corner['temp']} C, "
           f"dco {spice.dco_view(corner['netlist'])}")
    return corner, folder, report


def characterise_loop(corner, folder, report):
    """Codes for 1.00 GHz, the TDC line, the reference path and the fine gain at the preset."""
    codes = find_codes(corner, folder, report)
    tdc = tdc_line(corner, folder, report)
    fref_delay = fref_path(corner, folder)
    fine_hz = loop.fine_gain(codes["points"], codes["fine"], span=48)
    report(f"characterisation CPU {cpu_seconds():.0f} s")
    return {"codes": codes, "tdc": tdc, "fref_delay": fref_delay, "fine_hz": fine_hz}


def bench_presets(found, report):
    """Shell parameters of a preset start from the bench's own characterisation: codes, taps per period
    (1/16 tap), the fine gain of each segment (2^-16 tap a code a cycle) and both band-step estimates
    (1/16 code)."""
    codes, tdc, fine_hz = found["codes"], found["tdc"], found["fine_hz"]
    gains = loop.segment_gains(codes["points"], tdc["tap"], RATIO)
    step16 = int(round(16 * codes["band_hz"] / fine_hz))
    presets = {"COARSE": codes["coarse"], "FINE": codes["fine"], "TAPS": int(round(16 / TARGET_HZ / tdc["tap"])),
               "STEP_UP": step16, "STEP_DOWN": step16}
    presets.update({f"FINE_GAIN{k}": int(round(65536 * g)) for k, g in enumerate(gains)})
    report(f"preset coarse {codes['coarse']} fine {codes['fine']} at {codes['f_preset'] / 1e9:.5f} GHz, "
           f"fine step {fine_hz / 1e3:.1f} kHz, fine gains {' '.join(f'{g:.4f}' for g in gains)} taps a code "
           f"a cycle, taps per period {presets['TAPS'] / 16:.2f}, band step {step16 / 16:.0f} codes, "
           f"fref path {found['fref_delay'] * 1e12:.1f} ps")
    return presets


def reference_start(anchor, tdc, fref_delay, error):
    """Time of the first fref source edge that puts fref at the TDC's pin error after the TDC's zero
    against the fdiv edge at anchor. The source's 60 ps ramp crosses mid-supply 30 ps after its start."""
    return anchor + tdc["zero"] + error - fref_delay - 30e-12
