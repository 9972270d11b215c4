"""DCO phase noise from the impulse sensitivity function and .noise, and the noise of the tuning inputs."""

import json
import re
import resource
import string
from pathlib import Path

import numpy as np

from baftune import edges, loop, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "phase_noise"

# RING
RING = ("r1p", "r1n", "r2p", "r2n", "r3p", "r3n")
CELL_NODES = {"x1": ("r1p", "r1n"), "x2": ("r2p", "r2n"), "x3": ("r3p", "r3n")}   # outp, outn
GROUP_OF = {"xn1": "primary pair", "xn2": "primary pair", "xp1": "loads", "xp2": "loads",
            "xp3": "shunts", "xp4": "shunts", "xp5": "secondary pair", "xp6": "secondary pair",
            "xn3": "latch and tail", "xn4": "latch and tail", "xn5": "latch and tail"}
GROUPS = ("primary pair", "loads", "latch and tail", "shunts", "secondary pair", "buffers")
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")

# KICKS
KICKS = 20
KICK_CHARGE = 0.5e-15           # C
KICK_WIDTH = 10e-12
SPACING = 5                     # cycles from one kick to the next
SETTLE = 2                      # cycles left out after a kick
LINEARITY_KICKS = 8
START_NS = 15.0
STEP_PS = 10

# HELD POINTS AND NOISE
PHASES = 20
LOW_HZ = 1e4
HIGH_HZ = 1e9
TUNING_STEP = 5e-3              # V on vt and vc for the gains
TUNING_CYCLES = 12
STEP_CODES = (-32, -24, -16, -8, 0, 8, 16, 24, 32)   # fine codes about the preset for the LSB step
OFFSETS = np.logspace(3, 8, 101)
BLOCKS = {"xbias": "bias", "xdco": "dco", "xcoarse": "coarse DAC"}
DEVICE_TOTALS = ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")   # a kit device's own vector, without a suffix


# SPICE TEXT

def _template(name, **fields):
    return string.Template((DECKS / name).read_text()).substitute(root=ROOT, **fields)


def _subckt_text(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + [" ".join(words) for words in body] + [f".ends {name}", ""])


def probe_dco(netlist, folder):
    """The dco of the netlist as dco_probe, with its six ring nodes and vt as ports after its own, written
    beside the decks. On the schematic the core inside it is rewritten the same way."""
    text = Path(netlist).read_text()
    ports, body = spice.subcircuit(text, "dco")
    vt = spice.dco_vt(netlist, instance="")
    parts = []
    if spice.dco_view(netlist) == "schematic":
        core_ports, core_body = spice.subcircuit(text, "dco_core")
        inner = [spice.dco_node(netlist, f"xcore.{node}", instance="").split(".", 1)[1] for node in RING]
        parts.append(_subckt_text("dco_core_probe", core_ports + inner, core_body))
        cores = [index for index, words in enumerate(body) if spice.element_model(words) == "dco_core"]
        if len(cores) != 1 or set(RING) & spice.dco_nets(netlist):
            raise spice.SimulationError("the dco schematic must hold one dco_core and no net named as a ring node")
        words = body[cores[0]]
        model = max(index for index, word in enumerate(words) if "=" not in word)
        body = list(body)
        body[cores[0]] = words[:model] + list(RING) + ["dco_core_probe"] + words[model + 1:]
        ring = list(RING)
    else:
        ring = [spice.dco_node(netlist, f"xcore.{node}", instance="") for node in RING]
    parts.append(_subckt_text("dco_probe", ports + ring + [vt], body))
    path = Path(folder) / "dco_probe.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def code_lines(coarse, fine, vdd):
    lines = [f"vc{k} c{k} 0 {((coarse >> k) & 1) * vdd}" for k in range(6, -1, -1)]
    lines += [f"vf{k} f{k} 0 {((fine >> k) & 1) * vdd}" for k in range(8, -1, -1)]
    return "\n".join(lines)


def ring_devices(netlist_text):
    """{instance path: (kit model, group, sign at each ring node)} for every transistor of the ring, its
    buffers and its drivers inside the dco instance xdco. The fine DAC is left out, because its noise reaches
    the ring through vt. The schematic is walked down its hierarchy; the flat extracted dco is sorted by the
    nets that each device touches."""
    cells = loop.subcircuits(netlist_text)
    if "dco" not in cells:
        raise spice.SimulationError("dco is missing from the netlist")
    if any(spice.element_model(words) == "dco_core" for words in cells["dco"]):
        found = _walk_schematic(cells)
    else:
        found = _sort_extracted(cells["dco"])
    if sum(group == "primary pair" for _, group, _ in found.values()) < 6:
        raise spice.SimulationError("dco: six primary-pair devices expected in three cells")
    return found


def _walk_schematic(cells):
    found = {}
    if "dco_core" not in cells or "dco_cell" not in cells:
        raise spice.SimulationError("dco_core or dco_cell is missing from the netlist")

    def walk(cell, path, group):
        for words in cells[cell]:
            name = words[0].lower()
            if not name.startswith("x"):
                continue
            model = next((w.lower() for w in words[1:]
                          if "=" not in w and (w.lower() in cells or w.lower() in MOSFETS)), None)
            if model in MOSFETS:
                found[f"{path}.{name}"] = (model, group or GROUP_OF.get(name, "buffers"),
                                           tuple(device_signs(f"{path}.{name}")))
            elif model in cells:
                walk(model, f"{path}.{name}", "buffers" if cell == "dco_core" and model != "dco_cell" else group)

    core = next(words[0].lower() for words in cells["dco"] if spice.element_model(words) == "dco_core")
    walk("dco_core", f"xdco.{core}", None)
    return found


def _sort_extracted(body):
    """Groups of the flat dco's transistors from the nets on their gate and channel. An extraction may swap
    drain and source, so the channel's two ends are taken as a pair. A latch device reaches the ring node on
    its gate through the tail, so its sign there is positive. Devices on no net of the core (the fine DAC and
    its dummies) are left out."""
    ring = {f"xcore_{node}": index for index, node in enumerate(RING)}
    devices = []
    for words in body:
        model = spice.element_model(words)
        if words[0][0].lower() == "x" and model in MOSFETS:
            drain, gate, source = spice.element_nets(words)[:3]
            devices.append((words[0].lower(), model, gate, {drain, source}))
    vt = next((net for net in ("vt", "xdac_vt", "xcore_vt") if any(gate == net for _, _, gate, _ in devices)), None)
    tails = {net for _, model, gate, channel in devices
             if model == "sg13_lv_nmos" and gate in ring and channel & set(ring)
             for net in channel - set(ring) - {"vss"}}
    found, drains = {}, set()
    for name, model, gate, channel in devices:
        signs = -np.ones(len(RING))
        touched = channel & set(ring)
        if touched:
            if model == "sg13_lv_nmos" and "vss" in channel and gate in ring:
                group = "primary pair"
                drains |= touched
            elif model == "sg13_lv_nmos" and gate in ring and channel & tails:
                group = "latch and tail"
                signs[ring[gate]] = 1.0
            elif model == "sg13_lv_pmos" and gate == "vc":
                group = "loads"
            elif model == "sg13_lv_pmos" and gate == "vss":
                group = "shunts"
            elif model == "sg13_lv_pmos" and gate in ring:
                group = "secondary pair"
            else:
                raise spice.SimulationError(f"extracted dco: {name} on ring node {sorted(touched)[0]} fits no group")
            found[f"xdco.{name}"] = (model, group, tuple(signs))
        elif gate == vt and channel & tails:
            found[f"xdco.{name}"] = (model, "latch and tail", tuple(signs))
        elif any(net.startswith("xcore_") or net in ("ckv", "ckvb") for net in channel | {gate}):
            found[f"xdco.{name}"] = (model, "buffers", tuple(signs))
    if drains != set(ring):
        raise spice.SimulationError(f"extracted dco: primary pairs drive {len(drains)} of the six ring nodes")
    return found


def noise_vector(path, model):
    return f"onoise_n.{path}.n{model}"


def device_signs(path):
    """Sign of a device's noise current at each ring node, from its schematic path (xdco.xcore.x2.xn3). A
    device reaches a second ring node only through the latch tail, so the sign there follows the side of the
    device that the tail is on."""
    parts = path.split(".")
    signs = -np.ones(len(RING))
    if len(parts) >= 3 and parts[-3] == "xcore" and parts[-2] in CELL_NODES:
        outp, outn = (RING.index(node) for node in CELL_NODES[parts[-2]])
        if parts[-1] == "xn3":
            signs[outp] = 1.0
        elif parts[-1] == "xn4":
            signs[outn] = 1.0
    return signs


def read_raw(path, names):
    """Vectors of an ASCII raw file from ngspice's write; missing, short or garbled files raise."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no raw file {path}")
    text = path.read_text()
    try:
        header, values = text.split("Values:", 1)
        variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
        listed = re.findall(r"(?m)^\s*(\d+)\s+(\S+)\s+\S+", re.split(r"(?m)^Variables:", header)[1])
        tokens = np.array(values.split(), dtype=float)
    except (AttributeError, IndexError, ValueError) as error:
        raise spice.SimulationError(f"{path}: not a readable raw file ({error})") from None
    if len(listed) != variables or tokens.size != points * (variables + 1) or points < 1:
        raise spice.SimulationError(f"{path}: {tokens.size} numbers for {points} points of {variables} vectors")
    table = tokens.reshape(points, variables + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: a value is not finite")
    data = {}
    for index, name in listed:
        data.setdefault(name.lower(), table[:, int(index)])
    missing = [name for name in names if name.lower() not in data]
    if missing:
        raise spice.SimulationError(f"{path}: no vector {', '.join(missing[:3])}")
    return data


# ISF FROM KICKS

def kick_schedule(period, count=KICKS):
    """Start of each kick: SPACING cycles apart plus a step of one count-th of a period, so that successive
    kicks walk once across the cycle."""
    return np.array([START_NS * 1e-9 + j * (SPACING + 1 / count) * period for j in range(count)])


def kick_source(node, starts, charge):
    if charge == 0:
        return f"ikick 0 {node} dc 0"
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for start in starts:
        points += [f"{start * 1e9:.6f}n 0", f"{(start + KICK_WIDTH / 2) * 1e9:.6f}n {peak:.6g}",
                   f"{(start + KICK_WIDTH) * 1e9:.6f}n 0"]
    return f"ikick 0 {node} pwl({' '.join(points)})"


def kick_response(edge_times, reference_times, kick_times, settle=SETTLE, window=SPACING):
    """Phase of each kick within the cycle (rad, 0 at a rising edge of the kicked run) and the phase shift that
    it leaves (rad, positive when the later edges come early). The kicked run's edges are taken against the
    same edges of a run without kicks, so that the slow drift of the period after the ring's release, which
    at ss moved a fitted line by some 3 ps, cancels. Each shift is the step in that difference from the
    cycles before the kick to those after it, leaving out settle cycles after it."""
    edge_times = np.sort(np.asarray(edge_times, float))
    reference_times = np.sort(np.asarray(reference_times, float))
    kicks = np.asarray(kick_times, float)
    count = min(edge_times.size, reference_times.size)
    if count < 8 or kicks.size < 1:
        raise edges.MeasurementError(f"{count} edges in both runs for {kicks.size} kicks")
    edge_times, reference_times = edge_times[:count], reference_times[:count]
    period = float(np.median(np.diff(reference_times)))
    if np.max(np.abs(edge_times - reference_times)) > period / 4:
        raise edges.MeasurementError("the kicked run's edges do not pair with the reference run's")
    difference = edge_times - reference_times
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        first = kick - window * period
        if index:
            first = max(first, kicks[index - 1] + settle * period)
        last = kick + (settle + window) * period
        if index + 1 < kicks.size:
            last = min(last, kicks[index + 1])
        before = (edge_times > first) & (edge_times < kick)
        after = (edge_times > kick + settle * period) & (edge_times < last)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise edges.MeasurementError(f"kick {index}: {np.count_nonzero(before)} edges before it and "
                                         f"{np.count_nonzero(after)} after it")
        span = np.flatnonzero(before | after)
        local = (reference_times[span[-1]] - reference_times[span[0]]) / (span[-1] - span[0])
        phases.append(2 * np.pi * (((kick - edge_times[before][-1]) / local) % 1.0))
        shifts.append(-2 * np.pi * (np.mean(difference[after]) - np.mean(difference[before])) / local)
    return np.array(phases), np.array(shifts), period


def periodic_interp(theta, phases, values):
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    phases = np.concatenate([phases[-1:] - 2 * np.pi, phases, phases[:1] + 2 * np.pi])
    values = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(theta, 2 * np.pi), phases, values)


def segment_frequency(edge_times, begin, end):
    inside = edge_times[(edge_times >= begin) & (edge_times <= end)]
    if inside.size < 4:
        raise edges.MeasurementError(f"{inside.size} edges between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1.0 / slope


# COMBINATION

def combine(isf, white, flicker, signs):
    """Phase-noise coefficients of one device: L = white / f^2 + flicker / f^3 (SSB, linear).
    isf: rad/C at each ring node and held phase, shape (nodes, phases). white: A^2/Hz one-sided short-circuit
    current density at each node and phase. flicker: A^2, the 1/f density times frequency. signs: (nodes,).
    White noise is cyclostationary, so its effective ISF is squared before the mean over the cycle. Flicker
    reaches the phase only through the mean of the effective ISF, which keeps its sign."""
    isf = np.asarray(isf, float)
    signs = np.asarray(signs, float)[:, None]
    white_isf = np.sum(signs * isf * np.sqrt(np.asarray(white, float)), axis=0)
    flicker_isf = np.sum(signs * isf * np.sqrt(np.asarray(flicker, float)), axis=0)
    scale = 2 * (2 * np.pi) ** 2
    return float(np.mean(white_isf ** 2) / scale), float(np.mean(flicker_isf) ** 2 / scale)


def level(white, flicker, offset_hz):
    offset_hz = np.asarray(offset_hz, float)
    return white / offset_hz ** 2 + flicker / offset_hz ** 3


def to_dbc(value):
    return 10 * np.log10(value)


def dco_noise(result, offset_hz, group=None):
    """L(f) in dBc/Hz of the free-running DCO, from the coefficients of dco_phase_noise, for one source group
    or (group None) all of them."""
    names = GROUPS if group is None else (group,)
    white = sum(result["groups"][name]["white"] for name in names)
    flicker = sum(result["groups"][name]["flicker"] for name in names)
    return to_dbc(level(white, flicker, offset_hz))


def flicker_corner(result):
    groups = result["groups"].values()
    return sum(group["flicker"] for group in groups) / sum(group["white"] for group in groups)


# SIMULATION

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def operating_point(corner, folder, coarse, fine):
    """Bias, DACs and the ring at balance at the codes: ibias, vt and vc with the output resistances of vt
    and vc, the fine DAC's nodes, vt at the fine codes either side, and the level that the ring buffers
    rest at."""
    vdd = corner["vdd"]
    netlist = corner["netlist"]
    buffer = spice.dco_node(netlist, "xcore.xa1p.x")
    steps = ["op", f"print v(vt) v(vc) v(ibias) v({buffer})", "print all", "tf v(vt) vdd", "print all",
             "tf v(vc) vdd", "print all"]
    codes = sorted({min(max(fine + offset, 0), 511) for offset in STEP_CODES})
    for code in codes:
        steps += [f"alter vf{k} = {((code >> k) & 1) * vdd}" for k in range(8, -1, -1)]
        steps += ["op", "let side_vt = v(vt)", f"echo side_vt {code} $&side_vt"]
    deck = _template("tuning.sp", preamble=spice.preamble(corner), core=probe_dco(netlist, folder),
                     codes=code_lines(coarse, fine, vdd), steps="\n".join(steps))
    log = spice.run(deck, folder, "tuning")
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^(v\([\w.]+\)|output_impedance_at_v\(v[tc]\)) = ([-+0-9.eE]+)$", log)}
    sides = {int(code): float(value) for code, value in re.findall(r"(?m)^side_vt (-?\d+) ([-+0-9.eE]+)", log)}
    wanted = {"v(vt)", "v(vc)", "v(ibias)", f"v({buffer})", "output_impedance_at_v(vt)", "output_impedance_at_v(vc)"}
    if not wanted <= set(found) or sorted(sides) != codes:
        raise edges.MeasurementError("tuning: no operating point for vt, vc, ibias and the buffer level")
    dac = spice.dco_dac_prefix(netlist)
    nodes = {name: float(value) for name, value in re.findall(r"(?m)^([\w.]+) = ([-+0-9.eE]+)$", log)
             if name.startswith(dac)}
    if not nodes:
        raise edges.MeasurementError(f"tuning: no node of the fine DAC ({dac}) in the operating point")
    state = {"vt": found["v(vt)"], "vc": found["v(vc)"], "ibias": found["v(ibias)"], "trip": found[f"v({buffer})"],
             "vt_resistance": found["output_impedance_at_v(vt)"], "vc_resistance": found["output_impedance_at_v(vc)"],
             "vt_per_code": _median_slope(codes, [sides[code] for code in codes]), "fine": fine}
    lines = [f".ic v(vt)={state['vt']:.6f} v(vc)={state['vc']:.6f}",
             f".ic v(r1p)={0.65 * vdd:.3f} v(r1n)={0.15 * vdd:.3f}"]
    lines += [f".ic v({name})={value:.6f}" for name, value in sorted(nodes.items())]
    for node in RING:
        number = node[1:]
        inner = [spice.dco_node(netlist, f"xcore.xa{number}.x"), spice.dco_node(netlist, f"xcore.s{number}")]
        lines.append(f".ic v({inner[0]})={state['trip']:.6f} v({inner[1]})={state['trip']:.6f}")
    state["initial"] = "\n".join(lines)
    state["buffer"] = buffer
    return state


def _median_slope(codes, values):
    """Median of the slopes between neighbouring codes, so that one large step at a major carry (the fine DAC
    falls 9 mV from code 255 to 256 at ss) does not set the LSB."""
    return float(np.median(np.diff(values) / np.diff(codes)))


def _isf_run(corner, folder, name, node, starts, charge, period, state, core, tuning=False):
    stop = starts[-1] + (SPACING + 1) * period
    sources = {"vt": f"dc {state['vt']:.6f}", "vc": f"dc {state['vc']:.6f}"}
    segments = []
    if tuning:
        begin = stop
        for label in ("vt+", "vt-", "vc+", "vc-"):
            segments.append((label, begin, begin + TUNING_CYCLES * period))
            begin += TUNING_CYCLES * period
        stop = begin
        for prefix in ("vt", "vc"):
            level, step = state[prefix], TUNING_STEP * (2 if prefix == "vt" else 1)
            points = [f"0 {level:.6f}"]
            for label, low, _ in segments:
                value = level + (step * (1 if label[-1] == "+" else -1) if label.startswith(prefix) else 0.0)
                points += [f"{low * 1e9:.4f}n {points[-1].split()[1]}", f"{low * 1e9 + 0.001:.4f}n {value:.6f}"]
            sources[prefix] = f"pwl({' '.join(points)})"
    waves = f"{name}.dat"
    deck = _template("isf.sp", preamble=spice.preamble(corner, stdcells=True), core=core,
                     vt_source=sources["vt"], vc_source=sources["vc"], vt_resistance=f"{state['vt_resistance']:.4g}",
                     vc_resistance=f"{state['vc_resistance']:.4g}", kicks=kick_source(node, starts, charge),
                     initial=state["initial"], waves=waves, ibias=f"{state['ibias']:.6f}", buffer=state["buffer"],
                     codes="\n".join(line for line in code_lines(0, state["fine"], corner["vdd"]).splitlines()
                                     if line.startswith("vf")),
                     tran=f".tran 1p {stop * 1e9:.3f}n 0 {STEP_PS}p uic")
    spice.run(deck, folder, name)
    return spice.read_wrdata(Path(folder) / waves, list(RING) + ["vt", "vc", "buffer"]), segments


def _reference_edges(data, period_guess, middle=None):
    """Rising crossings of r1p after the warm-up, at the level given or else at the middle of the cycles
    before the first kick."""
    time = data["time"]
    if middle is None:
        quiet = (time > START_NS * 1e-9 - 3 * period_guess) & (time < START_NS * 1e-9)
        if np.count_nonzero(quiet) < 10:
            raise edges.MeasurementError("no samples in the cycles before the first kick")
        middle = 0.5 * (data["r1p"][quiet].max() + data["r1p"][quiet].min())
    found = edges.crossings(time, data["r1p"], middle)
    return found[found > 2e-9], middle


def dco_phase_noise(corner, folder, coarse, fine, frequency_hz=1.0e9, report=print):
    """ISF of the six half-stage outputs from kicked transients, device noise at held points of the cycle,
    and their combination by source group. Also written to folder/phase_noise.json."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = _cpu()
    state = operating_point(corner, folder, coarse, fine)
    core = probe_dco(corner["netlist"], folder)
    period = 1.0 / frequency_hz
    starts = kick_schedule(period)
    centres = starts + KICK_WIDTH / 2

    # REFERENCE RUN
    # The run without kicks sets the edges that every kicked run is measured against, gives the ring's state
    # at the held points and ends with the steps of vt and vc for the tuning gains.
    data, segments = _isf_run(corner, folder, "isf_none", RING[0], starts, 0.0, period, state, core, tuning=True)
    base, middle = _reference_edges(data, period)
    period = float(np.median(np.diff(base[(base > starts[0]) & (base < segments[0][1])])))
    frequency = {label: segment_frequency(base, low + 3 * period, high) for label, low, high in segments}
    # vt is shared with the DAC, so each gain is taken against the step that the node itself made.
    levels = {label: float(np.mean(data[label[:2]][(data["time"] >= low + 3 * period) & (data["time"] <= high)]))
              for label, low, high in segments}
    steps = {node: levels[f"{node}+"] - levels[f"{node}-"] for node in ("vt", "vc")}
    if min(steps.values()) < TUNING_STEP:
        raise edges.MeasurementError(f"tuning steps of {steps['vt'] * 1e3:.2f} mV on vt and {steps['vc'] * 1e3:.2f} "
                                     f"mV on vc, wanted {2 * TUNING_STEP * 1e3:.0f} mV")
    gains = {node: (frequency[f"{node}+"] - frequency[f"{node}-"]) / steps[node] for node in ("vt", "vc")}
    report(f"period {period * 1e12:.2f} ps, tuning gains: vt {gains['vt'] / 1e6:.1f} MHz/V, "
           f"vc {gains['vc'] / 1e6:.1f} MHz/V")
    quiet = base[base < segments[0][1]]
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    times = quiet[-2] + (quiet[-1] - quiet[-2]) * theta / (2 * np.pi)
    held = {node: np.interp(times, data["time"], data[node]) for node in RING}

    # ISF TRANSIENTS
    isf = {}
    for node in RING:
        data, _ = _isf_run(corner, folder, f"isf_{node}", node, starts, KICK_CHARGE, period, state, core)
        found, _ = _reference_edges(data, period, middle)
        phases, shifts, _ = kick_response(found, base, centres)
        isf[node] = (phases, shifts / KICK_CHARGE)
        report(f"isf {node}: shift {shifts.min() * 1e3:+.3f} to {shifts.max() * 1e3:+.3f} mrad "
               f"for {KICK_CHARGE * 1e15:.2f} fC")

    # LINEARITY
    data, _ = _isf_run(corner, folder, "isf_half", RING[0], starts[:LINEARITY_KICKS], KICK_CHARGE / 2, period,
                       state, core)
    found, _ = _reference_edges(data, period, middle)
    half_phases, half_shifts, _ = kick_response(found, base, centres[:LINEARITY_KICKS])
    full = periodic_interp(half_phases, *isf[RING[0]]) * KICK_CHARGE
    linearity = float(np.sum(half_shifts * full) / np.sum(full * full) / 0.5)
    report(f"half kicks give {linearity:.3f} of half the full kick's shift")
    if not 0.5 < linearity < 1.5:
        raise edges.MeasurementError(f"kicks not linear: half a kick gives {linearity:.2f} of half the shift")
    weights = np.array([periodic_interp(theta, *isf[node]) for node in RING])

    # DEVICE NOISE
    netlist = Path(corner["netlist"]).read_text()
    devices = ring_devices(netlist)
    vectors = {path: noise_vector(path, model) for path, (model, _, _) in devices.items()}
    densities, drive = _held_noise(corner, folder, coarse, fine, core, held, vectors)

    # The current that a slow step of vt adds at each node, weighted by the ISF, must give the tuning gain
    # that the transient measured. This checks the scale and sign of the ISF.
    isf_gain = float(np.mean(np.sum(weights * drive, axis=0)) / (2 * np.pi))
    report(f"vt gain from the ISF {isf_gain / 1e6:.1f} MHz/V against {gains['vt'] / 1e6:.1f} MHz/V by transient")
    if not 0.5 < isf_gain / gains["vt"] < 2:
        raise edges.MeasurementError(f"the ISF gives a vt gain {isf_gain / gains['vt']:.2f} times the measured one")

    groups = {name: {"white": 0.0, "flicker": 0.0} for name in GROUPS}
    for path, (_, group, signs) in devices.items():
        white, flicker = combine(weights, densities[path]["white"], densities[path]["flicker"], signs)
        groups[group]["white"] += white
        groups[group]["flicker"] += flicker

    result = {
        "corner": corner.get("corner", ""), "coarse": int(coarse), "fine": int(fine),
        "carrier_hz": 1.0 / period, "vt": state["vt"], "vc": state["vc"], "vt_per_code": state["vt_per_code"],
        "vt_gain_hz_per_v": gains["vt"], "vc_gain_hz_per_v": gains["vc"], "vt_gain_from_isf": isf_gain,
        "kick_charge_c": KICK_CHARGE, "linearity": linearity, "reference_level": middle,
        "isf": {node: {"phase": isf[node][0].tolist(), "rad_per_c": isf[node][1].tolist()} for node in RING},
        "held_phase": theta.tolist(), "held": {node: held[node].tolist() for node in RING},
        "groups": groups,
    }
    result["flicker_corner_hz"] = flicker_corner(result)
    for node in RING:
        values = weights[RING.index(node)]
        report(f"isf {node}: mean over rms {np.mean(values) / np.sqrt(np.mean(values ** 2)):+.3f}")
    for name in GROUPS:
        report(f"{name:15s}: L(1 MHz) {dco_noise(result, 1e6, name):7.1f} dBc/Hz, flicker corner "
               f"{groups[name]['flicker'] / max(groups[name]['white'], 1e-300) / 1e3:9.1f} kHz")
    result["cpu_s"] = _cpu() - cpu
    (folder / "phase_noise.json").write_text(json.dumps(result, indent=1))
    return result


def _held_noise(corner, folder, coarse, fine, core, held, vectors):
    """Short-circuit noise current of every ring device into each held ring node at each held phase, split
    into white and 1/f parts from the densities at LOW_HZ and HIGH_HZ."""
    vdd = corner["vdd"]
    hold = []
    for index, node in enumerate(RING):
        hold += [f"vhold{index} {node} 0 dc {held[node][0]:.6f}", f"hhold{index} hold{index} 0 vhold{index} 1"]
    names = " ".join(vectors.values())
    steps = []
    for phase in range(PHASES):
        steps += [f"alter vhold{index} = {held[node][phase]:.6f}" for index, node in enumerate(RING)]
        for index in range(len(RING)):
            steps += [f"noise v(hold{index}) vnoise dec 1 {LOW_HZ:g} {HIGH_HZ:g} 1", "setplot noise1",
                      f"write held_{phase}_{index}.raw onoise_spectrum {names}", "destroy all"]
        steps.append(f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}")
        for index in range(len(RING)):
            steps += [f"let drive = real(i(vhold{index}) / v(vt))", f"echo drive {phase} {index} $&drive"]
        steps.append("destroy all")
    deck = _template("noise.sp", preamble=spice.preamble(corner), core=core, hold="\n".join(hold),
                     codes=code_lines(coarse, fine, vdd), steps="\n".join(steps))
    log = spice.run(deck, folder, "held_noise")
    shape = (len(RING), PHASES)
    drive = np.full(shape, np.nan)
    for phase, index, value in re.findall(r"(?m)^drive (\d+) (\d+) ([-+0-9.eE]+)$", log):
        drive[int(index), int(phase)] = float(value)
    if not np.all(np.isfinite(drive)):
        raise spice.SimulationError("held noise: the AC drive of vt was not read at every node and phase")
    found = {path: {"white": np.zeros(shape), "flicker": np.zeros(shape)} for path in vectors}
    for phase in range(PHASES):
        for index in range(len(RING)):
            data = read_raw(Path(folder) / f"held_{phase}_{index}.raw", ["frequency", "onoise_spectrum"]
                            + list(vectors.values()))
            frequency = data["frequency"]
            low, high = int(np.argmin(np.abs(frequency - LOW_HZ))), int(np.argmin(np.abs(frequency - HIGH_HZ)))
            total = np.zeros(frequency.size)
            for path, name in vectors.items():
                density = data[name.lower()] ** 2
                total += density
                flicker = max(density[low] - density[high], 0.0) / (1 / frequency[low] - 1 / frequency[high])
                found[path]["flicker"][index, phase] = flicker
                found[path]["white"][index, phase] = max(density[high] - flicker / frequency[high], 0.0)
            if np.any(total > data["onoise_spectrum"] ** 2 * 1.001):
                raise spice.SimulationError(f"held noise {phase} {index}: devices add up to more than the total")
    return found, drive


def tuning_noise(corner, folder, coarse, fine, dco=None, report=print):
    """Voltage noise of vt and vc at the codes, from the bias and DACs with the ring held, with the tuning
    gains and the fine LSB step. The gains come from the DCO run when it is given, else from a run here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = _cpu()
    if dco is None:
        dco = dco_phase_noise(corner, folder, coarse, fine, report=report)
    vdd = corner["vdd"]
    core = probe_dco(corner["netlist"], folder)
    hold = []
    for index, node in enumerate(RING):
        hold += [f"vhold{index} {node} 0 dc {dco['held'][node][0]:.6f}", f"hhold{index} hold{index} 0 vhold{index} 1"]
    steps = []
    for node in ("vt", "vc"):
        steps += [f"noise v({node}) vnoise dec 10 1e3 1e8 1", "setplot noise1",
                  f"write {node}_noise.raw all", "destroy all"]
    deck = _template("noise.sp", preamble=spice.preamble(corner), core=core, hold="\n".join(hold),
                     codes=code_lines(coarse, fine, vdd), steps="\n".join(steps))
    spice.run(deck, folder, "tuning_noise")
    spectra, blocks = {}, {}
    for node in ("vt", "vc"):
        data = read_raw(folder / f"{node}_noise.raw", ["frequency", "onoise_spectrum"])
        spectra[node] = (data["frequency"], data["onoise_spectrum"] ** 2)
        blocks[node] = block_densities(data)
    step_hz = abs(dco["vt_gain_hz_per_v"] * dco["vt_per_code"])
    result = {
        "corner": corner.get("corner", ""), "coarse": int(coarse), "fine": int(fine),
        "carrier_hz": dco["carrier_hz"],
        "frequency_hz": spectra["vt"][0].tolist(),
        "vt_psd": spectra["vt"][1].tolist(), "vc_psd": spectra["vc"][1].tolist(),
        "vt_gain_hz_per_v": dco["vt_gain_hz_per_v"], "vc_gain_hz_per_v": dco["vc_gain_hz_per_v"],
        "fine_step_hz": step_hz,
        "blocks": {node: {name: value.tolist() for name, value in found.items()} for node, found in blocks.items()},
    }
    for node in ("vt", "vc"):
        density = np.sqrt(np.interp(1e6, *spectra[node]))
        report(f"{node} noise at 1 MHz {density * 1e9:.2f} nV/rtHz, at 10 kHz "
               f"{np.sqrt(np.interp(1e4, *spectra[node])) * 1e9:.2f} nV/rtHz")
        report(f"{node} noise at 1 MHz by block: " + ", ".join(
            f"{name} {np.sqrt(np.interp(1e6, spectra[node][0], value)) * 1e9:.2f}"
            for name, value in blocks[node].items()) + " nV/rtHz")
    report(f"fine LSB {step_hz / 1e3:.1f} kHz")
    result["cpu_s"] = _cpu() - cpu
    (folder / "tuning_noise.json").write_text(json.dumps(result, indent=1))
    return result


def block_densities(data):
    """Density (V^2/Hz) of the node in a raw file from ngspice's noise with every device's vectors, by the
    block that each device sits in. What the devices leave of the node's own density goes to other, so the
    blocks add up to it."""
    total = data["onoise_spectrum"] ** 2
    found = {}
    for name, values in data.items():
        parts = name.split(".")
        if len(parts) >= 3 and parts[0] == "onoise_n" and parts[-1] in DEVICE_TOTALS:
            block = BLOCKS.get(parts[1], "other")
            found[block] = found.get(block, 0.0) + values ** 2
    if not found:
        raise spice.SimulationError("tuning noise: the raw file holds no device's own noise")
    found["other"] = found.get("other", 0.0) + np.maximum(total - sum(found.values()), 0.0)
    return found


def tuning_level(tune, node, offset_hz):
    """SSB phase noise (linear) that the node's voltage noise gives the free-running DCO through its gain."""
    offset_hz = np.asarray(offset_hz, float)
    density = np.exp(np.interp(np.log(offset_hz), np.log(tune["frequency_hz"]), np.log(tune[f"{node}_psd"])))
    return tune[f"{node}_gain_hz_per_v"] ** 2 * density / offset_hz ** 2 / 2


def estimate(dco, tune, offset_hz=None):
    """The densities that the jitter integration reads for one divide ratio, on one offset grid."""
    offset_hz = OFFSETS if offset_hz is None else np.asarray(offset_hz, float)
    by_group = {name: dco_noise(dco, offset_hz, name) for name in GROUPS}
    psd = {node: np.exp(np.interp(np.log(offset_hz), np.log(tune["frequency_hz"]), np.log(tune[f"{node}_psd"])))
           for node in ("vt", "vc")}
    return {"carrier_hz": dco["carrier_hz"], "offset_hz": offset_hz, "dco": by_group,
            "dco_total": dco_noise(dco, offset_hz),
            "vt_psd": psd["vt"], "vc_psd": psd["vc"],
            "vt_gain_hz_per_v": abs(tune["vt_gain_hz_per_v"]), "vc_gain_hz_per_v": abs(tune["vc_gain_hz_per_v"]),
            "fine_step_hz": tune["fine_step_hz"], "flicker_corner_hz": flicker_corner(dco)}
