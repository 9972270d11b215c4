import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import MODULES, TESTS, BenchError, declared_tests, failed_cases  # noqa: E402

TOPLEVEL = "baftune_logic"
CASES = ("reset_defines_every_output", "lock_from_reset_n20", "lock_from_reset_n16")
HANG_LIMIT_SECONDS = 1800  # the cases end by cycle counts, so this only turns a hung simulator into an error
POWER_MODULE = TESTS / "power_tests.py"
POWER_CASE = "power_windows_n20"
POWER_WINDOWS = ("startup", "track")
TRACK_CYCLES = 2000


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def cell_models(kit=None):
    """The kit's Verilog cell models. They need no defines, and Icarus skips their specify blocks, whose
    delays and timing checks are all zero."""
    folder = Path(kit or kit_root()) / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no cell models: {model}")
    return models


def netlist_files(netlist):
    """One netlist or a list of sources, each of which must exist."""
    files = [Path(netlist)] if isinstance(netlist, (str, os.PathLike)) else [Path(name) for name in netlist]
    if not files:
        raise BenchError("no netlist given")
    for name in files:
        if not name.is_file():
            raise BenchError(f"no netlist: {name}")
    return [name.resolve() for name in files]


def chosen_cases(cases):
    """The cases to run, every declared one for None, in the logic bench's own order."""
    declared = [name for module in MODULES for name in declared_tests(TESTS / f"{module}.py")]
    if cases is None:
        return declared
    unknown = [name for name in cases if name not in declared]
    if unknown or not cases:
        raise BenchError(f"the logic bench declares no case {', '.join(unknown) or '(none given)'}")
    return [name for name in declared if name in cases]


# SIMULATION
def run_cases(command, folder):
    """Runs tests/logic/run.py in a child so the simulator's output stays out of the figures.

    cocotb's runner exits with an error on a failed case when it sees pytest's variable, so the child is
    started without it and failed cases are counted from the results file alone."""
    environment = {name: value for name, value in os.environ.items() if name != "PYTEST_CURRENT_TEST"}
    with open(folder / "runner.log", "w") as log:
        try:
            subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT,
                           timeout=HANG_LIMIT_SECONDS, check=True)
        except subprocess.CalledProcessError as error:
            raise BenchError(f"Icarus or cocotb failed (exit {error.returncode}), see {folder / 'runner.log'}") \
                from error
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"the gate-level run hung, see {folder / 'runner.log'}") from error


def gate_failures(netlist, folder, report=None, cases=CASES, kit=None):
    """Runs the cases on a gate-level netlist of the logic with the kit's cell models and returns how many
    failed. cases=None runs the whole logic bench. A case that never reported counts as failed; a build or
    simulator failure raises BenchError. Figures and one line a case go to report, a text stream."""
    sources = netlist_files(netlist) + cell_models(kit)
    cases = chosen_cases(cases)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    for stale in (results, folder / "reset.json", folder / "state_reset.json"):
        stale.unlink(missing_ok=True)

    command = [sys.executable, str(TESTS / "run.py"), str(folder), *cases]
    for source in sources:
        command += ["--source", str(source)]
    run_cases(command, folder)

    failed = failed_cases(results, cases)
    if report is not None:
        print_cases(report, cases, failed)
    return len(failed)


def print_cases(report, cases, failed):
    causes = dict(failed)
    print(f"gate_failures = {len(failed)}", file=report)
    print(f"gate_cases = {len(cases)}", file=report)
    for name in cases:
        print(f"gate miss {name}: {causes[name]}" if name in causes else f"gate case {name}: passed", file=report)


# POWER RUN
def power_windows(netlist, folder, kit=None):
    """Runs the power case on a gate-level netlist with every net dumped into one VCD, and cuts it into the
    start-up window (from the first cycle after reset to the cycle that first reads lock, at N = 20) and the
    track window (the 2,000 cycles after it). Returns the windows' VCDs by name and the windows as read. A
    failed case, a missing VCD or a missing or garbled record of the windows raises BenchError."""
    sources = netlist_files(netlist) + cell_models(kit)
    chosen = declared_tests(POWER_MODULE)
    if POWER_CASE not in chosen:
        raise BenchError(f"{POWER_MODULE} declares no case {POWER_CASE}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "logic.vcd"
    record = vcd.with_suffix(".windows.json")
    for stale in [folder / "results.xml", vcd, record] + [folder / f"{name}.vcd" for name in POWER_WINDOWS]:
        stale.unlink(missing_ok=True)

    command = [sys.executable, str(TESTS / "run.py"), str(folder), POWER_CASE, "--vcd", str(vcd)]
    for source in sources:
        command += ["--source", str(source)]
    run_cases(command, folder)

    failed = failed_cases(folder / "results.xml", [POWER_CASE])
    if failed:
        raise BenchError(f"the power run's case failed: {failed[0][1]}, see {folder / 'test.log'}")
    windows = read_windows(record, TRACK_CYCLES)
    return split_vcd(vcd, {name: windows[name] for name in POWER_WINDOWS}, folder), windows


def read_windows(path, track_cycles=TRACK_CYCLES):
    """The power run's record: each window's bounds (ps), the lock cycle and the reference period. The start-up
    window must end where the track window starts, and the track window must last track_cycles periods."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the power run left no record of its windows: {path}")
    try:
        data = json.loads(path.read_text())
        period, lock_cycle, cycles = data["period_ps"], data["lock_cycle"], data["track_cycles"]
        bounds = {name: [float(value) for value in data[name]] for name in POWER_WINDOWS}
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable record of the windows {path}: {error}") from error
    whole = [isinstance(value, int) and not isinstance(value, bool) for value in (period, lock_cycle, cycles)]
    if not all(whole) or period <= 0 or lock_cycle <= 0 or cycles != track_cycles:
        raise BenchError(f"{path} gives period {period!r}, lock cycle {lock_cycle!r} and {cycles!r} track cycles")
    if any(len(pair) != 2 or not all(math.isfinite(value) for value in pair) for pair in bounds.values()):
        raise BenchError(f"{path} gives windows {bounds}")
    (start, lock), (track_start, end) = bounds["startup"], bounds["track"]
    if not 0 <= start < lock == track_start < end:
        raise BenchError(f"{path}: the windows {bounds} do not follow one another")
    if abs(end - track_start - cycles * period) > 0.5 or abs(lock - start - lock_cycle * period) > period:
        raise BenchError(f"{path}: the windows {bounds} do not span {lock_cycle} and {cycles} periods")
    windows = {name: tuple(pair) for name, pair in bounds.items()}
    windows.update(period_ps=period, lock_cycle=lock_cycle, track_cycles=cycles)
    return windows


# VCD WINDOWS
TIME_UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6, "ms": 1e9, "s": 1e12}
KEYWORDS = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"}


def vcd_header(lines, path):
    """The header's lines up to $enddefinitions, the tick in ps and the declared identifiers."""
    header, tokens = [], []
    for line in lines:
        header.append(line)
        tokens += line.split()
        if "$enddefinitions" in line.split():
            break
    else:
        raise BenchError(f"{path} has no $enddefinitions")
    tick, identifiers = None, set()
    for index, token in enumerate(tokens):
        if token == "$timescale":
            text = "".join(tokens[index + 1:tokens.index("$end", index)])
            number = text.rstrip("fpnums")
            unit = text[len(number):]
            if number not in ("1", "10", "100") or unit not in TIME_UNITS_PS:
                raise BenchError(f"unread timescale {text!r} in {path}")
            tick = int(number) * TIME_UNITS_PS[unit]
        elif token == "$var":
            if index + 3 >= len(tokens):
                raise BenchError(f"unread $var in {path}")
            identifiers.add(tokens[index + 3])
    if tick is None or not identifiers:
        raise BenchError(f"{path} declares no {'timescale' if tick is None else 'variable'}")
    return header, tick, identifiers


def split_vcd(source, windows, folder):
    """Cuts a VCD into one file a window, {name: (start, end)} in ps, written to folder as NAME.vcd.

    A window's file holds the header, the state at its start as $dumpvars, every change after its start up to
    and including its end, and its end as the last time, so that OpenSTA, which takes a file's span from its
    first and last times, counts the transitions of that window over that window's length. A window that the
    dump does not cover, or a garbled dump, raises BenchError."""
    source, folder = Path(source), Path(folder)
    if not source.is_file():
        raise BenchError(f"the power run left no VCD: {source}")
    for name, (start, end) in windows.items():
        if not 0 <= start < end:
            raise BenchError(f"window {name} runs from {start} to {end} ps")
    with open(source, errors="replace") as lines:
        header, tick, identifiers = vcd_header(lines, source)
        bounds = {}
        for name, (start, end) in windows.items():
            ticks = (start / tick, end / tick)
            if any(abs(value - round(value)) > 1e-6 for value in ticks):
                raise BenchError(f"window {name} does not fall on the {tick} ps tick of {source}")
            bounds[name] = (round(ticks[0]), round(ticks[1]))
        outputs = {name: open(folder / f"{name}.vcd", "w") for name in windows}
        try:
            last = cut_windows(lines, identifiers, header, bounds, outputs, source)
        finally:
            for output in outputs.values():
                output.close()
    late = [name for name, (start, end) in bounds.items() if last <= end]
    if late:
        raise BenchError(f"{source} ends at tick {last}, not after window {', '.join(late)}")
    return {name: folder / f"{name}.vcd" for name in windows}


def cut_windows(lines, identifiers, header, bounds, outputs, source):
    """Streams the value changes into the open windows; returns the last time of the dump."""
    state, now, opened, closed, written, active = {}, None, set(), set(), {}, []
    tokens = (token for line in lines for token in line.split())
    for token in tokens:
        if token == "$comment":
            for token in tokens:
                if token == "$end":
                    break
            continue
        if token in KEYWORDS:
            continue
        if token[0] == "#":
            try:
                time = int(token[1:])
            except ValueError as error:
                raise BenchError(f"unread time {token!r} in {source}") from error
            if now is not None and time <= now:
                raise BenchError(f"time {time} follows {now} in {source}")
            for name, (start, end) in bounds.items():
                if name not in opened and start < time:
                    if now is None or len(state) != len(identifiers):
                        raise BenchError(f"window {name} starts before {source} holds every variable")
                    outputs[name].writelines(header)
                    outputs[name].write(f"#{start}\n$dumpvars\n")
                    outputs[name].writelines(f"{value}\n" for value in state.values())
                    outputs[name].write("$end\n")
                    opened.add(name)
                    written[name] = start
                if name in opened and name not in closed:
                    if end < time:
                        if written[name] < end:
                            outputs[name].write(f"#{end}\n")
                        closed.add(name)
                    else:
                        outputs[name].write(f"{token}\n")
                        written[name] = time
            active = [outputs[name] for name in bounds if name in opened and name not in closed]
            now = time
            continue
        if token[0] in "bBrR":
            identifier = next(tokens, None)
            change = f"{token} {identifier}"
        elif token[0] in "01xXzZ":
            identifier = token[1:]
            change = token
        else:
            raise BenchError(f"unread token {token!r} in {source}")
        if identifier not in identifiers or now is None:
            raise BenchError(f"change {change!r} in {source} {'before any time' if now is None else 'of no variable'}")
        state[identifier] = change
        for output in active:
            output.write(f"{change}\n")
    if now is None:
        raise BenchError(f"{source} holds no time")
    return now


# SYNTHESIS
def synthesise(netlist, liberty=None, sources=None):
    """Maps the RTL to the kit's cells at the typical corner, for runs before the routed netlist exists."""
    liberty = Path(liberty or kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" /
                   "sg13g2_stdcell_typ_1p20V_25C.lib")
    if not liberty.is_file():
        raise BenchError(f"no Liberty: {liberty}")
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else [Path(name) for name in sources]
    if not sources:
        raise BenchError("no RTL to synthesise")
    netlist = Path(netlist).resolve()
    netlist.parent.mkdir(parents=True, exist_ok=True)
    script = (f"read_slang {' '.join(str(name) for name in sources)}; synth -flatten -top {TOPLEVEL}; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; setundef -zero; "
              f"hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; "
              f"stat -liberty {liberty}; write_verilog -noattr {netlist}")
    log = netlist.with_suffix(".log")
    try:
        subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=ROOT, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT, env={**os.environ, "TMPDIR": "/tmp"}, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"synthesis failed, see {log}") from error
    if not netlist.is_file():
        raise BenchError(f"synthesis left no netlist: {netlist}")
    return netlist


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gate-level run of the logic bench's reset and lock cases")
    parser.add_argument("netlist", nargs="*", type=Path, help="netlist, or several sources")
    parser.add_argument("--folder", type=Path, help="build folder (default $SIGNOFF_DIR/gates or build/gates)")
    parser.add_argument("--synthesise", action="store_true", help="map the RTL with Yosys and run that")
    parser.add_argument("--all", action="store_true", help="every case of the logic bench")
    parser.add_argument("--power", action="store_true",
                        help="also the power run and OpenSTA's power of each window, without parasitics")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "gates"
    netlist = options.netlist
    if options.synthesise:
        if netlist:
            parser.error("--synthesise takes no netlist")
        netlist = [synthesise(folder / "synth" / f"{TOPLEVEL}.v")]
    if not netlist:
        parser.error("give a netlist or --synthesise")
    gate_failures(netlist, folder, sys.stdout, cases=None if options.all else CASES)
    print(f"gate-level run took {time.monotonic() - start:.0f} s", file=sys.stderr)
    if options.power:
        if len(netlist) != 1:
            parser.error("--power takes one netlist")
        hand_power(netlist[0], folder / "power")
        print(f"gate-level and power runs took {time.monotonic() - start:.0f} s", file=sys.stderr)


def hand_power(netlist, folder, kit=None):
    """The power run on a netlist before routing: OpenSTA reads it with the kit's LEF and no parasitics, so
    its clock is the ideal one and its wires carry no load."""
    from benches.flow import logic_power, print_power
    lef = Path(kit or kit_root()) / "libs.ref" / "sg13g2_stdcell" / "lef"
    design = {"POWER_NETLIST": str(Path(netlist).resolve()), "TECH_LEF": str(lef / "sg13g2_tech.lef"),
              "CELL_LEF": str(lef / "sg13g2_stdcell.lef")}
    vcds, windows = power_windows(netlist, folder, kit)
    print_power(logic_power(Path(folder).resolve(), design, vcds), windows)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"gates bench: {error}", file=sys.stderr)
        sys.exit(1)
