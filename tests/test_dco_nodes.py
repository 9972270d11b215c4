import re

import pytest

from baftune import spice
from flat_dco import ROOT, flat_dco
from model import characterise as model_runs
from model import phase_noise as pn

SCHEMATIC = ROOT / "circuits" / "dco.sp"
RING = ("r1p", "r1n", "r2p", "r2n", "r3p", "r3n")


@pytest.fixture
def flat(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(flat_dco())
    return path


def test_schematic_names_keep_the_hierarchy():
    assert spice.dco_view(SCHEMATIC) == "schematic"
    assert spice.dco_vt(SCHEMATIC) == "xdco.vt"
    assert spice.dco_node(SCHEMATIC, "xcore.r1p") == "xdco.xcore.r1p"
    assert spice.dco_node(SCHEMATIC, "xcore.xa3n.x", instance="xtop.xdco") == "xtop.xdco.xcore.xa3n.x"
    assert spice.dco_dac_prefix(SCHEMATIC) == "xdco.xdac."


def test_extracted_names_are_flat(flat):
    assert spice.dco_view(flat) == "extracted"
    assert spice.dco_vt(flat) == "xdco.vt"
    assert spice.dco_node(flat, "xcore.r2n") == "xdco.xcore_r2n"
    assert spice.dco_node(flat, "xcore.xa1p.x", instance="") == "xcore_xa1p_x"
    assert spice.dco_dac_prefix(flat) == "xdco.xdac_"


def test_vt_named_after_the_dac_is_found(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(re.sub(r"(?m)(?<= )vt(?= |$)", "xdac_vt", flat_dco()))
    assert spice.dco_vt(path) == "xdco.xdac_vt"


@pytest.mark.parametrize("node", ["xcore.r9p", "xcore.xa1p.y", "xbogus.vt"])
def test_a_missing_node_fails_on_both_views(flat, node):
    for netlist in (SCHEMATIC, flat):
        with pytest.raises(spice.SimulationError, match="no node"):
            spice.dco_node(netlist, node)


def test_a_netlist_without_one_dco_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias vdd vss ibias\n.ends bias\n")
    with pytest.raises(spice.SimulationError):
        spice.dco_view(path)
    path.write_text(flat_dco() + flat_dco())
    with pytest.raises(spice.SimulationError):
        spice.dco_view(path)


def test_the_fine_dac_is_cut_from_the_flat_dco(flat, tmp_path):
    assert spice.fine_dac(SCHEMATIC, tmp_path) == ("", "fine_dac")
    include, name = spice.fine_dac(flat, tmp_path)
    ports, body = spice.subcircuit((tmp_path / "dco_fine_dac.spice").read_text(), name)
    assert include == f'.include "{tmp_path / "dco_fine_dac.spice"}"'
    assert ports == ["vdd", "vss", "ibias", "f8", "f7", "f6", "f5", "f4", "f3", "f2", "f1", "f0", "vt"]
    assert len(body) == 3 + 9 * 5
    assert not any(w.startswith("xcore_") or w in ("vc", "ckv", "ckvb") for words in body for w in words)


def test_the_fine_dac_fails_on_other_ports(tmp_path):
    path = tmp_path / "dco.spice"
    path.write_text(flat_dco().replace(" ckv ckvb", " ckvb ckv", 1))
    with pytest.raises(spice.SimulationError, match="ports"):
        spice.fine_dac(path, tmp_path)


def test_the_probe_adds_the_ring_and_vt_on_both_views(flat, tmp_path):
    for netlist, ring in ((SCHEMATIC, list(RING)), (flat, [f"xcore_{node}" for node in RING])):
        text = pn.probe_dco(netlist, tmp_path).read_text()
        ports, body = spice.subcircuit(text, "dco_probe")
        assert ports[-7:] == ring + ["vt"]
        assert ports[:15] == spice.subcircuit(netlist.read_text(), "dco")[0]
    core_ports, _ = spice.subcircuit(pn.probe_dco(SCHEMATIC, tmp_path).read_text(), "dco_core_probe")
    assert core_ports[-6:] == list(RING)


def test_tuning_point_keeps_the_dac_and_leaves_the_ring(monkeypatch, tmp_path, flat):
    log = "\n".join(["ibias = 6.1e-01", "vc = 4.2e-01", "xbias.ngate = 5.0e-01", "xdco.vt = 6.3e-01",
                     "xdco.xdac_source8 = 9.0e-01", "xdco.xcore_r1p = 4.0e-01", "xdco.xcore_xa1p_x = 6.0e-01",
                     "xdco.xdac_xr#body = 1.0e+00"])
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, minutes=30: log)
    found = model_runs.loop_runs.tuning_point({"netlist": str(flat), "header": "", "vdd": 1.2}, tmp_path, 64, 256)
    assert found == {"ibias": 0.61, "vc": 0.42, "xbias.ngate": 0.5, "xdco.vt": 0.63, "xdco.xdac_source8": 0.9}
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, minutes=30: log.replace("xdco.vt", "xdco.vx"))
    with pytest.raises(Exception, match="no operating point"):
        model_runs.loop_runs.tuning_point({"netlist": str(flat), "header": "", "vdd": 1.2}, tmp_path, 64, 256)


def test_pushed_start_holds_each_tuning_node_and_pushes_the_ring(monkeypatch, tmp_path, flat):
    point = {"ibias": 0.61, "vc": 0.42, "xdco.vt": 0.63}
    monkeypatch.setattr(model_runs.loop_runs, "tuning_point", lambda corner, folder, coarse, fine: point)
    lines = model_runs.loop_runs.pushed_start({"netlist": str(flat), "header": "", "vdd": 1.2}, tmp_path, 64, 256)
    assert ".ic v(vdd)=1.2" in lines
    assert ".ic v(xdco.xcore_r1p)=0.780 v(xdco.xcore_r1n)=0.180" in lines
    held = dict(re.findall(r"(?m)^sstart\d+ (\S+) (start\d+) start_hold 0 start_hold$", lines))
    assert sorted(held) == sorted(point)
    for node, source in held.items():
        assert re.search(rf"(?m)^v{source} {source} 0 {point[node]}$", lines)
    opening = re.search(r"(?m)^vstart_hold start_hold 0 pwl\(0 1 ([\d.]+)n 1 ([\d.]+)n 0\)$", lines)
    assert float(opening[1]) == model_runs.loop_runs.HOLD_NS < float(opening[2])


def test_pushed_start_takes_a_given_point_without_a_second_run(monkeypatch, tmp_path, flat):
    def run_again(*args):
        raise AssertionError("tuning_point ran although the point was given")

    monkeypatch.setattr(model_runs.loop_runs, "tuning_point", run_again)
    lines = model_runs.loop_runs.pushed_start({"netlist": str(flat), "header": "", "vdd": 1.2}, tmp_path, 64, 256,
                                              point={"xdco.vt": 0.63})
    assert ".ic v(xdco.vt)=0.63" in lines
    assert re.search(r"(?m)^sstart0 xdco\.vt start0 start_hold 0 start_hold$", lines)
