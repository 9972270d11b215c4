import ast
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from baftune import cpu

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
MODULES = ("logic_tests", "loop_tests")
UNIT_MODULE = "logic_tests"  # register, decoder, filter and lock unit tests
RUN_LIMIT_SECONDS = 600  # the suite takes a few minutes, so this only catches a hung simulator


class BenchError(RuntimeError):
    pass


def declared_tests(module):
    """Names of the cocotb tests in a test module."""
    try:
        tree = ast.parse(Path(module).read_text())
    except (OSError, SyntaxError) as error:
        raise BenchError(f"cannot read the tests in {module}: {error}") from error
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb tests declared in {module}")
    return names


def failed_cases(results, expected):
    """Failed cases of a JUnit results file as (name, cause); an expected case that never reported fails."""
    path = Path(results)
    if not path.is_file():
        raise BenchError(f"no results file: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path}: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"results file {path} holds no test cases")
    causes = {}
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"test case without a name in {path}")
        causes.setdefault(name, None)
        for kind in ("failure", "error"):
            problem = case.find(kind)
            if problem is not None and causes[name] is None:
                message = (problem.get("message") or problem.text or kind).strip()
                causes[name] = message.splitlines()[0] if message else kind
    failed = [(name, cause) for name, cause in causes.items() if cause is not None]
    failed += [(name, "never reported") for name in expected if name not in causes]
    return failed


def count_failures(results, expected):
    return len(failed_cases(results, expected))


def failures_among(failed, names):
    """How many of the failed cases belong to names."""
    names = set(names)
    return sum(1 for name, _ in failed if name in names)


def read_reset_outputs(report):
    """Outputs that a reset test found unknown."""
    path = Path(report)
    if not path.is_file():
        raise BenchError(f"the reset test left no report: {path}")
    try:
        data = json.loads(path.read_text())
        value, outputs = data["reset_unknowns"], data["outputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable reset report {path}: {error}") from error
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BenchError(f"reset report {path} gives {value!r}")
    if not isinstance(outputs, list) or not all(isinstance(name, str) for name in outputs) \
            or len(set(outputs)) != value:
        raise BenchError(f"reset report {path} lists {outputs!r} for {value} unknown outputs")
    return set(outputs)


def read_reset_unknowns(report):
    return len(read_reset_outputs(report))


def main():
    start = time.monotonic()
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic"
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    report = build / "reset.json"
    state_report = build / "state_reset.json"
    for stale in (results, report, state_report):
        stale.unlink(missing_ok=True)

    # Build and run in a child so the simulator's output stays out of the figures
    with open(build / "runner.log", "w") as log:
        try:
            subprocess.run([sys.executable, str(TESTS / "run.py"), str(build)], cwd=ROOT, stdout=log,
                           stderr=subprocess.STDOUT, timeout=RUN_LIMIT_SECONDS, check=True)
        except subprocess.CalledProcessError as error:
            raise BenchError(f"Icarus or cocotb failed (exit {error.returncode}), see {build / 'runner.log'}") from error
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"the logic tests hung, see {build / 'runner.log'}") from error

    declared = {module: declared_tests(TESTS / f"{module}.py") for module in MODULES}
    expected = [name for module in MODULES for name in declared[module]]
    failed = failed_cases(results, expected)
    unknown = read_reset_outputs(report)

    # A state test that never ran is already a failed case, so only its findings count here
    if state_report.is_file():
        unknown |= read_reset_outputs(state_report)

    print(f"failures = {len(failed)}")
    print(f"unit_failures = {failures_among(failed, declared[UNIT_MODULE])}")
    print(f"reset_unknowns = {len(unknown)}")
    print(f"cases = {len(expected)}")
    print(f"misses = {len(failed)}")
    for name, cause in failed:
        print(f"miss {name}: {cause}")
    print(cpu.minutes_line())
    print(f"logic bench took {time.monotonic() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
