import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402

NETLIST = ROOT / "build/adc_ctrl/adc_ctrl.v"
MODEL = logic.CASES / "adc_ctrl_model.sv"
WAKE = re.compile(r"^(\s*localparam int WAKE\s*=\s*)(\d+);", flags=re.M)


def wake_time(path):
    values = WAKE.findall(Path(path).read_text())
    assert len(values) == 1, f"{path} should set WAKE once"
    return int(values[0][1])


def set_wake_time(source, target, clocks):
    text, count = WAKE.subn(rf"\g<1>{clocks};", Path(source).read_text())
    assert count == 1
    Path(target).write_text(text)


@pytest.mark.parametrize("bench", sorted(logic.BENCHES))
def test_rtl(tmp_path, bench):
    result = logic.run_bench(bench, logic.RTL, logic.rtl_power_loss(logic.RTL), tmp_path)
    assert (result.failures, result.unknown_outputs) == (0, 0), tmp_path / "vvp.log"
    assert result.checks >= 1000


@pytest.mark.parametrize("bench", sorted(logic.BENCHES))
def test_synthesised_netlist(tmp_path, bench):
    assert NETLIST.exists(), "run make logic first"
    result = logic.run_bench(bench, NETLIST, logic.netlist_power_loss(NETLIST), tmp_path)
    assert (result.failures, result.unknown_outputs) == (0, 0), tmp_path / "vvp.log"
    assert result.checks >= 1000


def test_power_loss_needs_registers(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module adc_ctrl; endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.rtl_power_loss(empty)
    with pytest.raises(logic.BenchError):
        logic.netlist_power_loss(empty)


def test_rtl_registers_held_through_power_down(tmp_path):
    source = tmp_path / "two.sv"
    source.write_text("always_ff @(posedge clk) if (!reset_n) count[1:0] <= 2'd0;\n"
                      "  else awake <= 1'b1;\n"
                      "sg13g2_lgcp_1 main_gate (.GCLK(g), .CLK(c), .GATE(e));\n")
    power_loss = logic.rtl_power_loss(source)
    assert power_loss.on_loss == [
        "force dut.awake = 'x;", "force dut.count = 'x;",
        "dut.main_gate.notifier = (dut.main_gate.notifier === 1'b1) ? 1'b0 : 1'b1;"]
    assert power_loss.on_return == ["release dut.awake;", "release dut.count;"]


def test_netlist_power_loss_releases_nothing():
    power_loss = logic.netlist_power_loss(NETLIST)
    assert power_loss.on_loss and power_loss.on_return == []


def test_wake_time_agrees_with_model():
    assert wake_time(logic.RTL) == wake_time(MODEL)


# the RTL and the benches hold at other wake times too
@pytest.mark.parametrize("clocks", [8, 33])
@pytest.mark.parametrize("bench", sorted(logic.BENCHES))
def test_rtl_other_wake_times(tmp_path, monkeypatch, bench, clocks):
    cases = tmp_path / "cases"
    cases.mkdir()
    for source in logic.CASES.glob("*.sv*"):
        shutil.copy(source, cases)
    set_wake_time(MODEL, cases / MODEL.name, clocks)
    rtl = tmp_path / "adc_ctrl.sv"
    set_wake_time(logic.RTL, rtl, clocks)
    monkeypatch.setattr(logic, "CASES", cases)
    result = logic.run_bench(bench, rtl, logic.rtl_power_loss(rtl), tmp_path / "run")
    assert (result.failures, result.unknown_outputs) == (0, 0), tmp_path / "run/vvp.log"
    assert result.checks >= 1000
