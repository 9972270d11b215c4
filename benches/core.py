import re
import resource
import sys
from pathlib import Path

import numpy as np

from baftune import osc, spice
from baftune.edges import MeasurementError

RING_NETS = ["r1p", "r1n", "r2p", "r2n", "r3p", "r3n"]
CORE_INSTANCE = "xcore"
SOURCE_OHMS = 1000

# The ring takes up to 10 ns to leave its .ic state in the top band at ss, so timing
# starts at 15 ns. The AC-coupled output chain is still settling then: at ss and -40 C
# ckv loses its swing in the top band some tens of ns later, which this window does
# not see (Crossings of the corners, section "Oscillator core (extracted)").
WINDOW = (15e-9, 25e-9)
STEP = 4e-12                                         # 50 steps a period at 5 GHz

# The output chain's coupling nodes still settle in the window, and their
# shrinking delay reads up to 0.4 % fast at ckv (ss, 125 C). The figure is the
# ring's own frequency, taken only where ckv runs at the same rate.
FOLLOW = 0.02

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
            "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgta])?[a-z]*$")


# EXTRACTED NETLIST

def spice_value(text):
    """A SPICE number with its scale suffix (1.5f, 2e-15, 3meg); anything else raises."""
    match = VALUE.match(text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def netlist_lines(text):
    """Statements of a SPICE netlist with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def capacitors(text):
    """Every capacitor element as (node, node, farads)."""
    found = []
    for line in netlist_lines(text):
        if not line[0] in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasurementError(f"capacitor without a value: {line!r}")
        value = fields[3].split("=", 1)[-1]
        found.append((fields[1].lower(), fields[2].lower(), spice_value(value)))
    return found


def is_schematic(text):
    """True for the hierarchical schematic of dco, false for a flat extracted netlist."""
    return re.search(rf"^\s*X\S*\s.*\bdco_core\s*$", text, re.I | re.M) is not None


def ring_net_names(nets):
    """The net that carries each ring output, from names such as xcore_r1p; each must be found exactly once."""
    names = {}
    for ring in RING_NETS:
        wanted = {ring, f"{CORE_INSTANCE}_{ring}", f"{CORE_INSTANCE}/{ring}", f"{CORE_INSTANCE}.{ring}"}
        matches = sorted(set(nets) & wanted)
        if len(matches) != 1:
            raise MeasurementError(f"ring output {ring}: {len(matches)} nets in the extracted netlist ({matches})")
        names[ring] = matches[0]
    return names


def ring_capacitances(text):
    """Total capacitance on each ring output net, from the capacitor elements of an extracted netlist."""
    elements = capacitors(text)
    if not elements:
        raise MeasurementError("the extracted netlist holds no capacitors")
    nets = {node for first, second, _ in elements for node in (first, second)}
    names = ring_net_names(nets)
    totals = {}
    for ring, net in names.items():
        totals[ring] = sum(value for first, second, value in elements if (first == net) != (second == net))
        if totals[ring] <= 0:
            raise MeasurementError(f"ring output {ring} ({net}) has no positive capacitance")
    return names, totals


def top_frequency(ring, clock, tolerance=FOLLOW):
    """The ring's frequency, once ckv is seen to run at the same rate within tolerance."""
    if not (np.isfinite(ring) and np.isfinite(clock) and ring > 0 and clock > 0):
        raise MeasurementError(f"frequencies must be positive: ring {ring}, ckv {clock}")
    if abs(clock / ring - 1) > tolerance:
        raise MeasurementError(f"ckv at {clock / 1e9:.4f} GHz does not follow the ring at {ring / 1e9:.4f} GHz")
    return ring


def spread_pct(values):
    """Largest over smallest, less one, in percent."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"spread needs two or more positive values, got {values.tolist()}")
    return 100 * (values.max() / values.min() - 1)


# DECK

def deck(corner, nodes, wave_file):
    vdd = corner["vdd"]
    fine = " ".join(f"f{k}" for k in range(8, -1, -1))
    coarse = " ".join(f"c{k}" for k in range(6, -1, -1))
    lines = ["* core: top band of the drawn core at coarse code 127 and fine code 0",
             spice.preamble(corner, stdcells=True, extra=["bias.sp", "coarse_dac.sp", "div2.sp", "out_buffer.sp"]),
             f"Vsupply vdd 0 {vdd}"]

    # CODES
    for k in range(7):
        lines += [f"Vc{k} drive_c{k} 0 {vdd}", f"Rc{k} drive_c{k} c{k} {SOURCE_OHMS}"]
    for k in range(9):
        lines += [f"Vf{k} drive_f{k} 0 0", f"Rf{k} drive_f{k} f{k} {SOURCE_OHMS}"]

    lines += [
        "",
        "* BLOCKS",
        "Xbias vdd 0 ibias bias",
        f"Xcoarse vdd 0 {coarse} vc coarse_dac",
        f"Xdco vdd 0 vc ibias {fine} ckv ckvb dco",
        "",
    ]
    lines += osc.CKV_LOADS
    lines += [
        "Cibias ibias 0 4.5f",
        "",
        "* START",
        "* The ring is released from one of its own running states, because from the",
        "* symmetric operating point it would start only on numerical noise.",
    ]
    start = dict(zip(RING_NETS, [0.5 * vdd, 0.5 * vdd, 0.83 * vdd, 0.08 * vdd, 0.83 * vdd, 0.08 * vdd]))
    lines.append(".ic " + " ".join(f"v({nodes[ring]})={start[ring]:.3f}" for ring in RING_NETS))
    lines += [
        f".tran 2p {WINDOW[1]:.4e} 0 {STEP:.2e}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {wave_file} v(ckv) v(vc) v({nodes['r3p']}) v({nodes['r3n']})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# MEASUREMENT

def main():
    corner = spice.environment()
    folder = Path(corner["dir"]) / "core"
    log = open(Path(corner["dir"]) / "core.log", "w")

    def note(text):
        log.write(text + "\n")
        log.flush()

    netlist = Path(corner["netlist"]).read_text()
    schematic = is_schematic(netlist)
    note(f"corner {corner['corner']}, {corner['vdd']} V, {corner['temp']} C, "
         f"{'schematic without wire loads' if schematic else 'extracted layout'}")
    if schematic:
        nodes = {ring: f"xdco.{CORE_INSTANCE}.{ring}" for ring in RING_NETS}
        totals = None
        note("no ring capacitances: the netlist is the schematic")
    else:
        names, totals = ring_capacitances(netlist)
        nodes = {ring: f"xdco.{names[ring].replace('/', '.')}" for ring in RING_NETS}
        note("ring  net  total_fF (extracted)")
        for ring in RING_NETS:
            note(f"{ring}  {names[ring]}  {totals[ring] * 1e15:.3f}")

    spice.run(deck(corner, nodes, "core.txt"), folder, "core", minutes=8)
    data = spice.read_wrdata(folder / "core.txt", ["ckv", "vc", "r3p", "r3n"])
    inside = (data["time"] >= WINDOW[0]) & (data["time"] <= WINDOW[1])
    swing = np.ptp(data["ckv"][inside])
    vc = osc.window_mean(data["time"], data["vc"], *WINDOW)
    ring_frequency = osc.segment_frequencies(data["time"], data["r3p"] - data["r3n"], [WINDOW], 0.0, least_edges=5)[0]
    note(f"vc {vc:.4f} V from the coarse DAC at code 127, ring {ring_frequency / 1e9:.4f} GHz at fine code 0,"
         f" ckv swing {swing:.3f} V")

    # A ring faster than the output chain can follow leaves ckv short of vdd/2,
    # and then the macro has no clock, so that run gives no frequency.
    try:
        clock = osc.segment_frequencies(data["time"], data["ckv"], [WINDOW], corner["vdd"] / 2, least_edges=5)[0]
    except MeasurementError as error:
        raise MeasurementError(f"ckv swings {swing:.3f} V with the ring at {ring_frequency / 1e9:.4f} GHz: {error}") from None
    frequency = top_frequency(ring_frequency, clock)
    spread = spread_pct(totals.values()) if totals is not None else None
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in used)
    note(f"cpu seconds {cpu:.1f} (bench and ngspice)")

    print(f"f_high_ghz = {frequency / 1e9:.4f}")
    print(f"ckv_ghz = {clock / 1e9:.4f}")
    print(f"ckv_swing_v = {swing:.3f}")
    print(f"vc_v = {vc:.4f}")
    if totals is not None:
        for ring in RING_NETS:
            print(f"cap_{ring}_ff = {totals[ring] * 1e15:.3f}")
        print(f"cap_spread_pct = {spread:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_minutes = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
