import re
from pathlib import Path

import pytest

from scripts.cdl_spice import CdlError, convert

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CASE = (ROOT / "tests/cases/flow/routed.cdl").read_text()


def instance_order():
    """adc_ctrl's nodes as circuit/ramp_adc.spice connects them, supplies last."""
    text = (ROOT / "circuit/ramp_adc.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("xctrl "))
    return line.split()[1:-1]


def lines(text):
    return {words[0]: words[1:] for words in (line.split() for line in text.splitlines()) if words}


def test_ports_follow_the_ramp_adc_instance():
    header = convert(CASE, CELLS).splitlines()[0].split()
    expected = instance_order()
    assert header[:2] == [".subckt", "adc_ctrl"]
    assert header[2:-2] == expected[:-2]
    assert header[-2:] == ["vdd", "vss"]


def test_cells_keep_the_kit_pin_order_with_plain_names():
    text = convert(CASE, CELLS)
    instances = lines(text)
    # sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
    assert instances["xcount_0___DFFE_PN0P_"] == ["count0", "_100_", "clk_core", "net1", "reset_n", "vdd", "vss", "sg13g2_dfrbp_1"]
    assert instances["xoutput11"] == ["code6", "count0", "vdd", "vss", "sg13g2_buf_1"]
    assert not re.search(r"[\\\[\]$]", text)


def test_fillers_stay_in():
    instances = lines(convert(CASE, CELLS))
    assert instances["xFILLER_0_0"] == ["vdd", "vss", "sg13g2_fill_2"]
    assert instances["xFILLER_0_4"] == ["vdd", "vss", "sg13g2_fill_1"]


def test_decap_fails():
    text = CASE.replace("sg13g2_fill_2", "sg13g2_decap_4")
    with pytest.raises(CdlError, match="decap"):
        convert(text, CELLS)


def test_missing_port_fails():
    with pytest.raises(CdlError, match="missing \\['reset_n'\\]"):
        convert(CASE.replace("ramp_run reset_n sample", "ramp_run sample"), CELLS)
    with pytest.raises(CdlError, match="reach no cell"):
        convert(CASE.replace("Xoutput3 hold_release net1", "Xoutput3 net9 net1"), CELLS)


def test_garbled_netlist_fails():
    with pytest.raises(CdlError, match="not in the kit"):
        convert(CASE.replace("sg13g2_nor4_1", "sg13g2_nokit_1"), CELLS)
    with pytest.raises(CdlError, match="nodes"):
        convert(CASE.replace("done count_mode cmp", "done cmp"), CELLS)
    with pytest.raises(CdlError, match="unread statement"):
        convert(CASE.replace("XFILLER_0_4", "R1 a b 1k\nXFILLER_0_4"), CELLS)
    with pytest.raises(CdlError, match="single .ENDS"):
        convert(CASE.replace(".ENDS adc_ctrl", ""), CELLS)
    with pytest.raises(CdlError, match="is on"):
        convert(CASE.replace("Xoutput2 sample net1 VDD VSS", "Xoutput2 sample net1 VSS VDD"), CELLS)
