import argparse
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

    # Build and run in a child so the simulator's output stays out of the figures
    command = [sys.executable, str(TESTS / "run.py"), str(folder), *cases]
    for source in sources:
        command += ["--source", str(source)]

    # cocotb's runner exits with an error on a failed case when it sees pytest's variable, so the child
    # is started without it and failed cases are counted from the results file alone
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


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"gates bench: {error}", file=sys.stderr)
        sys.exit(1)
