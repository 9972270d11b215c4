import argparse
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
TOPLEVEL = "baftune_logic"
MODULES = ("logic_tests", "loop_tests")  # the power-up reset test must stay the first of all


def run(build_dir, testcase=None, sources=None):
    """Build the logic with Icarus, run the cocotb tests and return the results file.

    sources replaces the RTL, for a gate-level netlist with its cell models."""
    build_dir = Path(build_dir).resolve()
    if sources is None:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=[Path(source) for source in sources],
        hdl_toplevel=TOPLEVEL,
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
        log_file=build_dir / "build.log",
    )
    return runner.test(
        test_module=list(MODULES),
        hdl_toplevel=TOPLEVEL,
        build_dir=build_dir,
        test_dir=Path(__file__).resolve().parent,
        testcase=testcase,
        seed=1,
        results_xml=str(build_dir / "results.xml"),
        extra_env={"LOGIC_RESET_REPORT": str(build_dir / "reset.json"),
                   "LOGIC_STATE_RESET_REPORT": str(build_dir / "state_reset.json")},
        log_file=build_dir / "test.log",
    )


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("build", nargs="?", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("testcase", nargs="*")
    parser.add_argument("--source", action="append", type=Path, help="a source in place of the RTL, repeated")
    arguments = parser.parse_args()
    print(run(arguments.build, arguments.testcase or None, arguments.source))
