import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")


def run_bench(tmp_path, sources):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(binary),
                    str(ROOT / "tests/cases/adc_ctrl_tb.sv"), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True, timeout=300)
    match = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, flags=re.M)
    assert match, result.stdout
    return int(match.group(1)), int(match.group(2)), result.stdout


def stdcell_models():
    return [STDCELL / "sg13g2_stdcell.v", STDCELL / "sg13g2_udp.v"]


def test_rtl(tmp_path):
    passed, failed, text = run_bench(tmp_path, [ROOT / "rtl/adc_ctrl.sv", *stdcell_models()])
    assert failed == 0, text
    assert passed >= 30


def test_synthesised_netlist(tmp_path):
    netlist = ROOT / "build/adc_ctrl/adc_ctrl.v"
    assert netlist.exists(), "run make logic first"
    passed, failed, text = run_bench(tmp_path, [netlist, *stdcell_models()])
    assert failed == 0, text
    assert passed >= 30
