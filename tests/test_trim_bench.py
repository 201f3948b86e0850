import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import trim  # noqa: E402

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1
.temp 0
.param vdd=1.08
"""


def test_production_header_moves_to_1v2_and_27c(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = trim.production_header(path)
    assert ".temp 27" in text and ".temp 0" not in text
    assert ".param vdd=1.2" in text and "1.08" not in text
    assert "mos_ss" in text


@pytest.mark.parametrize("broken", [HEADER.replace(".temp 0\n", ""),
                                    HEADER.replace(".param vdd=1.08\n", ""),
                                    HEADER + ".temp 70\n"])
def test_production_header_without_one_corner_line_fails(tmp_path, broken):
    path = tmp_path / "header.spice"
    path.write_text(broken)
    with pytest.raises(trim.BenchError):
        trim.production_header(path)


def test_kit_cell_is_the_whole_subcircuit(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cell_a Y A VDD VSS\nxa Y A VDD VSS inner\n.ends\n"
                     ".subckt cell_b X A VDD VSS\nxb X A VDD VSS inner\n.ends\n")
    text = trim.kit_cell("cell_b", cells)
    assert text.startswith(".subckt cell_b") and text.rstrip().endswith(".ends")
    assert "cell_a" not in text
    with pytest.raises(trim.BenchError):
        trim.kit_cell("cell_c", cells)


def test_third_conversion_is_set_after_the_fixture():
    # the fixture's defaults would win over values set before its include
    assert trim.DECK.index("bench/fixture.spice") < trim.DECK.index(".param level3=")


@pytest.mark.parametrize("levels", [(), (0.4, 1.0, 2.05, 2.2)])
def test_other_numbers_of_conversions_fail(tmp_path, levels):
    with pytest.raises(trim.BenchError, match="one to three levels"):
        trim.simulate(tmp_path, "deck", "header", "netlist", levels, trim=16, count_mode=0, vdd=1.2)


def test_one_conversion_is_written_as_the_agreement_bench_needs(tmp_path):
    # the deck is written, and fails only in ngspice, on its missing header
    with pytest.raises(trim.BenchError, match="ngspice exit"):
        trim.simulate(tmp_path, "deck", tmp_path / "none.spice", "netlist", (1.1,), trim=16,
                      count_mode=0, vdd=1.2)
    deck = (tmp_path / "deck.sp").read_text()
    assert ".param level=1.1 level2=1.1" in deck and "tran 50n 61u" in deck
