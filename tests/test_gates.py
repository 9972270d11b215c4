import io
import json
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


# POWER WINDOWS
WINDOWS = {"period_ps": 20000, "lock_cycle": 813, "track_cycles": 2000,
           "startup": [100200, 16360240], "track": [16360240, 56360240]}


def windows_file(tmp_path, **changes):
    path = tmp_path / "logic.windows.json"
    path.write_text(json.dumps({**WINDOWS, **changes}))
    return path


def test_windows_known_answer(tmp_path):
    windows = gates.read_windows(windows_file(tmp_path))
    assert windows["startup"] == (100200, 16360240)
    assert windows["track"] == (16360240, 56360240)
    assert windows["lock_cycle"] == 813


@pytest.mark.parametrize("changes", [
    {"track": [16360240, 56340240]},                              # 1,999 cycles of track
    {"track_cycles": 1000, "track": [16360240, 36360240]},        # not the bench's 2,000
    {"startup": [16360240, 100200]},                              # start-up window reversed
    {"startup": [100200, 16340240]},                              # a gap between the windows
    {"lock_cycle": 400},                                          # start-up longer than its cycles
    {"track": [16360240]},
    {"period_ps": "20 ns"},
])
def test_inconsistent_windows_fail(tmp_path, changes):
    with pytest.raises(BenchError):
        gates.read_windows(windows_file(tmp_path, **changes))


def test_missing_or_garbled_windows_fail(tmp_path):
    with pytest.raises(BenchError):
        gates.read_windows(tmp_path / "absent.json")
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(WINDOWS)[:40])
    with pytest.raises(BenchError):
        gates.read_windows(path)


# A dump of two variables: a toggles at 20, 30, 40 and 60 ns, v changes at 30 and 50 ns
DUMP = """$date today $end
$timescale 1ps $end
$scope module baftune_logic $end
$var wire 1 ! a $end
$var wire 2 " v [1:0] $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#0
$dumpvars
0!
b00 "
$end
#20000
1!
#30000
0!
b01 "
#40000
1!
#50000
b11 "
#60000
0!
#70000
1!
"""
HEADER = DUMP[:DUMP.index("$comment")]


def test_split_known_answer(tmp_path):
    """Start-up from 10 to 40 ns takes three changes of a and one of v; track from 40 to 60 ns one of each."""
    source = tmp_path / "logic.vcd"
    source.write_text(DUMP)
    files = gates.split_vcd(source, {"startup": (10000, 40000), "track": (40000, 60000)}, tmp_path)
    assert files == {"startup": tmp_path / "startup.vcd", "track": tmp_path / "track.vcd"}
    assert files["startup"].read_text() == HEADER + (
        "#10000\n$dumpvars\n0!\nb00 \"\n$end\n#20000\n1!\n#30000\n0!\nb01 \"\n#40000\n1!\n")
    assert files["track"].read_text() == HEADER + "#40000\n$dumpvars\n1!\nb01 \"\n$end\n#50000\nb11 \"\n#60000\n0!\n"


def test_split_closes_a_window_between_changes(tmp_path):
    """A window that ends between two changes gets its end as its last time."""
    source = tmp_path / "logic.vcd"
    source.write_text(DUMP)
    files = gates.split_vcd(source, {"track": (41000, 45000)}, tmp_path)
    assert files["track"].read_text() == HEADER + "#41000\n$dumpvars\n1!\nb01 \"\n$end\n#45000\n"


def test_split_counts_ticks_of_the_dump(tmp_path):
    """The same dump in ns: the windows stay in ps."""
    source = tmp_path / "logic.vcd"
    text = DUMP.replace("1ps", "1ns")
    for time in (20000, 30000, 40000, 50000, 60000, 70000):
        text = text.replace(f"#{time}\n", f"#{time // 1000}\n")
    source.write_text(text)
    files = gates.split_vcd(source, {"track": (40000, 60000)}, tmp_path)
    assert files["track"].read_text().endswith("#40\n$dumpvars\n1!\nb01 \"\n$end\n#50\nb11 \"\n#60\n0!\n")
    with pytest.raises(BenchError):
        gates.split_vcd(source, {"track": (40500, 60000)}, tmp_path)


@pytest.mark.parametrize("windows", [
    {"track": (40000, 70000)},      # the dump ends at the window's end
    {"track": (40000, 90000)},      # past the dump
    {"track": (60000, 40000)},      # reversed
    {"track": (-10000, 40000)},     # before the dump
])
def test_windows_outside_the_dump_fail(tmp_path, windows):
    source = tmp_path / "logic.vcd"
    source.write_text(DUMP)
    with pytest.raises(BenchError):
        gates.split_vcd(source, windows, tmp_path)


@pytest.mark.parametrize("garble", [
    ("#50000\n", "#10000\n"),               # time runs back
    ("b11 \"\n", "b11 ?\n"),                # change of no variable
    ("$enddefinitions $end\n", ""),         # no end of the header
    ("$timescale 1ps $end\n", ""),          # no timescale
    ("0!\n#70000", "!0\n#70000"),           # unread token
    ("#30000\n", "#3e4\n"),                 # unread time
])
def test_garbled_dump_fails(tmp_path, garble):
    source = tmp_path / "logic.vcd"
    source.write_text(DUMP.replace(*garble))
    with pytest.raises(BenchError):
        gates.split_vcd(source, {"track": (40000, 60000)}, tmp_path)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(BenchError, match="no VCD"):
        gates.split_vcd(tmp_path / "logic.vcd", {"track": (40000, 60000)}, tmp_path)


def fake_power_run(monkeypatch, message=None, dump=DUMP, windows=None):
    """Stands in for run.py's power run: leaves its results, VCD and record of windows."""
    commands = []

    def run(command, **options):
        commands.append(command)
        folder = Path(command[2])
        (folder / "results.xml").write_text(results((gates.POWER_CASE, message)))
        if dump is not None:
            Path(command[command.index("--vcd") + 1]).write_text(dump)
        record = windows or {**WINDOWS, "period_ps": 10000, "lock_cycle": 1, "track_cycles": 2,
                             "startup": [10000, 30000], "track": [30000, 50000]}
        (folder / "logic.windows.json").write_text(json.dumps(record))
    monkeypatch.setattr(gates.subprocess, "run", run)
    return commands


def test_power_run_cuts_its_windows(tmp_path, monkeypatch, netlist):
    monkeypatch.setattr(gates, "TRACK_CYCLES", 2)
    commands = fake_power_run(monkeypatch)
    files, windows = gates.power_windows(netlist, tmp_path / "power")
    assert commands[0][3:6] == [gates.POWER_CASE, "--vcd", str(tmp_path / "power" / "logic.vcd")]
    assert windows["startup"] == (10000, 30000) and windows["track"] == (30000, 50000)
    assert files["startup"].read_text().endswith("#10000\n$dumpvars\n0!\nb00 \"\n$end\n#20000\n1!\n#30000\n0!\nb01 \"\n")
    assert files["track"].read_text().endswith("#30000\n$dumpvars\n0!\nb01 \"\n$end\n#40000\n1!\n#50000\nb11 \"\n")


def test_power_run_with_a_failed_case_fails(tmp_path, monkeypatch, netlist):
    monkeypatch.setattr(gates, "TRACK_CYCLES", 2)
    fake_power_run(monkeypatch, message="lock dropped at cycle 900 of the track window")
    with pytest.raises(BenchError, match="lock dropped"):
        gates.power_windows(netlist, tmp_path / "power")


def test_power_run_without_its_vcd_fails(tmp_path, monkeypatch, netlist):
    monkeypatch.setattr(gates, "TRACK_CYCLES", 2)
    fake_power_run(monkeypatch, dump=None)
    with pytest.raises(BenchError, match="no VCD"):
        gates.power_windows(netlist, tmp_path / "power")


def test_real_power_run_of_an_unreset_flop_fails(tmp_path, netlist):
    with pytest.raises(BenchError, match="power run's case failed"):
        gates.power_windows(netlist, tmp_path / "power")
