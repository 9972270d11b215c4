"""Run every block bench at the crossings and at the sign-off corners, and record each figure and failure."""

import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from threading import Event

CROSSINGS = "crossings/crossings.toml"
BLOCKS = "signoff/baftune.toml"
CORE = "signoff/dco.toml"
SIGNOFF_CORNERS = ["tt", "ss", "ff"]
BLOCK_BENCHES = ["block_dco", "block_coarse_dac", "block_out_buffer", "block_divider", "block_tdc"]
RECORD = Path("build/crossings")
PARALLEL = 2

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")

# Lines of an ngspice log worth a look even when the run finished.
SUSPECT = re.compile(r"fail|error|too small|singular|warning|nan\b|inf\b|abort", re.I)


# RUN LIST

def bench_cells(config):
    with open(config, "rb") as file:
        settings = tomllib.load(file)
    cells = {}
    for bench in settings.get("bench", []):
        listed = bench.get("cell", [])
        cells[bench["name"]] = [listed] if isinstance(listed, str) else list(listed)
    return settings, cells


def runs():
    settings, crossing_cells = bench_cells(CROSSINGS)
    _, block_cells = bench_cells(BLOCKS)
    _, core_cells = bench_cells(CORE)
    planned = []
    for corner in [entry["name"] for entry in settings["corner"]]:
        for bench in BLOCK_BENCHES + ["core"]:
            planned.append((CROSSINGS, corner, bench, crossing_cells[bench]))
    for corner in SIGNOFF_CORNERS:
        for bench in BLOCK_BENCHES:
            planned.append((BLOCKS, corner, bench, block_cells[bench]))
        planned.append((CORE, corner, "core", core_cells["core"]))
    return planned


# ONE RUN

def netlist_kind(out, cells):
    """Which of the bench's own cells ran from their schematic and which from the layout's netlist."""
    folder = out / "netlists"
    kinds = []
    for cell in cells:
        if (folder / f"{cell}.schematic.spice").is_file():
            kinds.append(f"{cell} schematic")
        elif (folder / f"{cell}.spice").is_file():
            kinds.append(f"{cell} extracted")
        else:
            kinds.append(f"{cell} unknown")
    return ", ".join(kinds)


def suspect_lines(out):
    found = []
    for log in sorted(out.glob("spec/**/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if SUSPECT.search(line):
                found.append(f"{log.relative_to(out)}: {line.strip()}")
    return found


def run(config, corner, bench, cells):
    out = RECORD / "runs" / corner / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    start = time.time()
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.time() - start
    printed = done.stdout + done.stderr

    # A row with an "at" sweep prints one line for each point, as "core tt temp=-40: ...".
    figures, unread = {}, False
    heading = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: (\S+))?: (.*)$")
    for line in printed.splitlines():
        match = heading.match(line.strip())
        if match is None:
            continue
        suffix = f"@{match.group(1)}" if match.group(1) else ""
        for item in match.group(2).split(", "):
            pair = FIGURE.match(item.strip())
            if pair is None:
                unread = True
                continue
            figures[pair.group(1) + suffix] = pair.group(2)
    if unread:
        figures = None

    if done.returncode != 0:
        status = f"crashed (exit {done.returncode})"
    elif not figures:
        status = "crashed (no figures line)"
    else:
        status = "ran"
    return {"config": config, "corner": corner, "bench": bench, "command": " ".join(command), "seconds": seconds,
            "status": status, "figures": figures or {}, "printed": printed, "netlist": netlist_kind(out, cells),
            "suspect": suspect_lines(out)}


def write_record(result):
    path = RECORD / "records" / f"{result['corner']}.{result['bench']}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"command: {result['command']}",
             f"status: {result['status']}",
             f"seconds: {result['seconds']:.0f}",
             f"netlists: {result['netlist']}",
             "",
             "FIGURES"]
    lines += [f"{name} = {value}" for name, value in result["figures"].items()] or ["none"]
    lines += ["", "LOG LINES TO READ"] + (result["suspect"] or ["none"])
    lines += ["", "PRINTED", result["printed"].rstrip()]
    path.write_text("\n".join(lines) + "\n")


# SUMMARY

def write_summary(results, skipped):
    table = ["corner\tbench\tfigure\tvalue\tnetlists"]
    for result in results:
        if not result["figures"]:
            table.append(f"{result['corner']}\t{result['bench']}\t{result['status']}\t\t{result['netlist']}")
        for name, value in result["figures"].items():
            table.append(f"{result['corner']}\t{result['bench']}\t{name}\t{value}\t{result['netlist']}")
    (RECORD / "figures.tsv").write_text("\n".join(table) + "\n")

    lines = ["corner\tbench\tstatus\tseconds\tsuspect_log_lines\tcommand"]
    for result in results:
        lines.append(f"{result['corner']}\t{result['bench']}\t{result['status']}\t{result['seconds']:.0f}\t"
                     f"{len(result['suspect'])}\t{result['command']}")
    for config, corner, bench, _ in skipped:
        lines.append(f"{corner}\t{bench}\tnot run, stopped after a crash\t\t\tsignoff sim {config} {bench} --corner {corner}")
    (RECORD / "runs.tsv").write_text("\n".join(lines) + "\n")


def main():
    planned = runs()
    shutil.rmtree(RECORD, ignore_errors=True)
    RECORD.mkdir(parents=True)
    stop = Event()
    results, skipped = [], []

    def job(entry):
        if stop.is_set():
            skipped.append(entry)
            return None
        result = run(*entry)
        write_record(result)
        print(f"{result['corner']:<14} {result['bench']:<18} {result['status']:<24} {result['seconds']:5.0f} s", flush=True)
        if result["status"] != "ran":
            stop.set()
        return result

    # A crash stops the runs not yet started, and the one in flight is still recorded.
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for result in pool.map(job, planned):
            if result is not None:
                results.append(result)

    write_summary(results, skipped)
    crashed = [result for result in results if result["status"] != "ran"]
    if crashed:
        for result in crashed:
            print(f"crossings: {result['bench']} at {result['corner']} {result['status']}", file=sys.stderr)
        print(f"crossings: {len(skipped)} runs not started", file=sys.stderr)
        sys.exit(1)
    print(f"crossings: {len(results)} runs recorded in {RECORD}")


if __name__ == "__main__":
    main()
