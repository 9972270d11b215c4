import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="alpha" classname="logic_tests" file="logic_tests.py" lineno="1" time="0.1" sim_time_ns="10" />
    <testcase name="beta" classname="logic_tests" file="logic_tests.py" lineno="2" time="0.1" sim_time_ns="10">
      <failure message="assert 1 == 2" />
    </testcase>
    <testcase name="gamma" classname="logic_tests" file="logic_tests.py" lineno="3" time="0.1" sim_time_ns="10">
      <error message="crash" />
    </testcase>
  </testsuite>
</testsuites>
"""


# FAILURE COUNT
def test_failures_and_errors_count(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS)
    assert bench.count_failures(results, ["alpha", "beta", "gamma"]) == 2
    assert bench.count_failures(results, ["gamma", "beta", "alpha"]) == 2


def test_passing_results_count_zero(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS.replace('<failure message="assert 1 == 2" />', "").replace('<error message="crash" />', ""))
    assert bench.count_failures(results, ["alpha", "beta", "gamma"]) == 0


def test_failed_cases_give_names_and_causes(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS)
    assert bench.failed_cases(results, ["alpha", "beta", "gamma", "delta"]) == [
        ("beta", "assert 1 == 2"), ("gamma", "crash"), ("delta", "never reported")]


def test_case_reported_twice_fails_once(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS.replace('name="alpha"', 'name="beta"'))
    assert bench.failed_cases(results, ["beta", "gamma"]) == [("beta", "assert 1 == 2"), ("gamma", "crash")]


def test_test_that_never_reported_fails(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS)
    assert bench.count_failures(results, ["alpha", "beta", "gamma", "delta"]) == 3


def test_missing_results_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.count_failures(tmp_path / "results.xml", ["alpha"])


def test_garbled_results_fail(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS[: len(RESULTS) // 2])
    with pytest.raises(bench.BenchError):
        bench.count_failures(results, ["alpha"])
    results.write_text("<testsuites></testsuites>")
    with pytest.raises(bench.BenchError):
        bench.count_failures(results, ["alpha"])


# RESET REPORT
def test_reset_report_is_read(tmp_path):
    report = tmp_path / "reset.json"
    report.write_text(json.dumps({"reset_unknowns": 3, "outputs": ["fine", "lock", "sel5"]}))
    assert bench.read_reset_unknowns(report) == 3
    assert bench.read_reset_outputs(report) == {"fine", "lock", "sel5"}
    report.write_text(json.dumps({"reset_unknowns": 0, "outputs": [], "states": [0, 4, 7]}))
    assert bench.read_reset_unknowns(report) == 0


@pytest.mark.parametrize("text", ["", "{", '{"outputs": []}', '{"reset_unknowns": "none", "outputs": []}',
                                  '{"reset_unknowns": -1, "outputs": []}', '{"reset_unknowns": true, "outputs": []}',
                                  "[]", '{"reset_unknowns": 0}', '{"reset_unknowns": 1, "outputs": []}',
                                  '{"reset_unknowns": 0, "outputs": ["fine"]}', '{"reset_unknowns": 1, "outputs": [3]}',
                                  '{"reset_unknowns": 2, "outputs": ["fine", "fine"]}'])
def test_garbled_reset_report_fails(tmp_path, text):
    report = tmp_path / "reset.json"
    report.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_reset_unknowns(report)


def test_missing_reset_report_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_reset_unknowns(tmp_path / "reset.json")


# DECLARED TESTS
def test_declared_tests_found(tmp_path):
    module = tmp_path / "module.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "@cocotb.test\nasync def second(dut):\n    pass\n\nasync def helper(dut):\n    pass\n")
    assert bench.declared_tests(module) == ["first", "second"]


def test_module_without_tests_fails(tmp_path):
    module = tmp_path / "module.py"
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(bench.BenchError):
        bench.declared_tests(module)


def test_unreadable_module_fails(tmp_path):
    module = tmp_path / "module.py"
    module.write_text("async def broken(:\n")
    with pytest.raises(bench.BenchError):
        bench.declared_tests(module)
    with pytest.raises(bench.BenchError):
        bench.declared_tests(tmp_path / "absent.py")


def test_project_suites_are_declared():
    names = [name for module in bench.MODULES for name in bench.declared_tests(ROOT / "tests" / "logic" / f"{module}.py")]
    assert names[0] == "reset_defines_every_output"
    assert len(names) == len(set(names)) >= 30
    for case in ("lock_from_reset_n20", "lock_from_reset_n16", "start_9ns_early_n20", "band_step_071_of_fine_range",
                 "near_integer_ratio_19ps_n16", "fine_gain_falling_1_7_times", "no_band_reaches_target_fast",
                 "too_few_valid_snapshots", "loss_of_lock_phase_jump_n20", "reset_in_every_state"):
        assert case in names


# FIGURES
def fake_runner(tmp_path, monkeypatch, results=RESULTS, reset=None, state=None):
    """Stands in for the simulator: writes the files that run.py would leave."""
    def run(command, **options):
        build = Path(command[-1])
        if results is not None:
            (build / "results.xml").write_text(results)
        if reset is not None:
            (build / "reset.json").write_text(json.dumps(reset))
        if state is not None:
            (build / "state_reset.json").write_text(json.dumps(state))
    monkeypatch.setattr(bench.subprocess, "run", run)
    monkeypatch.setattr(bench, "MODULES", ("suite",))
    monkeypatch.setattr(bench, "UNIT_MODULE", "suite")
    monkeypatch.setattr(bench, "TESTS", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    (tmp_path / "suite.py").write_text("".join(f"@cocotb.test()\nasync def {name}(dut):\n    pass\n"
                                               for name in ("alpha", "beta", "gamma", "delta")))


def test_figures_and_listed_misses_printed(tmp_path, monkeypatch, capsys):
    fake_runner(tmp_path, monkeypatch, reset={"reset_unknowns": 1, "outputs": ["fine"]},
                state={"reset_unknowns": 2, "outputs": ["fine", "lock"], "states": [0, 4]})
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[:5] == ["failures = 3", "unit_failures = 3", "reset_unknowns = 2", "cases = 4", "misses = 3"]
    assert lines[5:8] == ["miss beta: assert 1 == 2", "miss gamma: crash", "miss delta: never reported"]
    assert len(lines) == 9 and re.fullmatch(r"cpu_minutes = \d+\.\d", lines[8])


def test_unit_failures_counted_apart():
    failed = [("alpha", "x"), ("beta", "y"), ("gamma", "z")]
    assert bench.failures_among(failed, ["beta", "delta"]) == 1
    assert bench.failures_among(failed, ["gamma", "alpha", "beta"]) == 3
    assert bench.failures_among([], ["alpha"]) == 0


def test_state_report_may_be_missing(tmp_path, monkeypatch, capsys):
    fake_runner(tmp_path, monkeypatch, reset={"reset_unknowns": 0, "outputs": []})
    bench.main()
    assert "reset_unknowns = 0" in capsys.readouterr().out


def test_missing_power_up_report_fails(tmp_path, monkeypatch):
    fake_runner(tmp_path, monkeypatch, state={"reset_unknowns": 0, "outputs": [], "states": []})
    with pytest.raises(bench.BenchError):
        bench.main()


def test_missing_results_stop_the_bench(tmp_path, monkeypatch):
    fake_runner(tmp_path, monkeypatch, results=None, reset={"reset_unknowns": 0, "outputs": []})
    with pytest.raises(bench.BenchError):
        bench.main()
