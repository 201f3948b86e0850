import pytest

from scripts.merge_parallel import NetlistError, merge

CASE = """* case
.subckt core a b vdd vss
X0 vdd g a vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X1 a g vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X2 vdd g a vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=8u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X4 a b vss rhigh l=35u w=0.5u
C0 a b 1e-15
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "sg13_" in line]


def test_parallel_devices_become_one_with_m():
    merged = devices(merge(CASE))
    assert len(merged) == 2
    pair = next(words for words in merged if "w=1u" in words)
    assert "m=2" in pair
    # source and drain swapped in X1: areas follow their terminals, and the totals hold
    params = dict(word.split("=") for word in pair[6:])
    assert float(params["as"]) + float(params["ad"]) == pytest.approx((0.34 + 0.34 + 0.34 + 0.5) / 2 * 1e-12)
    assert pair[1:5] == ["a", "g", "vdd", "vdd"]
    assert float(params["as"]) == pytest.approx(0.34e-12)
    assert float(params["ad"]) == pytest.approx(0.42e-12)


def test_other_width_stays_apart_and_dummy_goes():
    text = merge(CASE)
    assert any("w=2u" in words and "m=1" in words for words in devices(text))
    assert "X3" not in text
    assert "X4 a b vss rhigh" in text and "C0 a b 1e-15" in text
    assert text.rstrip().endswith(".ends core")


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        merge(CASE.replace(".ends core\n", ""))
    with pytest.raises(NetlistError):
        merge(CASE.replace("w=2u", "w=two"))
    with pytest.raises(NetlistError):
        merge(CASE.replace("X2 vdd g a vdd", "X2 vdd g a"))
