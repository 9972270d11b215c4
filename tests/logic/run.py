import argparse
from pathlib import Path

from cocotb_tools.runner import Icarus, get_runner

ROOT = Path(__file__).resolve().parents[2]
TOPLEVEL = "baftune_logic"
MODULES = ("logic_tests", "loop_tests")  # the power-up reset test must stay the first of all
POWER_MODULE = "power_tests"
POWER_DUMP = Path(__file__).resolve().parent / "power_dump.v"


class DumpingIcarus(Icarus):
    """Icarus for the power run. cocotb's runner passes vvp -none when it writes no waves of its own, and that
    silences every dump, so -vcd takes its place; a run that still dumps nothing fails in the gates bench."""

    def _test_command(self):
        return [["-vcd" if word == "-none" else word for word in command] for command in super()._test_command()]


def run(build_dir, testcase=None, sources=None, vcd=None):
    """Build the logic with Icarus, run the cocotb tests and return the results file.

    sources replaces the RTL, for a gate-level netlist with its cell models. With vcd, the power run instead:
    the power module's case alone, every net dumped into vcd and the windows' bounds written beside it."""
    build_dir = Path(build_dir).resolve()
    if sources is None:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
    sources = [Path(source) for source in sources]
    build_dir.mkdir(parents=True, exist_ok=True)
    modules, build_args, plusargs, environment = list(MODULES), ["-g2012"], [], {}
    if vcd is not None:
        vcd = Path(vcd).resolve()
        modules = [POWER_MODULE]
        sources.append(POWER_DUMP)
        build_args += ["-s", "baftune_power_dump"]
        plusargs.append(f"+power_vcd={vcd}")
        environment["LOGIC_POWER_WINDOWS"] = str(vcd.with_suffix(".windows.json"))
    runner = get_runner("icarus") if vcd is None else DumpingIcarus()
    runner.build(
        sources=sources,
        hdl_toplevel=TOPLEVEL,
        build_dir=build_dir,
        build_args=build_args,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=build_dir / "build.log",
    )
    return runner.test(
        test_module=modules,
        hdl_toplevel=TOPLEVEL,
        build_dir=build_dir,
        test_dir=Path(__file__).resolve().parent,
        testcase=testcase,
        seed=1,
        results_xml=str(build_dir / "results.xml"),
        extra_env={"LOGIC_RESET_REPORT": str(build_dir / "reset.json"),
                   "LOGIC_STATE_RESET_REPORT": str(build_dir / "state_reset.json"), **environment},
        plusargs=plusargs,
        log_file=build_dir / "test.log",
    )


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("build", nargs="?", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("testcase", nargs="*")
    parser.add_argument("--source", action="append", type=Path, help="a source in place of the RTL, repeated")
    parser.add_argument("--vcd", type=Path, help="the power run, dumping every net into this VCD")
    arguments = parser.parse_args()
    print(run(arguments.build, arguments.testcase or None, arguments.source, arguments.vcd))
