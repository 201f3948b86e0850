import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
NETLIST = ROOT / "build/adc_ctrl/adc_ctrl.v"


def rtl_power_loss(source):
    # every register assigned in the rtl goes unknown
    names = sorted(set(re.findall(r"^\s*(\w+)\s*<=", source.read_text(), flags=re.M)))
    if not names:
        raise ValueError(f"no registers found in {source}")
    return [f"force dut.{name} = 'x; release dut.{name};" for name in names]


def netlist_power_loss(source):
    # a change of a kit flip-flop's notifier sets its state unknown
    names = re.findall(r"^\s*sg13g2_df\w+\s+(\S+)\s*\(", source.read_text(), flags=re.M)
    if not names:
        raise ValueError(f"no flip-flops found in {source}")
    lines = []
    for name in names:
        path = f"dut.{name} " if name.startswith("\\") else f"dut.{name}"
        lines.append(f"{path}.notifier = ({path}.notifier === 1'b1) ? 1'b0 : 1'b1;")
    return lines


def run_bench(tmp_path, logic, power_loss):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "power_loss.svh").write_text("\n".join(power_loss) + "\n")
    binary = tmp_path / "bench.vvp"
    sources = [ROOT / "tests/cases/adc_ctrl_tb.sv", logic, ROOT / "rtl/logic_always_on.sv",
               STDCELL / "sg13g2_stdcell.v", STDCELL / "sg13g2_udp.v"]
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-I", str(tmp_path), "-o", str(binary),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True, timeout=300)
    match = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, flags=re.M)
    assert match, result.stdout
    return int(match.group(1)), int(match.group(2)), result.stdout


def test_rtl(tmp_path):
    source = ROOT / "rtl/adc_ctrl.sv"
    passed, failed, text = run_bench(tmp_path, source, rtl_power_loss(source))
    assert failed == 0, text
    assert passed >= 60


def test_synthesised_netlist(tmp_path):
    assert NETLIST.exists(), "run make logic first"
    passed, failed, text = run_bench(tmp_path, NETLIST, netlist_power_loss(NETLIST))
    assert failed == 0, text
    assert passed >= 60


def test_power_loss_needs_registers(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module adc_ctrl; endmodule\n")
    with pytest.raises(ValueError):
        rtl_power_loss(empty)
    with pytest.raises(ValueError):
        netlist_power_loss(empty)
