import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402

CLEAN = "summary checks=12 failures=0 unknown_outputs=0\n"
FAILING = ("FAIL 1040.0 ns: done is 0000001, model 0000000\n"
           "UNKNOWN 2270.0 ns, powered: output bit 3 of {divider_en, sample, hold_clear, ramp_reset, done, code} is x\n"
           "UNKNOWN 2270.0 ns, powered: output bit 4 of {divider_en, sample, hold_clear, ramp_reset, done, code} is z\n"
           "summary checks=12 failures=1 unknown_outputs=2\n")


def write(tmp_path, text):
    path = tmp_path / "vvp.log"
    path.write_text(text)
    return path


def test_clean_log(tmp_path):
    assert logic.read_log(write(tmp_path, CLEAN)) == logic.Result(12, 0, 0)


def test_failing_and_unknown_lines_are_counted(tmp_path):
    assert logic.read_log(write(tmp_path, FAILING)) == logic.Result(12, 1, 2)


@pytest.mark.parametrize("text", [
    "",
    "FAIL 10.0 ns: code is 0000011, model 0000010\n",
    "summary checks=12 failures=0\n",
    "VCD warning: nothing\n" + CLEAN,
    CLEAN + "adc_ctrl_tb.sv:356: $finish called at 6469626000 (1ps)\n",
    CLEAN + CLEAN,
    "FAIL 10.0 ns: code is 0000011, model 0000010\n" + CLEAN,
    FAILING.replace("failures=1", "failures=0"),
    FAILING.replace("unknown_outputs=2", "unknown_outputs=1"),
    "summary checks=0 failures=0 unknown_outputs=0\n",
])
def test_garbled_log_fails(tmp_path, text):
    with pytest.raises(logic.BenchError):
        logic.read_log(write(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_log(tmp_path / "vvp.log")


def test_missing_netlist_fails(tmp_path, capsys):
    assert logic.main(["--netlist", str(tmp_path / "adc_ctrl.v"), "--out", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_iverilog_error_fails(tmp_path, capsys):
    netlist = tmp_path / "adc_ctrl.v"
    netlist.write_text("module adc_ctrl(clk_logic);\n  sg13g2_dfrbp_1 state (.Q(q)\nendmodule\n")
    assert logic.main(["--netlist", str(netlist), "--out", str(tmp_path / "run")]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_vvp_error_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    vvp = tools / "vvp"
    vvp.write_text("#!/bin/sh\necho 'summary checks=12 failures=0 unknown_outputs=0'\nexit 3\n")
    vvp.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(logic.BenchError, match="vvp exit 3"):
        logic.run_bench("reset", logic.RTL, logic.rtl_power_loss(logic.RTL), tmp_path / "run")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run_bench("reset", logic.RTL, logic.rtl_power_loss(logic.RTL), tmp_path / "run")


def test_figures_add_every_run(monkeypatch, capsys):
    results = {("rtl", "sequence"): logic.Result(100, 3, 0), ("rtl", "reset"): logic.Result(50, 0, 2),
               ("gates", "sequence"): logic.Result(100, 0, 5), ("gates", "reset"): logic.Result(50, 1, 0)}
    monkeypatch.setattr(logic, "run_all", lambda netlist, out: results)
    assert logic.main(["--netlist", "any.v"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 4" in lines and "unknown_outputs = 7" in lines
    assert sum(" = " in line for line in lines) == 2
