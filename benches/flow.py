import argparse
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from baftune import cpu
from benches.gates import gate_failures
from benches.logic import BenchError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "baftune_logic"
PLATFORM = "ihp-sg13g2"
KIT_LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": KIT_LIBS / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIBS / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": KIT_LIBS / "sg13g2_stdcell_typ_1p20V_25C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no report: {path}")
    return path.read_text(errors="replace")


# DETAILED ROUTING AND ANTENNAS
def route_drc_count(path):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    text = read_text(path)
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|congestion information:|bbox\s*=|comment:)", stripped):
            raise BenchError(f"unread line in {path}: {stripped}")
    return count


def antenna_count(path):
    """Net and pin violations from the check_antennas lines of the routing log."""
    text = read_text(path)
    nets = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    pins = re.findall(r"ANT-0001\]\s+Found\s+(\d+)\s+pin violations", text)
    if not nets or not pins:
        raise BenchError(f"no antenna check in {path}")
    return int(nets[-1]) + int(pins[-1])


# CORNER TIMING
def worst_group_slack(lines, path):
    """Worst slack over the path groups of a slack_only listing."""
    slacks = []
    for line in lines:
        fields = line.split()
        if not fields or set(line.strip()) <= set("-") or fields == ["Group", "Slack"]:
            continue
        if len(fields) < 2 or not re.fullmatch(NUMBER, fields[-1]):
            raise BenchError(f"unread slack line in {path}: {line.strip()}")
        slacks.append(float(fields[-1]))
    if not slacks:
        raise BenchError(f"no path group in {path}")
    return min(slacks)


def read_corner_report(path):
    """Corner name, worst setup and hold slack (ns) and total power (W) of one corner's session."""
    text = read_text(path)
    sections = {}
    name = None
    corner = None
    for line in text.splitlines():
        match = re.fullmatch(r"corner (\w+)", line.strip())
        if match:
            corner = match.group(1)
        elif line.strip() in ("setup", "hold", "power"):
            name = line.strip()
            if name in sections:
                raise BenchError(f"section {name} twice in {path}")
            sections[name] = []
        elif name:
            sections[name].append(line)
    missing = [name for name in ("setup", "hold", "power") if name not in sections]
    if corner is None or missing:
        raise BenchError(f"{path} lacks {', '.join(missing) or 'its corner'}")
    power = None
    for line in sections["power"]:
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            if not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise BenchError(f"unread power line in {path}: {line.strip()}")
            power = float(fields[4])
    if power is None:
        raise BenchError(f"no total power in {path}")
    return {
        "corner": corner,
        "setup": worst_group_slack(sections["setup"], path),
        "hold": worst_group_slack(sections["hold"], path),
        "power": power,
    }


# DESIGN SIZE
def read_design_size(path):
    """Standard cells, their area (um2) and the core utilisation from the flow's final metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable metrics {path}: {error}") from error
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "area": "finish__design__instance__area__stdcell",
        "utilisation": "finish__design__instance__utilization",
    }
    size = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BenchError(f"no {key} in {path}")
        size[name] = value
    return size


# RUNS
def flow_inputs():
    """A digest of what the flow reads from the project: the RTL, flow/ and the flow's own folder."""
    digest = hashlib.sha256(os.environ["FLOW_HOME"].encode())
    for path in sorted((ROOT / "rtl").glob("*.sv")) + sorted(FLOW.iterdir()):
        if path.is_file():
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def flow_cores():
    """Threads for the flow: FLOW_CORES, or four. CI gives it every core, and lowers the routing's priority
    (FLOW_ROUTE_NICE) so that it takes mostly what the analog benches leave idle."""
    text = os.environ.get("FLOW_CORES", "4")
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"FLOW_CORES must be a whole number of threads, not {text!r}")
    return int(text)


def route_niceness():
    """Niceness of the routing and the stages after it: FLOW_ROUTE_NICE (0 to 19), or 0. Synthesis,
    placement and the clock tree run at the caller's priority, since they are mostly one thread and
    everything after them waits on them."""
    text = os.environ.get("FLOW_ROUTE_NICE", "0")
    if not text.isdigit() or int(text) > 19:
        raise BenchError(f"FLOW_ROUTE_NICE must be a niceness from 0 to 19, not {text!r}")
    return int(text)


def run_flow(work):
    """The stock flow into work. A run under way (CI starts one beside the other benches) holds the lock, so
    this waits for it; a finished run of the same inputs is taken as it stands, and anything else runs again."""
    work.mkdir(parents=True, exist_ok=True)
    stamp = work / "inputs.sha256"
    with open(work.parent / "flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        inputs = flow_inputs()
        if stamp.is_file() and stamp.read_text().strip() == inputs:
            return False
        stamp.unlink(missing_ok=True)
        command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
                   f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={flow_cores()}"]
        niceness = route_niceness()
        with open(work / "flow.log", "w") as log:
            for stages in (command + ["cts"], ["nice", "-n", str(niceness)] + command + ["finish"]):
                status = subprocess.run(stages, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
                if status:
                    raise BenchError(f"the flow failed (exit {status}), see {work / 'flow.log'}")
        stamp.write_text(inputs + "\n")
        return True


def run_corner(work, results, corner, liberty):
    report = work / f"sta_{corner}.rpt"
    environment = dict(os.environ, CORNER_NAME=corner, CORNER_LIBERTY=str(liberty),
                       FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                       BAFTUNE_SDC=str(FLOW / "constraints.sdc"))
    with open(report, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "corner_sta.tcl")],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        raise BenchError(f"OpenSTA failed at {corner} (exit {status}), see {report}")
    found = read_corner_report(report)
    if found["corner"] != corner:
        raise BenchError(f"{report} is for corner {found['corner']}, not {corner}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the logic through the kit's stock OpenROAD flow, and its figures")
    parser.add_argument("--flow-only", action="store_true", help="run the flow into build/flow and stop")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    if "FLOW_HOME" not in os.environ:
        raise BenchError("FLOW_HOME is not set")
    work = ROOT / "build" / "flow"
    ran = run_flow(work)
    print(f"flow {'took' if ran else 'of these sources already finished, waited'} {time.monotonic() - start:.0f} s",
          file=sys.stderr)
    if options.flow_only:
        print(cpu.minutes_line())
        return

    stem = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / stem
    reports = work / "reports" / stem
    logs = work / "logs" / stem
    violations = route_drc_count(reports / "5_route_drc.rpt") + antenna_count(logs / "5_2_route.log")
    size = read_design_size(logs / "6_report.json")
    timing = {corner: run_corner(work, results, corner, liberty) for corner, liberty in CORNERS.items()}

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(f"cells = {size['cells']}")
    print(f"area_um2 = {size['area']:.0f}")
    print(f"utilisation_pct = {100 * size['utilisation']:.1f}")
    print(f"power_mw = {1e3 * timing['typ']['power']:.3f}")
    sys.stdout.flush()

    # The routed netlist in Icarus with the kit's cell models: the reset test and a start-up at each ratio
    netlist = results / "6_final.v"
    gate_start = time.monotonic()
    gate_failures(netlist, work / "gates", sys.stdout)
    print(f"gate-level run of {netlist.name} took {time.monotonic() - gate_start:.0f} s", file=sys.stderr)
    # A flow that another process ran, which this bench only waited for, is not in its own CPU time
    print(cpu.minutes_line())
    print(f"flow bench took {time.monotonic() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
