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
