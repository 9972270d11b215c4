import io
import shutil
import subprocess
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


# ROUTING TIME
def test_route_minutes_known_answer(tmp_path):
    """9.5 elapsed and CPU minutes of global routing, 67.5 elapsed and 160 CPU minutes of detailed routing."""
    assert flow.step_minutes(CASES / "route_logs" / "5_1_grt.log") == (pytest.approx(9.5), pytest.approx(9.5))
    assert flow.step_minutes(CASES / "route_logs" / "5_2_route.log") == (pytest.approx(67.5), pytest.approx(160.0))
    elapsed, cpu = flow.route_minutes(CASES / "route_logs")
    assert elapsed == pytest.approx(77.0)
    assert cpu == pytest.approx(169.5)


@pytest.mark.parametrize("name", ["route_no_time.log", "route_garbled_time.log", "route_two_times.log", "absent.log"])
def test_unread_step_time_fails(name):
    with pytest.raises(flow.BenchError):
        flow.step_minutes(CASES / name)


def test_route_minutes_need_both_logs(tmp_path):
    shutil.copy(CASES / "route_logs" / "5_1_grt.log", tmp_path)
    with pytest.raises(flow.BenchError):
        flow.route_minutes(tmp_path)


# LOGIC POWER
def test_power_report_known_answer():
    track = flow.read_power_report(CASES / "power_track.rpt", "track")
    assert track == {"window": "track", "annotated": 95210, "pins": 100000, "power": pytest.approx(3.206e-3)}
    startup = flow.read_power_report(CASES / "power_startup.rpt", "startup")
    assert startup == {"window": "startup", "annotated": 100000, "pins": 100012, "power": pytest.approx(4.498e-3)}


@pytest.mark.parametrize("name, window", [("power_track.rpt", "startup"), ("power_startup.rpt", "track")])
def test_power_report_of_the_other_window_fails(name, window):
    with pytest.raises(flow.BenchError, match="is for window"):
        flow.read_power_report(CASES / name, window)


@pytest.mark.parametrize("name", ["power_unannotated.rpt", "power_no_total.rpt", "power_garbled.rpt",
                                  "power_garbled_total.rpt", "power_ckr_period.rpt", "power_no_power.rpt",
                                  "absent.rpt"])
def test_incomplete_power_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.read_power_report(CASES / name, "track")


def fake_openstas(monkeypatch, answers):
    """Stands in for OpenSTA: writes the case report answers[window] for the window it is asked for."""
    windows = []

    def run(command, env=None, stdout=None, **options):
        windows.append(env["POWER_WINDOW"])
        stdout.write((CASES / answers[env["POWER_WINDOW"]]).read_text())
        return type("Done", (), {"returncode": 0})()
    monkeypatch.setattr(flow.subprocess, "run", run)
    return windows


@pytest.fixture
def vcds(tmp_path):
    files = {window: tmp_path / f"{window}.vcd" for window in ("startup", "track")}
    for path in files.values():
        path.write_text("$enddefinitions $end\n")
    return files


def test_each_window_takes_its_own_report(tmp_path, monkeypatch, vcds):
    windows = fake_openstas(monkeypatch, {"track": "power_track.rpt", "startup": "power_startup.rpt"})
    power = flow.logic_power(tmp_path, {}, vcds)
    assert sorted(windows) == ["startup", "track"]
    assert power["track"]["power"] == pytest.approx(3.206e-3)
    assert power["startup"]["power"] == pytest.approx(4.498e-3)
    report = io.StringIO()
    flow.print_power(power, {"lock_cycle": 813}, report)
    assert report.getvalue().splitlines() == [
        "logic_power_mw = 3.206", "logic_power_startup_mw = 4.498", "logic_power_annotated_pct = 95.2",
        "logic_power_lock_cycle = 813"]


def test_swapped_reports_fail(tmp_path, monkeypatch, vcds):
    fake_openstas(monkeypatch, {"track": "power_startup.rpt", "startup": "power_track.rpt"})
    with pytest.raises(flow.BenchError, match="is for window"):
        flow.logic_power(tmp_path, {}, vcds)


def test_missing_vcd_fails_before_opensta(tmp_path, monkeypatch, vcds):
    windows = fake_openstas(monkeypatch, {"track": "power_track.rpt", "startup": "power_startup.rpt"})
    vcds["startup"].unlink()
    with pytest.raises(flow.BenchError, match="no VCD"):
        flow.logic_power(tmp_path, {}, vcds)
    with pytest.raises(flow.BenchError, match="no VCD"):
        flow.logic_power(tmp_path, {}, {"track": vcds["track"]})
    assert "startup" not in windows


def test_failed_opensta_fails(tmp_path, monkeypatch, vcds):
    monkeypatch.setattr(flow.subprocess, "run", lambda command, **options: type("Done", (), {"returncode": 1})())
    with pytest.raises(flow.BenchError, match="OpenSTA failed"):
        flow.logic_power(tmp_path, {}, vcds)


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


# REAL OPENSTA SESSION
# One toggle flop on ckr with the logic's ports, so that the project's SDC applies as it stands
TOGGLE = """module baftune_logic (ckr, rst_n, ck4, tdc_q, tdc_up, tdc_dn, reg_we, reg_addr, reg_wdata, reg_rdata,
  coarse, fine, tdc_mode, sel5, lock);
  input ckr, rst_n, ck4, tdc_up, tdc_dn, reg_we;
  input [63:0] tdc_q;
  input [4:0] reg_addr;
  input [15:0] reg_wdata;
  output [15:0] reg_rdata;
  output [6:0] coarse;
  output [8:0] fine;
  output tdc_mode, sel5, lock;
  wire high, held, next;
  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_inv_1 flip (.A(held), .Y(next));
  sg13g2_dfrbpq_1 flop (.CLK(ckr), .D(next), .RESET_B(high), .Q(held));
{}endmodule
"""
# Ports other than ckr with their widths, each held at 0 in the VCD; the outputs follow the flop
QUIET = {"rst_n": 1, "ck4": 1, "tdc_up": 1, "tdc_dn": 1, "reg_we": 1, "tdc_q": 64, "reg_addr": 5, "reg_wdata": 16}
FOLLOWERS = {"reg_rdata": 16, "coarse": 7, "fine": 9, "tdc_mode": 1, "sel5": 1, "lock": 1}
# OpenSTA's reader takes no replication, so each output bit has its own assignment
TOGGLE = TOGGLE.format("".join(f"  assign {name}[{bit}] = held;\n" if width > 1 else f"  assign {name} = held;\n"
                               for name, width in FOLLOWERS.items() for bit in range(width)))


def toggle_vcd(period_ps, cycles):
    """A VCD of the toggle flop: ckr at period_ps, Q toggling on every rising edge."""
    lines = ["$timescale 1ps $end", "$scope module baftune_logic $end", "$var wire 1 ! ckr $end",
             "$var wire 1 q held $end", "$var wire 1 n next $end", "$var wire 1 h high $end"]
    codes = {}
    for index, (name, width) in enumerate({**QUIET, **FOLLOWERS}.items()):
        codes[name] = f"p{index}"
        bits = f" [{width - 1}:0]" if width > 1 else ""
        lines.append(f"$var wire {width} {codes[name]} {name}{bits} $end")
    lines += ["$scope module flop $end", "$var wire 1 ! CLK $end", "$var wire 1 n D $end",
              "$var wire 1 h RESET_B $end", "$var wire 1 q Q $end", "$upscope $end",
              "$scope module flip $end", "$var wire 1 q A $end", "$var wire 1 n Y $end", "$upscope $end",
              "$scope module tie $end", "$var wire 1 h L_HI $end", "$upscope $end",
              "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars", "0!", "0q", "1n", "1h"]
    lines += [f"b0 {codes[name]}" for name in {**QUIET, **FOLLOWERS}]
    lines.append("$end")
    for cycle in range(cycles):
        held = (cycle + 1) % 2
        lines += [f"#{cycle * period_ps + period_ps // 2}", "1!", f"{held}q", f"{1 - held}n"]
        lines += [f"b{str(held) * width} {codes[name]}" for name, width in FOLLOWERS.items()]
        lines += [f"#{(cycle + 1) * period_ps}", "0!"]
    return "\n".join(lines) + "\n"


def toggle_design(tmp_path):
    netlist = tmp_path / "toggle.v"
    netlist.write_text(TOGGLE)
    lef = flow.KIT_LIBS.parent / "lef"
    return {"POWER_NETLIST": str(netlist), "TECH_LEF": str(lef / "sg13g2_tech.lef"),
            "CELL_LEF": str(lef / "sg13g2_stdcell.lef")}


def test_real_session_reads_the_window_at_the_reference_clock(tmp_path):
    """The flop's output toggles on every edge of ckr at 50 MHz and drives the 35 output bits, each loaded with
    the SDC's 10 fF: 0.5 C V^2 a transition gives 12.6 uW, which the total must hold, with the cells' own
    energy (a third of that or so) on top. The track window is 200 cycles, the start-up 100 cycles at the same
    rate, so their power agrees within a percent."""
    design = toggle_design(tmp_path)
    vcds = {"track": tmp_path / "track.vcd", "startup": tmp_path / "startup.vcd"}
    vcds["track"].write_text(toggle_vcd(20000, 200))
    vcds["startup"].write_text(toggle_vcd(20000, 100))
    power = flow.logic_power(tmp_path, design, vcds)
    assert power["track"]["annotated"] == power["track"]["pins"]
    loads = 0.5 * 35 * 10e-15 * 1.2**2 * 50e6
    assert loads < power["track"]["power"] < 1.6 * loads
    assert power["startup"]["power"] == pytest.approx(power["track"]["power"], rel=0.01)


def test_real_session_at_half_the_reference_rate_fails(tmp_path):
    """A VCD whose ckr runs at 40 ns, as a time base off by two would give, against the SDC's 20 ns."""
    design = toggle_design(tmp_path)
    vcd = tmp_path / "track.vcd"
    vcd.write_text(toggle_vcd(40000, 100))
    with pytest.raises(flow.BenchError, match="reference clock"):
        flow.run_power(tmp_path, design, "track", vcd)


# 100 fF on the net from the inverter to the flop's D, which toggles on every edge of ckr
TOGGLE_SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "baftune_logic"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "none"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET next 100
*CONN
*I flip:Y O
*I flop:D I
*CAP
1 flip:Y 50
2 flop:D 50
*RES
1 flip:Y flop:D 10
*END
"""


def test_real_session_on_a_database_takes_the_parasitics(tmp_path):
    """The flow's path: the design from an OpenROAD database, then its SPEF. The SPEF's 100 fF switched at
    50 MHz adds 0.5 C V^2 f = 3.6 uW, within 5 % (the cells' own energy moves a little with the load)."""
    design = toggle_design(tmp_path)
    database = tmp_path / "toggle.odb"
    script = tmp_path / "database.tcl"
    script.write_text(f"read_lef {design['TECH_LEF']}\nread_lef {design['CELL_LEF']}\n"
                      f"read_verilog {design['POWER_NETLIST']}\nlink_design baftune_logic\nwrite_db {database}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    spef = tmp_path / "toggle.spef"
    spef.write_text(TOGGLE_SPEF)
    vcd = tmp_path / "track.vcd"
    vcd.write_text(toggle_vcd(20000, 200))
    bare = flow.run_power(tmp_path, {"FINAL_ODB": str(database)}, "track", vcd)
    routed = flow.run_power(tmp_path, {"FINAL_ODB": str(database), "FINAL_SPEF": str(spef)}, "track", vcd)
    assert routed["power"] - bare["power"] == pytest.approx(0.5 * 100e-15 * 1.2**2 * 50e6, rel=0.05)
