import pytest

from scripts import reduce_parallel as reduction

HEAD = "* dco, extracted by Magic\n.subckt dco vdd vss a b c\n"
TAIL = "C0 a vss 1.5f\nX9 a b cap_cmim l=5u w=5u\n.ends\n"
UNIT = "sg13_lv_pmos ad=62.5f pd=0.74u as=62.5f ps=0.74u w=0.25u l=1u pre_layout=0"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X") and "cap_cmim" not in line]


def test_three_parallel_merge():
    netlist = HEAD + "".join(f"X{k} a c vdd vdd {UNIT}\n" for k in range(3)) + TAIL
    reduced, before, after = reduction.reduce(netlist)
    assert (before, after) == (3, 1)
    assert devices(reduced) == [f"X0 a c vdd vdd {UNIT} m=3"]
    assert reduced.replace(reduction.NOTE + "\n", "").replace(f"X0 a c vdd vdd {UNIT} m=3\n", "") == HEAD + TAIL


def test_unequal_sizes_stay_apart():
    wider = UNIT.replace("w=0.25u", "w=0.5u")
    netlist = HEAD + f"X0 a c vdd vdd {UNIT}\nX1 a c vdd vdd {wider}\n" + TAIL
    reduced, before, after = reduction.reduce(netlist)
    assert (before, after) == (2, 2)
    assert devices(reduced) == [f"X0 a c vdd vdd {UNIT}", f"X1 a c vdd vdd {wider}"]


def test_one_net_different_stays_apart():
    netlist = HEAD + f"X0 a c vdd vdd {UNIT}\nX1 a c vdd vdd {UNIT}\nX2 b c vdd vdd {UNIT}\n" + TAIL
    reduced, before, after = reduction.reduce(netlist)
    assert (before, after) == (3, 2)
    assert devices(reduced) == [f"X0 a c vdd vdd {UNIT} m=2", f"X2 b c vdd vdd {UNIT}"]


def test_drain_and_source_swapped_merge():
    edge = UNIT.replace("as=62.5f", "as=0.1075p")
    edge_swapped = UNIT.replace("ad=62.5f", "ad=0.1075p")
    netlist = HEAD + f"X0 a c vdd vdd {edge}\nX1 vdd c a vdd {edge_swapped}\nX2 vdd c a vdd {edge}\n" + TAIL
    reduced, before, after = reduction.reduce(netlist)
    assert (before, after) == (3, 2)
    assert devices(reduced) == [f"X0 a c vdd vdd {edge} m=2", f"X2 vdd c a vdd {edge}"]


def test_existing_multiplier_adds_and_continuation_joins():
    netlist = HEAD + f"X0 a c vdd vdd {UNIT} m=2\nX1 a c vdd vdd\n+ {UNIT}\n" + TAIL
    reduced, before, after = reduction.reduce(netlist)
    assert (before, after) == (3, 1)
    assert devices(reduced) == [f"X0 a c vdd vdd {UNIT} m=3"]


def test_lone_device_kept_exactly():
    netlist = HEAD + f"X0 a c vdd vdd\n+ {UNIT}\n" + TAIL
    reduced, _, _ = reduction.reduce(netlist)
    assert f"X0 a c vdd vdd\n+ {UNIT}\n" in reduced


@pytest.mark.parametrize("netlist", [
    "",
    HEAD + TAIL,
    HEAD + f"X0 a c vdd {UNIT}\n" + TAIL,
    HEAD + f"X0 a c vdd vdd {UNIT} w=\n" + TAIL,
    HEAD + f"X0 a c vdd vdd {UNIT} m=1.5\n" + TAIL,
    f"X0 a c vdd vdd {UNIT}\n" + TAIL,
    "+ w=1u\n" + HEAD + TAIL,
])
def test_garbled_or_empty_fails(netlist):
    with pytest.raises(reduction.NetlistError):
        reduction.reduce(netlist)
