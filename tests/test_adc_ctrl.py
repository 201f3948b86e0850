import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402

NETLIST = ROOT / "build/adc_ctrl/adc_ctrl.v"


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
