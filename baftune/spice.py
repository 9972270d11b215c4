"""Run ngspice decks inside a signoff command bench, or by hand with the same environment."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"could not find a valid modelname|singular matrix", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner that signoff set, as a dict; fails outside a bench with no corner."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    corner = {name[8:].lower(): value for name, value in os.environ.items() if name.startswith("SIGNOFF_")}
    for path in ("header", "netlist"):
        if not Path(corner[path]).is_file():
            raise SimulationError(f"$SIGNOFF_{path.upper()} names no file: {corner[path]}")
    corner["vdd"] = float(corner["vdd"])
    corner["temp"] = float(corner["temp"])
    return corner


def preamble(corner, *, temp=None, stdcells=False, extra=()):
    """Header, cells and the project's parent levels, as deck lines."""
    lines = [f'.include "{corner["header"]}"', f'.include "{corner["netlist"]}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    if stdcells:
        lines.append(f'.include "{STDCELLS}"')
    lines += [f'.include "{CIRCUITS / name}"' for name in extra]
    return "\n".join(lines)


def run(deck, folder, name, minutes=30):
    """Write deck as folder/name.sp, run ngspice in batch mode and return its log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    env = os.environ | {"OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    failed = [a or b for a, b in FAILED_MEASURE.findall(log)]
    if done.returncode or errors or failed:
        what = errors[:2] or [f"measure {name} failed" for name in failed[:2]] or [f"exit code {done.returncode}"]
        raise SimulationError(f"{path}: {'; '.join(what)}")
    return log


def read_wrdata(path, names):
    """Columns of a 'wrdata' file written with wr_singlescale: time, then one column for each name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, wanted {len(names) + 1} columns")
    return {"time": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(names)}


# DRAWN OSCILLATOR
# The dco block is hierarchical on the schematic and flat once extracted, where a node n of instance x1
# is named x1_n. Benches name its inner nodes as on the schematic (xdac.vt, xcore.r1p) and ask here.
DCO_CORE_MODEL = "dco_core"


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, body lines as word lists) of one .subckt in a SPICE text; a missing or repeated one raises."""
    found, current = [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            current = ([w.lower() for w in words[2:] if "=" not in w], [])
            found.append(current)
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(words)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} definitions of subcircuit {name}, wanted one")
    return found[0]


def element_model(words):
    return next((w.lower() for w in reversed(words[1:]) if "=" not in w), "")


def dco_view(netlist):
    """'schematic' when the dco holds its core as an instance, 'extracted' when it is flat."""
    _, body = subcircuit(Path(netlist).read_text(), "dco")
    return "schematic" if any(element_model(words) == DCO_CORE_MODEL for words in body) else "extracted"


def dco_nets(netlist):
    """Every net named inside the dco subcircuit, lower case."""
    ports, body = subcircuit(Path(netlist).read_text(), "dco")
    return set(ports).union(*(element_nets(words) for words in body))


def _has_node(netlist, text, path):
    """Deck name of a node below dco (relative to the instance), or None where the netlist lacks it."""
    if dco_view(netlist) == "schematic":
        cell, *parts = ["dco"] + path.split(".")
        for part in parts[:-1]:
            _, body = subcircuit(text, cell)
            words = next((w for w in body if w[0].lower() == part), None)
            if words is None:
                return None
            cell = element_model(words)
        ports, body = subcircuit(text, cell)
        inner = {net for words in body for net in element_nets(words)} - set(ports)
        return path if parts[-1] in inner else None
    flat = path.replace(".", "_")
    return flat if flat in dco_nets(netlist) else None


def dco_node(netlist, *paths, instance="xdco"):
    """Deck name of a node inside a dco instance, from its schematic path below dco (vt, xcore.r1p). A net
    takes the name of the highest level that it reaches, and the first of several paths that the netlist
    holds is taken; where it holds none, this raises."""
    text = Path(netlist).read_text()
    for path in paths:
        name = _has_node(netlist, text, path.lower())
        if name is not None:
            return f"{instance}.{name}" if instance else name
    raise SimulationError(f"the {dco_view(netlist)} dco has no node {' or '.join(paths)}")


def dco_vt(netlist, instance="xdco"):
    """vt, a net of dco on the schematic, which an extraction may name after the DAC or the core."""
    return dco_node(netlist, "vt", "xdac.vt", "xcore.vt", instance=instance)


def dco_dac_prefix(netlist, instance="xdco"):
    """Start of every node name of the fine DAC inside the dco instance."""
    inner = "xdac." if dco_view(netlist) == "schematic" else "xdac_"
    return f"{instance}.{inner}" if instance else inner


def element_nets(words):
    """Nets of an element line: the words after its name, less its model and parameters."""
    positional = [w.lower() for w in words[1:] if "=" not in w]
    kind = words[0][0].lower()
    if kind == "x":
        return positional[:-1]
    return positional[:4] if kind == "m" else positional[:2]


def fine_dac(netlist, folder):
    """(lines to include, subcircuit name) of the fine DAC alone, with ports vdd vss ibias f8 .. f0 vt.
    The schematic has it as fine_dac. From the extracted dco every element whose nets all lie outside the
    core and its outputs is kept, so the DAC keeps its own wiring."""
    text = Path(netlist).read_text()
    if dco_view(netlist) == "schematic":
        subcircuit(text, "fine_dac")
        return "", "fine_dac"
    ports, body = subcircuit(text, "dco")
    vt = dco_vt(netlist, instance="")
    expected = ["vdd", "vss", "vc", "ibias"] + [f"f{k}" for k in range(8, -1, -1)] + ["ckv", "ckvb"]
    if ports != expected:
        raise SimulationError(f"the extracted dco has ports {' '.join(ports)}, wanted {' '.join(expected)}")
    core = {"vc", "ckv", "ckvb"}
    kept = []
    for words in body:
        nets = element_nets(words)
        if not any(net in core or net.startswith("xcore_") for net in nets):
            kept.append(" ".join(words))
    if not any(vt in element_nets(line.split()) for line in kept):
        raise SimulationError(f"no element of the extracted dco drives {vt}")
    path = Path(folder) / "dco_fine_dac.spice"
    path.write_text("\n".join([f".subckt dco_fine_dac {' '.join(expected[:2] + expected[3:13])} {vt}"] + kept +
                              [".ends dco_fine_dac", ""]))
    return f'.include "{path}"', "dco_fine_dac"
