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
from benches.gates import POWER_WINDOWS, gate_failures, power_windows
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
ROUTE_LOGS = ("5_1_grt.log", "5_2_route.log")
# OpenSTA's origins of a pin's activity, as report_activity_annotation names them
ORIGINS = ("global", "input", "user", "vcd", "saif", "propagated", "clock", "constant", "defaulted", "unknown",
           "unannotated")
LEAST_ANNOTATED = 0.9  # share of the pins whose activity the VCD must set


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


def report_sections(path, label, names):
    """The report's text, the value of its one label line ("corner NAME" or "window NAME") and the lines of each
    named section. A report without its label or a section, or with either twice, raises BenchError."""
    text = read_text(path)
    sections = {}
    name = None
    found = None
    for line in text.splitlines():
        match = re.fullmatch(rf"{label} (\w+)", line.strip())
        if match:
            if found is not None:
                raise BenchError(f"two {label}s in {path}")
            found = match.group(1)
        elif line.strip() in names:
            name = line.strip()
            if name in sections:
                raise BenchError(f"section {name} twice in {path}")
            sections[name] = []
        elif name:
            sections[name].append(line)
    missing = [name for name in names if name not in sections]
    if found is None or missing:
        raise BenchError(f"{path} lacks {', '.join(missing) or 'its ' + label}")
    return text, found, sections


def total_power(lines, path):
    """Total power (W) from the one Total line of a report_power section."""
    power = None
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            if power is not None or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise BenchError(f"unread power line in {path}: {line.strip()}")
            power = float(fields[4])
    if power is None:
        raise BenchError(f"no total power in {path}")
    return power


def read_corner_report(path):
    """Corner name, worst setup and hold slack (ns) and total power (W) of one corner's session."""
    _, corner, sections = report_sections(path, "corner", ("setup", "hold", "power"))
    return {
        "corner": corner,
        "setup": worst_group_slack(sections["setup"], path),
        "hold": worst_group_slack(sections["hold"], path),
        "power": total_power(sections["power"], path),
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


# ROUTING TIME
def step_minutes(path):
    """Elapsed and CPU minutes of one flow step, from the time line that the flow writes at the end of its log:
    Elapsed time: [H:]M:SS.ss[h:]min:sec. CPU time: user U sys S (P%). ..."""
    text = read_text(path)
    lines = [line for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} time lines in {path}, not one")
    match = re.match(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                     r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ", lines[0])
    if not match:
        raise BenchError(f"unread time line in {path}: {lines[0]}")
    hours, minutes, seconds, user, system = match.groups()
    elapsed = 60 * int(hours or 0) + int(minutes) + float(seconds) / 60
    return elapsed, (float(user) + float(system)) / 60


def route_minutes(logs):
    """Elapsed and CPU minutes of global and detailed routing together."""
    steps = [step_minutes(Path(logs) / name) for name in ROUTE_LOGS]
    return sum(step[0] for step in steps), sum(step[1] for step in steps)


# LOGIC POWER
def read_power_report(path, window):
    """Pins annotated from the VCD, pins in all and total power (W) of one window's OpenSTA session, which
    must be the named window's. A report without its window, annotation or total, or whose VCD set the
    activity of fewer than LEAST_ANNOTATED of the pins, raises BenchError."""
    text, found, sections = report_sections(path, "window", ("annotation", "power"))
    if found != window:
        raise BenchError(f"{path} is for window {found}, not {window}")
    if re.search(r"clock ckr .*(vcd period|no vcd transitions)", text):
        raise BenchError(f"the VCD's reference clock disagrees with the SDC's in {path}")

    counts = {}
    for line in sections["annotation"]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ORIGINS or not fields[1].isdigit() or fields[0] in counts:
            raise BenchError(f"unread annotation line in {path}: {line.strip()}")
        counts[fields[0]] = int(fields[1])
    pins = sum(counts.values())
    annotated = counts.get("vcd", 0)
    if not pins or annotated < LEAST_ANNOTATED * pins:
        raise BenchError(f"the VCD annotated {annotated} of {pins} pins in {path}")

    return {"window": found, "annotated": annotated, "pins": pins, "power": total_power(sections["power"], path)}


def run_power(work, design, window, vcd):
    """One window's power: OpenSTA reads the design (environment of flow/power_sta.tcl), the SDC, the typical
    Liberty and the window's VCD."""
    if not Path(vcd).is_file():
        raise BenchError(f"no VCD for window {window}: {vcd}")
    report = work / f"power_{window}.rpt"
    environment = dict(os.environ, POWER_WINDOW=window, POWER_VCD=str(vcd), POWER_LIBERTY=str(CORNERS["typ"]),
                       BAFTUNE_SDC=str(FLOW / "constraints.sdc"), **design)
    with open(report, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "power_sta.tcl")],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        raise BenchError(f"OpenSTA failed on window {window} (exit {status}), see {report}")
    return read_power_report(report, window)


def logic_power(work, design, vcds):
    """Each window's power, {window: read_power_report's figures}, from {window: VCD}."""
    missing = [window for window in POWER_WINDOWS if window not in vcds]
    if missing:
        raise BenchError(f"no VCD for window {', '.join(missing)}")
    return {window: run_power(work, design, window, vcds[window]) for window in POWER_WINDOWS}


def print_power(power, windows, report=sys.stdout):
    """The figures of the power run: track, then start-up (mW), the least annotated share and the lock cycle."""
    print(f"logic_power_mw = {1e3 * power['track']['power']:.3f}", file=report)
    print(f"logic_power_startup_mw = {1e3 * power['startup']['power']:.3f}", file=report)
    share = min(found["annotated"] / found["pins"] for found in power.values())
    print(f"logic_power_annotated_pct = {100 * share:.1f}", file=report)
    print(f"logic_power_lock_cycle = {windows['lock_cycle']}", file=report)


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
    routing = route_minutes(logs)
    timing = {corner: run_corner(work, results, corner, CORNERS[corner]) for corner in ("slow", "fast")}

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(f"cells = {size['cells']}")
    print(f"area_um2 = {size['area']:.0f}")
    print(f"utilisation_pct = {100 * size['utilisation']:.1f}")
    print(f"route_minutes = {routing[0]:.1f}")
    print(f"route_cpu_minutes = {routing[1]:.1f}")
    sys.stdout.flush()

    # The routed netlist in Icarus with the kit's cell models: the reset test and a start-up at each ratio
    netlist = results / "6_final.v"
    gate_start = time.monotonic()
    gate_failures(netlist, work / "gates", sys.stdout)
    print(f"gate-level run of {netlist.name} took {time.monotonic() - gate_start:.0f} s", file=sys.stderr)
    sys.stdout.flush()

    # The logic's power from its own switching: the routed netlist's VCD of a start-up and 2,000 cycles of
    # track at N = 20, each window read by OpenSTA with the routed parasitics at the typical Liberty
    power_start = time.monotonic()
    vcds, windows = power_windows(netlist, work / "power")
    design = {"FINAL_ODB": str(results / "6_final.odb"), "FINAL_SPEF": str(results / "6_final.spef")}
    print_power(logic_power(work / "power", design, vcds), windows)
    print(f"power run took {time.monotonic() - power_start:.0f} s", file=sys.stderr)

    # A flow that another process ran, which this bench only waited for, is not in its own CPU time
    print(cpu.minutes_line())
    print(f"flow bench took {time.monotonic() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
