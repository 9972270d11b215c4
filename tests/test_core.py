import pytest

from baftune.edges import MeasurementError
from benches import core

EXTRACTED = """\
* flat netlist of dco
.subckt dco vdd vss vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb
X0 xcore_r1p vc vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2
C0 xcore_r1p vss 2.0f
C1 xcore_r1n vss 2.5f
C2 xcore_r1p xcore_r1n 0.5f
C3 xcore_r2p vss 3f
C4 xcore_r2n vss
+ 3.0e-15
C5 xcore_r3p vss 1.5f $ wire
C6 xcore_r3n 0 c=3.25f
C7 xcore_r3p xcore_r3p 9f
C8 ckv vss 40f
.ends dco
"""


# VALUES

@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3FF", 3e-15), (".5p", 0.5e-12),
                                         ("1meg", 1e6), ("4", 4.0), ("-1.2e-3m", -1.2e-6)])
def test_spice_value_known(text, value):
    assert core.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.2.3f", "abc", "1,5f"])
def test_spice_value_garbled(text):
    with pytest.raises(MeasurementError):
        core.spice_value(text)


# RING CAPACITANCES

def test_ring_capacitances_known():
    names, totals = core.ring_capacitances(EXTRACTED)
    assert names["r1p"] == "xcore_r1p"
    expected = {"r1p": 2.5, "r1n": 3.0, "r2p": 3.0, "r2n": 3.0, "r3p": 1.5, "r3n": 3.25}
    for ring, femtofarads in expected.items():
        assert totals[ring] == pytest.approx(femtofarads * 1e-15)


def test_ring_capacitances_plain_names():
    names, totals = core.ring_capacitances(EXTRACTED.replace("xcore_", ""))
    assert names["r3n"] == "r3n"
    assert totals["r2n"] == pytest.approx(3e-15)


def test_ring_capacitances_missing_net():
    with pytest.raises(MeasurementError, match="r2p"):
        core.ring_capacitances(EXTRACTED.replace("xcore_r2p", "xcore_x2_outp"))


def test_ring_capacitances_ambiguous_net():
    with pytest.raises(MeasurementError, match="r1n"):
        core.ring_capacitances(EXTRACTED + "C9 r1n vss 1f\n")


def test_ring_capacitances_garbled_value():
    with pytest.raises(MeasurementError):
        core.ring_capacitances(EXTRACTED.replace("3.0e-15", "3.0e-x"))


def test_ring_capacitances_no_capacitors():
    with pytest.raises(MeasurementError):
        core.ring_capacitances(".subckt dco a b\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_ring_capacitances_missing_value():
    with pytest.raises(MeasurementError):
        core.ring_capacitances(EXTRACTED.replace("C3 xcore_r2p vss 3f", "C3 xcore_r2p vss"))


# SPREAD

def test_spread_known_both_orders():
    assert core.spread_pct([1.0, 1.1, 1.05]) == pytest.approx(10.0)
    assert core.spread_pct([1.1, 1.0, 1.05]) == pytest.approx(10.0)
    assert core.spread_pct([2.0, 2.0]) == pytest.approx(0.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, 0.0], [1.0, float("nan")], [-1.0, 1.0]])
def test_spread_garbled(values):
    with pytest.raises(MeasurementError):
        core.spread_pct(values)


# NETLIST KIND

def test_schematic_detected():
    schematic = ".subckt dco vdd vss vc vt\nXcore vdd vss vc vt ckv ckvb dco_core\n.ends dco\n"
    assert core.is_schematic(schematic)
    assert not core.is_schematic(EXTRACTED)


# TOP FREQUENCY

def test_top_frequency_follows_ring():
    assert core.top_frequency(1.1722e9, 1.1765e9) == pytest.approx(1.1722e9)
    assert core.top_frequency(2.0e9, 1.99e9) == pytest.approx(2.0e9)


@pytest.mark.parametrize("ring, clock", [(1.0e9, 0.5e9), (1.0e9, 2.0e9), (1.0e9, 1.03e9), (1.0e9, 0.97e9),
                                         (0.0, 1.0e9), (1.0e9, float("nan")), (-1.0e9, -1.0e9)])
def test_top_frequency_rejects(ring, clock):
    with pytest.raises(MeasurementError):
        core.top_frequency(ring, clock)
