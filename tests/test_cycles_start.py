import importlib.util

from baftune.spice import ROOT

spec = importlib.util.spec_from_file_location("cycles_bench", ROOT / "benches" / "cycles.py")
cycles = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cycles)

HELD = """.ic v(vdd)=1.2
.ic v(xbias.n1)=0.7
.ic v(ibias)=0.72
.ic v(xdco.xcore.r1p)=0.780 v(xdco.xcore.r1n)=0.180
.model start_hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vstart_hold start_hold 0 pwl(0 1 2.0n 1 2.1n 0)
vstart0 start0 0 0.7
sstart0 xbias.n1 start0 start_hold 0 start_hold
vstart1 start1 0 0.72
sstart1 ibias start1 start_hold 0 start_hold"""


def test_held_start_moves_every_tuning_node_into_the_top():
    lines = cycles.top_start(HELD).splitlines()
    assert lines[0] == ".ic v(vdd)=1.2"
    assert lines[1] == ".ic v(xtop.xbias.n1)=0.7"
    assert lines[2] == ".ic v(xtop.ibias)=0.72"
    assert lines[3] == ".ic v(xtop.xdco.xcore.r1p)=0.780 v(xtop.xdco.xcore.r1n)=0.180"
    assert lines[7] == "sstart0 xtop.xbias.n1 start0 start_hold 0 start_hold"
    assert lines[9] == "sstart1 xtop.ibias start1 start_hold 0 start_hold"


def test_hold_sources_stay_at_the_top():
    lines = cycles.top_start(HELD).splitlines()
    assert lines[4:7] == HELD.splitlines()[4:7]
    assert lines[8] == "vstart1 start1 0 0.72"
