"""Tests of the finger merge of the extracted front end"""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("reduce_netlist", os.path.join(ROOT, "layout", "reduce_netlist.py"))
reduce_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_netlist)

NETLIST = """* tinv, extracted by Magic
.subckt tinv a y vdd vss
X1 vss a y vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 y y vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1.5u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X5 y a vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 a y 1e-15
.ends tinv
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if reduce_netlist.transistor(line)}


def test_parallel_fingers_become_one_device_with_their_junctions():
    print("merge: two fingers of one nmos, either way round")
    text, before, after, dropped = reduce_netlist.merge(NETLIST)
    assert (before, after, dropped) == (5, 3, 1)
    merged = reduce_netlist.transistor(devices(text)["X1"])
    assert merged["nets"] == ("vss", "a", "y", "vss")
    values = {key: reduce_netlist.number(value) for key, value in merged["parameters"].items()
              if key in ("w", "ng", "ad", "as", "pd", "ps")}
    assert values["w"] == pytest.approx(2e-6)
    assert values["ng"] == 2
    # vss carries 0.19p of the first finger and 0.19p of the second, y 0.34p of each
    assert values["ad"] == pytest.approx(0.38e-12)
    assert values["as"] == pytest.approx(0.68e-12)
    assert values["pd"] == pytest.approx(2.76e-6)
    assert values["ps"] == pytest.approx(5.36e-6)
    assert "pre_layout=0" in devices(text)["X1"]
    assert "Cw0 a y 1e-15" in text


def test_other_lengths_and_gates_stay_apart():
    print("merge: a longer device and a diode-connected one stay devices of their own")
    text, _, _, _ = reduce_netlist.merge(NETLIST)
    names = devices(text)
    assert set(names) == {"X1", "X3", "X5"}
    assert "l=1u" in names["X5"] and "ng=1" in names["X5"]
    # drain and source on one net keep their whole junction once
    pmos = reduce_netlist.transistor(names["X3"])["parameters"]
    assert reduce_netlist.number(pmos["ad"]) + reduce_netlist.number(pmos["as"]) == pytest.approx(1e-12)


def test_a_garbled_device_fails():
    print("merge: a transistor line with a missing net or width fails")
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.merge(".subckt t a\nX1 a b c sg13_lv_nmos w=1u l=0.13u\n.ends t\n")
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.merge(".subckt t a\nX1 a b c d sg13_lv_nmos l=0.13u\n.ends t\n")
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.number("1.0q")
