import ast
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
RUN_LIMIT_SECONDS = 900  # the whole suite takes seconds, so this only catches a hung simulator


class BenchError(RuntimeError):
    pass


def declared_tests(module):
    """Names of the cocotb tests in a test module."""
    tree = ast.parse(Path(module).read_text())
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


def count_failures(results, expected):
    """Failed test cases in a JUnit results file; an expected test that never reported counts as failed."""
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
    outcome = {}
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"test case without a name in {path}")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = outcome.get(name, False) or failed
    missing = [name for name in expected if name not in outcome]
    return sum(outcome.values()) + len(missing)


def read_reset_unknowns(report):
    path = Path(report)
    if not path.is_file():
        raise BenchError(f"the reset test left no report: {path}")
    try:
        value = json.loads(path.read_text())["reset_unknowns"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable reset report {path}: {error}") from error
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BenchError(f"reset report {path} gives {value!r}")
    return value


def main():
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic"
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    report = build / "reset.json"
    for stale in (results, report):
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

    failures = count_failures(results, declared_tests(TESTS / "logic_tests.py"))
    unknowns = read_reset_unknowns(report)
    print(f"unit_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
