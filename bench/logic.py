#!/usr/bin/env python3
"""Icarus benches of adc_ctrl, on its RTL and on a gate netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CASES = ROOT / "tests/cases"
RTL = ROOT / "rtl/adc_ctrl.sv"
ROUTED_NETLIST = "build/flow/adc_ctrl.v"

BENCHES = {
    "sequence": ["adc_ctrl_tb.sv", "adc_ctrl_model.sv"],
    "reset": ["adc_ctrl_reset_tb.sv", "adc_ctrl_model.sv"],
}
SHARED = ["adc_ctrl_harness.sv", "adc_ctrl_comparator.sv"]

SUMMARY = re.compile(r"summary checks=(\d+) failures=(\d+) unknown_outputs=(\d+)")


class BenchError(Exception):
    pass


@dataclass
class Result:
    checks: int
    failures: int
    unknown_outputs: int


@dataclass
class PowerLoss:
    on_loss: list      # statements as pd rises
    on_return: list    # statements as pd falls


def rtl_power_loss(source):
    # every register assigned in the rtl is held unknown until pd falls, because the
    # rtl's flip-flops take their next state on an unknown reset
    pattern = r"(?:^|\)|\belse)\s*(\w+)(?:\[[^\]]*\])?\s*<="
    names = sorted(set(re.findall(pattern, Path(source).read_text(), flags=re.M)))
    if not names:
        raise BenchError(f"no registers found in {source}")
    forces = [f"force dut.{name} = 'x;" for name in names]
    releases = [f"release dut.{name};" for name in names]
    return PowerLoss(forces + cell_power_loss(source, "sg13g2_lgcp_1"), releases)


def cell_power_loss(source, pattern):
    # a change of a kit cell's notifier sets its state unknown
    names = re.findall(rf"^\s*{pattern}\s+(\S+)\s*\(", Path(source).read_text(), flags=re.M)
    lines = []
    for name in names:
        path = f"dut.{name} " if name.startswith("\\") else f"dut.{name}"
        lines.append(f"{path}.notifier = ({path}.notifier === 1'b1) ? 1'b0 : 1'b1;")
    return lines


def netlist_power_loss(source):
    flops = cell_power_loss(source, r"sg13g2_df\w+")
    if not flops:
        raise BenchError(f"no flip-flops found in {source}")
    return PowerLoss(flops + cell_power_loss(source, "sg13g2_lgcp_1"), [])


def read_log(path):
    """Totals of one bench log, which holds FAIL and UNKNOWN lines and one summary."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    failures = unknowns = 0
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        match = SUMMARY.fullmatch(line)
        if summary is not None:
            raise BenchError(f"{path}:{number}: line after the summary: {line!r}")
        if line.startswith("FAIL "):
            failures += 1
        elif line.startswith("UNKNOWN "):
            unknowns += 1
        elif match:
            summary = Result(*map(int, match.groups()))
        else:
            raise BenchError(f"{path}:{number}: unexpected line: {line!r}")
    if summary is None:
        raise BenchError(f"{path}: no summary line")
    if summary.checks == 0:
        raise BenchError(f"{path}: the bench made no checks")
    if (summary.failures, summary.unknown_outputs) != (failures, unknowns):
        raise BenchError(f"{path}: summary gives {summary.failures} failures and "
                         f"{summary.unknown_outputs} unknown outputs, the log lists "
                         f"{failures} and {unknowns}")
    return summary


def run_bench(bench, logic, power_loss, workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "power_loss.svh").write_text("\n".join(power_loss.on_loss) + "\n")
    (workdir / "power_return.svh").write_text("\n".join(power_loss.on_return) + "\n")

    sources = [CASES / name for name in BENCHES[bench] + SHARED]
    sources += [Path(logic), ROOT / "rtl/logic_always_on.sv",
                STDCELL / "sg13g2_stdcell.v", STDCELL / "sg13g2_udp.v"]
    binary = workdir / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-I", str(workdir),
                               "-I", str(CASES), "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exit {compiled.returncode}; see {workdir / 'iverilog.log'}")

    log = workdir / "vvp.log"
    with open(log, "w") as handle:
        ran = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, stdout=handle,
                             stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"vvp exit {ran.returncode}; see {log}")
    return read_log(log)


def run_all(netlist, out):
    netlist = Path(netlist)
    if not netlist.is_absolute():
        netlist = ROOT / netlist
    if not netlist.is_file():
        raise BenchError(f"gate netlist {netlist} is missing")

    results = {}
    for design, logic, power_loss in (("rtl", RTL, rtl_power_loss),
                                      ("gates", netlist, netlist_power_loss)):
        for bench in BENCHES:
            results[design, bench] = run_bench(bench, logic, power_loss(logic),
                                               Path(out) / f"{design}_{bench}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROUTED_NETLIST,
                        help=f"gate netlist of adc_ctrl (default {ROUTED_NETLIST})")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="run folder")
    args = parser.parse_args(argv)

    try:
        results = run_all(args.netlist, args.out)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for (design, bench), result in results.items():
        print(f"{design} {bench}: {result.checks} checks, {result.failures} failures, "
              f"{result.unknown_outputs} unknown outputs")
    print(f"failures = {sum(result.failures for result in results.values())}")
    print(f"unknown_outputs = {sum(result.unknown_outputs for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
