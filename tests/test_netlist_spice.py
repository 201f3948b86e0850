from pathlib import Path

import pytest

from scripts.netlist_spice import NetlistError, convert

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CASE = (ROOT / "tests/cases/two_cells.v").read_text()


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("x") and "cparasitic" not in line]


def test_pins_follow_the_kit_order_with_supplies_last():
    lines = {words[-1]: words[1:-1] for words in instance_lines(convert(CASE, CELLS))}
    # kit order: sg13g2_nand2_1 Y A B VDD VSS, sg13g2_nor4_1 Y A B C D VDD VSS
    assert lines["sg13g2_nand2_1"] == ["ramp_run", "clk_logic", "start", "vdd", "vss"]
    assert lines["sg13g2_nor4_1"] == ["divider_en", "reset_n", "count_mode", "cmp", "ramp_run", "vdd", "vss"]


def test_aliases_merge_onto_the_port_names():
    text = convert(CASE, CELLS)
    header = text.splitlines()[0].split()
    assert header[:3] == [".subckt", "adc_ctrl", "clk_logic"]
    assert header[-2:] == ["vdd", "vss"]
    outputs = [words[1] for words in instance_lines(text)]
    assert {"done", "ramp_run", "code0", "code1", "code6"} <= set(outputs)
    assert "_0_" not in text and "_4_" not in text


def test_every_net_gets_a_wire_load():
    text = convert(CASE, CELLS)
    loads = [line.split()[1] for line in text.splitlines() if "cparasitic" in line]
    assert sorted(loads) == sorted(set(loads))
    assert {"clk_logic", "done", "ramp_run", "divider_en"} <= set(loads)


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not in the kit"):
        convert(CASE.replace("sg13g2_nor4_1", "sg13g2_nokit_1"), CELLS)
    with pytest.raises(NetlistError, match="unread"):
        convert(CASE.replace("sg13g2_nor4_1", "nokit_nor4_1"), CELLS)


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        convert(CASE.replace("endmodule", ""), CELLS)
    with pytest.raises(NetlistError, match="unread"):
        convert(CASE.replace("  wire _0_;", "  wire _0_;\n  always @(posedge clk_logic) x <= 1;"), CELLS)


def test_shorted_ports_fail():
    with pytest.raises(NetlistError, match="joined"):
        convert(CASE.replace("assign ramp_run = _0_;", "assign ramp_run = start;"), CELLS)
