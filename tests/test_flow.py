from pathlib import Path

import pytest

from benches import flow
from benches.logic import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# DETAILED ROUTING
def test_route_report_counts_each_violation():
    assert flow.route_drc_count(CASES / "route_drc_three.rpt") == 3


def test_empty_route_report_is_clean():
    assert flow.route_drc_count(CASES / "route_drc_clean.rpt") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow.BenchError):
        flow.route_drc_count(CASES / "route_drc_garbled.rpt")


def test_missing_route_report_fails():
    with pytest.raises(flow.BenchError):
        flow.route_drc_count(CASES / "absent.rpt")


# ANTENNAS
def test_antennas_take_the_last_check():
    assert flow.antenna_count(CASES / "route_antennas.log") == 3


def test_log_without_antenna_check_fails():
    with pytest.raises(flow.BenchError):
        flow.antenna_count(CASES / "route_no_antennas.log")


# CORNER TIMING
def test_slow_corner_known_answer():
    found = flow.read_corner_report(CASES / "sta_slow.rpt")
    assert found["corner"] == "slow"
    assert found["setup"] == pytest.approx(-0.125)
    assert found["hold"] == pytest.approx(0.018)
    assert found["power"] == pytest.approx(6.002e-3)


def test_fast_corner_known_answer():
    found = flow.read_corner_report(CASES / "sta_fast.rpt")
    assert found["corner"] == "fast"
    assert found["setup"] == pytest.approx(1.05)
    assert found["hold"] == pytest.approx(0.062)


def test_worst_group_in_either_order():
    lines = ["ckr   0.5000", "ck4  -0.2000"]
    assert flow.worst_group_slack(lines, "case") == pytest.approx(-0.2)
    assert flow.worst_group_slack(lines[::-1], "case") == pytest.approx(-0.2)


@pytest.mark.parametrize("name", ["sta_no_hold.rpt", "sta_garbled.rpt", "sta_no_power.rpt", "absent.rpt"])
def test_incomplete_corner_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.read_corner_report(CASES / name)


# DESIGN SIZE
def test_design_size_known_answer():
    size = flow.read_design_size(CASES / "metrics.json")
    assert size == {"cells": 38114, "area": pytest.approx(391870.25), "utilisation": pytest.approx(0.5348)}


@pytest.mark.parametrize("name", ["metrics_no_area.json", "metrics_truncated.json", "absent.json"])
def test_incomplete_metrics_fail(name):
    with pytest.raises(flow.BenchError):
        flow.read_design_size(CASES / name)


# FLOW RUNS
def test_a_finished_run_of_the_same_inputs_is_taken_and_a_changed_input_runs_again(tmp_path, monkeypatch):
    rtl, flow_folder = tmp_path / "rtl", tmp_path / "flow"
    rtl.mkdir()
    flow_folder.mkdir()
    (rtl / "top.sv").write_text("module top; endmodule\n")
    (flow_folder / "config.mk").write_text("export DESIGN_NAME = top\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "FLOW", flow_folder)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    runs = []

    def run(command, **options):
        runs.append(command)
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(flow.subprocess, "run", run)
    work = tmp_path / "build" / "flow"
    assert flow.run_flow(work) is True
    assert flow.run_flow(work) is False
    assert [command[-1] for command in runs] == ["cts", "finish"]
    (rtl / "top.sv").write_text("module top; wire a; endmodule\n")
    assert flow.run_flow(work) is True
    assert [command[-1] for command in runs] == ["cts", "finish", "cts", "finish"]


def test_a_failed_flow_leaves_no_digest_and_fails(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "flow").mkdir()
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "FLOW", tmp_path / "flow")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setattr(flow.subprocess, "run", lambda command, **options: type("Done", (), {"returncode": 2})())
    work = tmp_path / "build" / "flow"
    with pytest.raises(flow.BenchError, match="the flow failed"):
        flow.run_flow(work)
    assert not (work / "inputs.sha256").exists()


def test_flow_threads_default_and_set(monkeypatch):
    monkeypatch.delenv("FLOW_CORES", raising=False)
    assert flow.flow_cores() == 4
    monkeypatch.setenv("FLOW_CORES", "8")
    assert flow.flow_cores() == 8


@pytest.mark.parametrize("text", ["0", "", "four", "-2", "2.5"])
def test_bad_flow_threads_fail(monkeypatch, text):
    monkeypatch.setenv("FLOW_CORES", text)
    with pytest.raises(BenchError):
        flow.flow_cores()


def test_only_the_routing_runs_at_the_lower_priority(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "flow").mkdir()
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "FLOW", tmp_path / "flow")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setenv("FLOW_ROUTE_NICE", "10")
    runs = []
    monkeypatch.setattr(flow.subprocess, "run",
                        lambda command, **options: runs.append(command) or type("Done", (), {"returncode": 0})())
    flow.run_flow(tmp_path / "build" / "flow")
    assert runs[0][0] == "make" and runs[0][-1] == "cts"
    assert runs[1][:3] == ["nice", "-n", "10"] and runs[1][-1] == "finish"


def test_route_niceness_default_and_set(monkeypatch):
    monkeypatch.delenv("FLOW_ROUTE_NICE", raising=False)
    assert flow.route_niceness() == 0
    monkeypatch.setenv("FLOW_ROUTE_NICE", "19")
    assert flow.route_niceness() == 19


@pytest.mark.parametrize("text", ["20", "", "low", "-5", "1.5"])
def test_bad_route_niceness_fails(monkeypatch, text):
    monkeypatch.setenv("FLOW_ROUTE_NICE", text)
    with pytest.raises(BenchError):
        flow.route_niceness()
