import io
import subprocess
from pathlib import Path

import pytest

from benches import gates
from benches.logic import BenchError

CASES = ("reset_defines_every_output", "lock_from_reset_n20", "lock_from_reset_n16")

PASSED = '<testcase name="{}" classname="tests" file="tests.py" lineno="1" time="0.1" sim_time_ns="10" />'
FAILED = ('<testcase name="{}" classname="tests" file="tests.py" lineno="1" time="0.1" sim_time_ns="10">'
          '<failure message="{}" /></testcase>')

# A netlist whose only flop has no reset, so every output stays unknown
UNRESET = """module baftune_logic (ckr, rst_n, ck4, tdc_q, tdc_up, tdc_dn, reg_we, reg_addr, reg_wdata, reg_rdata,
  coarse, fine, tdc_mode, sel5, lock);
  input ckr, rst_n, ck4, tdc_up, tdc_dn, reg_we;
  input [63:0] tdc_q;
  input [4:0] reg_addr;
  input [15:0] reg_wdata;
  output [15:0] reg_rdata;
  output [6:0] coarse;
  output [8:0] fine;
  output tdc_mode, sel5, lock;
  wire high, held;
  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbpq_1 flop (.CLK(ckr), .D(held), .RESET_B(high), .Q(held));
  assign reg_rdata = {16{held}};
  assign coarse = {7{held}};
  assign fine = {9{held}};
  assign tdc_mode = held;
  assign sel5 = held;
  assign lock = held;
endmodule
"""


def results(*cases):
    """A JUnit file from (name, failure message or None)."""
    body = "".join(PASSED.format(name) if message is None else FAILED.format(name, message)
                   for name, message in cases)
    return f'<?xml version="1.0" encoding="UTF-8"?><testsuites><testsuite name="all">{body}</testsuite></testsuites>'


def fake_simulator(monkeypatch, text=None, exit_code=0):
    """Stands in for run.py: leaves text as the results file and records the command."""
    commands = []

    def run(command, **options):
        commands.append(command)
        if exit_code:
            raise subprocess.CalledProcessError(exit_code, command)
        if text is not None:
            (Path(command[2]) / "results.xml").write_text(text)
    monkeypatch.setattr(gates.subprocess, "run", run)
    return commands


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text(UNRESET)
    return path


# FAILURE COUNT
def test_known_failure_counts_once(tmp_path, monkeypatch, netlist):
    fake_simulator(monkeypatch, results((CASES[0], None), (CASES[1], "no lock within 1000 cycles"), (CASES[2], None)))
    assert gates.gate_failures(netlist, tmp_path / "run") == 1
    fake_simulator(monkeypatch, results((CASES[0], "unknown after reset: ['fine']"), (CASES[1], None),
                                        (CASES[2], None)))
    assert gates.gate_failures(netlist, tmp_path / "run") == 1


def test_missing_case_counts_as_failed(tmp_path, monkeypatch, netlist):
    fake_simulator(monkeypatch, results((CASES[0], None), (CASES[2], None)))
    report = io.StringIO()
    assert gates.gate_failures(netlist, tmp_path / "run", report) == 1
    assert report.getvalue().splitlines() == [
        "gate_failures = 1", "gate_cases = 3", f"gate case {CASES[0]}: passed",
        f"gate miss {CASES[1]}: never reported", f"gate case {CASES[2]}: passed"]


def test_all_passed_counts_zero(tmp_path, monkeypatch, netlist):
    commands = fake_simulator(monkeypatch, results(*((name, None) for name in CASES)))
    assert gates.gate_failures(netlist, tmp_path / "run") == 0
    command = commands[0]
    assert command[3:6] == list(CASES)
    sources = [Path(command[index + 1]).name for index, word in enumerate(command) if word == "--source"]
    assert sources == ["6_final.v", "sg13g2_stdcell.v", "sg13g2_udp.v"]


def test_stale_results_are_not_read(tmp_path, monkeypatch, netlist):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "results.xml").write_text(results(*((name, None) for name in CASES)))
    fake_simulator(monkeypatch)
    with pytest.raises(BenchError):
        gates.gate_failures(netlist, tmp_path / "run")


def test_garbled_results_raise(tmp_path, monkeypatch, netlist):
    text = results(*((name, None) for name in CASES))
    fake_simulator(monkeypatch, text[: len(text) // 2])
    with pytest.raises(BenchError):
        gates.gate_failures(netlist, tmp_path / "run")


# INPUTS
def test_missing_netlist_raises(tmp_path, monkeypatch):
    commands = fake_simulator(monkeypatch, results(*((name, None) for name in CASES)))
    with pytest.raises(BenchError):
        gates.gate_failures(tmp_path / "6_final.v", tmp_path / "run")
    with pytest.raises(BenchError):
        gates.gate_failures([], tmp_path / "run")
    assert not commands


def test_missing_cell_models_raise(tmp_path, monkeypatch, netlist):
    fake_simulator(monkeypatch, results(*((name, None) for name in CASES)))
    with pytest.raises(BenchError):
        gates.gate_failures(netlist, tmp_path / "run", kit=tmp_path / "nokit")


def test_simulator_failure_raises(tmp_path, monkeypatch, netlist):
    fake_simulator(monkeypatch, exit_code=1)
    with pytest.raises(BenchError):
        gates.gate_failures(netlist, tmp_path / "run")


def test_undeclared_case_raises(tmp_path, monkeypatch, netlist):
    fake_simulator(monkeypatch, results(("lock_from_reset_n18", None)))
    with pytest.raises(BenchError):
        gates.gate_failures(netlist, tmp_path / "run", cases=["lock_from_reset_n18"])
    with pytest.raises(BenchError):
        gates.gate_failures(netlist, tmp_path / "run", cases=[])


def test_cases_keep_the_bench_order():
    assert gates.chosen_cases(list(reversed(CASES))) == list(CASES)
    assert gates.chosen_cases(None)[0] == CASES[0]


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(BenchError):
        gates.synthesise(tmp_path / "netlist.v", liberty=tmp_path / "nokit.lib")


# REAL RUN
def test_unreset_flop_fails_every_case(tmp_path, netlist):
    report = io.StringIO()
    assert gates.gate_failures(netlist, tmp_path / "run", report) == 3
    assert f"gate miss {CASES[0]}: unknown after reset" in report.getvalue()
