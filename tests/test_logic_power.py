import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SUPPLIES = {"VDD", "VSS"}


def kit_pins(cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", KIT_CELLS.read_text())
    if not match:
        raise ValueError(f"{cell} is not a kit cell")
    return match.group(1).split()


def spice_cells(text):
    """Kit cell instances of a SPICE subcircuit as {name: (cell, {pin: net})}."""
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1].startswith("sg13g2_"):
            pins = kit_pins(words[-1])
            if len(pins) != len(words) - 2:
                raise ValueError(f"{words[0]} has {len(words) - 2} nodes, {words[-1]} has {len(pins)} pins")
            nets = dict(zip(pins, words[1:-1]))
            cells[words[0][1:]] = (words[-1], {p: n for p, n in nets.items() if p not in SUPPLIES})
    return cells


def verilog_cells(text):
    """Kit cell instances of a structural Verilog module as {name: (cell, {pin: net})}."""
    cells = {}
    for cell, name, body in re.findall(r"(sg13g2_\w+)\s+(\w+)\s*\((.*?)\);", text, flags=re.S):
        nets = dict(re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", body))
        cells[name] = (cell, {p: n for p, n in nets.items() if n})
    return cells


def differences(spice, verilog):
    found = []
    for name in sorted(set(spice) | set(verilog)):
        if name not in spice or name not in verilog:
            found.append(f"{name} is in one netlist only")
            continue
        (cell_s, nets_s), (cell_v, nets_v) = spice[name], verilog[name]
        if cell_s != cell_v:
            found.append(f"{name}: {cell_s} against {cell_v}")
        for pin in sorted(set(nets_v)):
            if nets_s.get(pin) != nets_v[pin]:
                found.append(f"{name}.{pin}: {nets_s.get(pin)} against {nets_v[pin]}")
    return found


def test_always_on_cells_agree():
    spice = spice_cells((ROOT / "circuit/logic_power.spice").read_text())
    verilog = verilog_cells((ROOT / "rtl/logic_always_on.sv").read_text())
    assert len(spice) == 8
    assert differences(spice, verilog) == []


def test_swapped_pins_are_found():
    text = (ROOT / "rtl/logic_always_on.sv").read_text()
    swapped = text.replace(".A(clk),\n      .B(pd_n)", ".A(pd_n),\n      .B(clk)", 1)
    assert swapped != text
    spice = spice_cells((ROOT / "circuit/logic_power.spice").read_text())
    assert differences(spice, verilog_cells(swapped)) == [
        "clock_gate.A: clk against pd_n", "clock_gate.B: pd_n against clk"]


def test_missing_cell_and_short_instance_fail():
    spice = spice_cells("xpd_inverter pd_n pd vdd_logic vss sg13g2_inv_1\n")
    assert differences(spice, {}) == ["pd_inverter is in one netlist only"]
    with pytest.raises(ValueError):
        spice_cells("xpd_inverter pd_n pd vss sg13g2_inv_1\n")
    with pytest.raises(ValueError):
        spice_cells("xgate a b vdd vss sg13g2_nokit_1\n")
