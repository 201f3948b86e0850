#!/usr/bin/env python3
"""The control logic's supply current over whole conversions, from transistor windows.

Run by signoff as a command bench at tt. ngspice cannot carry the kit's logic
cells through a whole conversion, so an Icarus run of the routed netlist gives
the state of every flip-flop before each rising clock edge, from power-down
through the wake time to conversions at 1.0, 1.6 and 2.2 V, and windows of a few
clocks of that sequence run on transistors from those states. Every clock of the
sequence has a phase, and a conversion's charge is the sum over its clocks of
the mean charge of the measured clocks of the same phase.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.cdl_spice import instance_name  # noqa: E402

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
ROUTED_NETLIST = ROOT / "build/flow/adc_ctrl.v"

PERIOD_S = 250e-9
AHEAD_S = 60e-9
EDGE_S = 5e-9
LSB_V = 0.0175
LEVELS_V = (1.0, 1.6, 2.2)
WINDOW_CLOCKS = 8

# Newton diverges on clock edges at any looser setting (gear or trapezoidal, reltol 1e-4,
# larger steps), and which step diverges depends on step history. A window that stops with
# "timestep too small" keeps the clocks it finished and starts again from the traced state
# before the clock that stopped it, first with the same largest step, then a smaller one.
SOLVER = "method=gear reltol=1e-5"
MAX_STEPS = ("1n", "1n", "0.5n")
RESTARTS = 6

# charge below this is no supply current but a broken window
NEGATIVE_LIMIT_C = -1e-15

ALWAYS_ON = ("always_on.reset_first", "always_on.reset_second")
SAMPLE_BITS = ("pd", "start", "cmp", "reset_n", "divider_en", "sample", "hold_release",
               "ramp_run", "done")


class BenchError(Exception):
    pass


@dataclass
class Sample:
    index: int
    time: float
    pins: dict
    code: int
    count: int
    state: dict
    clocks: dict


@dataclass
class Window:
    name: str
    first: int
    clocks: int


# sequence in Icarus

def flop_instances(netlist):
    """Flip-flop instances of a gate netlist, named as it writes them."""
    names = re.findall(r"^\s*sg13g2_df\w+\s+(\S+)\s*\(", Path(netlist).read_text(), flags=re.M)
    if not names:
        raise BenchError(f"no flip-flops found in {netlist}")
    return names


def verilog_path(name):
    return f"dut.{name} " if name.startswith("\\") else f"dut.{name}"


def trace_plan(flops, crossings):
    """The generated part of bench/logic_trace_tb.sv: crossings and the state writer."""
    lines = [f"real CROSSINGS [{len(crossings)}] = '{{"
             + ", ".join(f"{value:.6f}" for value in crossings) + "};",
             "",
             "task automatic write_state();"]
    for path in [verilog_path(name) for name in flops] + list(ALWAYS_ON):
        lines.append(f'  $fwrite(trace, " %b%b", {path}.Q, {path}.CLK);')
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def read_trace(text, names):
    """Samples and events of a trace, in order of time."""
    samples, events = [], []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise BenchError(f"trace line {number}: text after the end")
        if words == ["end"]:
            ended = True
        elif words[0] == "event" and len(words) == 4 and words[2] in ("0", "1"):
            events.append((words[1], int(words[2]), float(words[3]) * 1e-9))
        elif words[0] == "sample" and len(words) == 14 + len(names):
            bits, pairs = words[3:12], words[14:]
            if any(b not in ("0", "1") for b in bits) or any(
                    len(p) != 2 or set(p) - {"0", "1"} for p in pairs):
                raise BenchError(f"trace line {number}: unknown or garbled bits")
            samples.append(Sample(
                index=int(words[1]), time=float(words[2]) * 1e-9,
                pins=dict(zip(SAMPLE_BITS, map(int, bits))), code=int(words[12]),
                count=int(words[13]),
                state={n: int(p[0]) for n, p in zip(names, pairs)},
                clocks={n: int(p[1]) for n, p in zip(names, pairs)}))
        else:
            raise BenchError(f"trace line {number}: unread: {line[:80]!r}")
    if not ended:
        raise BenchError("the trace has no end line")
    if len(samples) < 2:
        raise BenchError("the trace has fewer than two samples")
    for before, after in zip(samples, samples[1:]):
        if after.index != before.index + 1:
            raise BenchError(f"trace samples {before.index} and {after.index} are not consecutive")
    return samples, events


def run_trace(workdir, netlist, crossings):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    flops = flop_instances(netlist)
    (workdir / "logic_trace_plan.svh").write_text(trace_plan(flops, crossings))
    sources = [ROOT / "bench/logic_trace_tb.sv", netlist, ROOT / "rtl/logic_always_on.sv",
               STDCELL / "sg13g2_stdcell.v", STDCELL / "sg13g2_udp.v"]
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-I", str(workdir),
                               "-o", str(workdir / "trace.vvp"), *map(str, sources)],
                              capture_output=True, text=True)
    (workdir / "trace_iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exit {compiled.returncode}; see {workdir / 'trace_iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", "trace.vvp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "trace_vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exit {ran.returncode}; see {workdir / 'trace_vvp.log'}")
    names = flops + list(ALWAYS_ON)
    samples, events = read_trace((workdir / "trace.txt").read_text(), names)
    return names, samples, events


# phases

def upper_bits(before, after):
    """A counting clock that also clocks the counter's upper bits costs more."""
    return ", upper bits" if (before.count ^ after.count) & ~3 else ""


def label_clocks(samples, events):
    """Phase of each clock between two samples, and the conversion it belongs to."""
    starts = [time for signal, value, time in events if signal == "start" and value == 1]
    labels = []
    conversion, converting = -1, False
    for before, after in zip(samples, samples[1:]):
        started = any(before.time <= time < after.time for time in starts)
        pins, next_pins = before.pins, after.pins
        if next_pins["pd"] or not next_pins["reset_n"]:
            phase = "reset"
        elif started:
            conversion += 1
            converting = True
            phase = "start"
        elif converting:
            if next_pins["done"] and not pins["done"]:
                phase = "done"
            elif pins["hold_release"] and not next_pins["hold_release"]:
                phase = "stop"
            elif not next_pins["ramp_run"]:
                phase = "sample"
            elif not pins["ramp_run"]:
                phase = "release"
            elif pins["cmp"]:
                phase = "crossing"
            elif (before.count, after.count) == (-1, 0):
                phase = "carry to zero"
            elif (before.count, after.count) == (63, 64):
                phase = "carry to 64"
            elif after.count < 0:
                phase = "ramp below zero" + upper_bits(before, after)
            else:
                phase = "ramp" + upper_bits(before, after)
        elif before.state != after.state:
            phase = "wake" + upper_bits(before, after)
        else:
            phase = "idle"
        labels.append((phase, conversion if converting else None))
        if phase == "done":
            converting = False
    return labels


def find(labels, phase, conversion=None, last=False):
    found = [n for n, (p, c) in enumerate(labels)
             if p == phase and (conversion is None or c == conversion)]
    if not found:
        raise BenchError(f"the sequence has no clock of phase {phase!r}"
                         + ("" if conversion is None else f" in conversion {conversion + 1}"))
    return found[-1] if last else found[0]


def choose_windows(labels, conversions):
    """Windows over the wake, the first conversion's start and the last one's end."""
    last = conversions - 1
    start = find(labels, "start", 0)
    windows = [
        Window("wake start", find(labels, "wake"), WINDOW_CLOCKS),
        Window("wake end", find(labels, "wake", last=True) - 5, WINDOW_CLOCKS),
        Window("sample", start, WINDOW_CLOCKS),
        Window("release", start + WINDOW_CLOCKS, WINDOW_CLOCKS),
        Window("carry to zero", find(labels, "carry to zero", 0) - 4, WINDOW_CLOCKS),
        Window("carry to 64", find(labels, "carry to 64", last) - 4, WINDOW_CLOCKS),
        Window("stop", find(labels, "done", last) - WINDOW_CLOCKS + 1, WINDOW_CLOCKS),
    ]
    for window in windows:
        if window.first < 0 or window.first + window.clocks > len(labels):
            raise BenchError(f"window {window.name} runs outside the sequence")
    return windows


# composition

def phase_means(measured):
    """Mean charge of a clock of each measured phase, from {phase: [charge, ...]}."""
    means = {}
    for phase, charges in measured.items():
        if not charges:
            raise BenchError(f"phase {phase!r} has no measured clock")
        for charge in charges:
            if not isinstance(charge, float) or not math.isfinite(charge):
                raise BenchError(f"phase {phase!r} has a charge that is no number: {charge!r}")
            if charge < NEGATIVE_LIMIT_C:
                raise BenchError(f"phase {phase!r} has a clock that returns {-charge:.3g} C")
        means[phase] = sum(charges) / len(charges)
    return means


def compose(phases, means):
    """Charge of a run of clocks, from the count of its clocks in each phase."""
    missing = sorted(set(phases) - set(means))
    if missing:
        raise BenchError(f"no window measures the phase {', '.join(map(repr, missing))}")
    return sum(count * means[phase] for phase, count in phases.items())


def figures(conversions, wake, means):
    """Charge a clock and current of each conversion, the worst of them, the wake and idle.

    conversions maps each level to the count of its clocks in each phase; a conversion
    lasts its clocks from the one that holds the start edge to the one that raises done.
    """
    result = {}
    per_clock, current = {}, {}
    for level, phases in conversions.items():
        clocks = sum(phases.values())
        if clocks == 0:
            raise BenchError(f"the conversion at {level} V has no clock")
        charge = compose(phases, means)
        name = f"{level:.1f}".replace(".", "v")
        per_clock[level] = charge / clocks * 1e12
        current[level] = charge / (clocks * PERIOD_S) * 1e6
        result[f"charge_pc_per_clock_{name}"] = per_clock[level]
        result[f"logic_ua_{name}"] = current[level]
    result["charge_pc_per_clock"] = max(per_clock.values())
    result["logic_ua"] = max(current.values())
    result["wake_pc_per_clock"] = compose(wake, means) / sum(wake.values()) * 1e12
    if "idle" not in means:
        raise BenchError("no window measures the phase 'idle'")
    result["idle_na"] = means["idle"] / PERIOD_S * 1e9
    return result


# transistor windows

DECK = """\
* control logic on transistors, window {name}
.include {header}
.include {netlist}
.include {root}/circuit/logic_power.spice
.option {solver} klu

vlogic_src vlogic_s 0 {vdd}
rlogic vlogic_s vdd_logic 10
vclk_src clk_s 0 pulse(0 {vdd} {clock_delay} 5n 5n 120n 250n)
rclk clk_s clk 1k
vstart_src start_s 0 pwl({start})
rstart start_s start 1k
vcmp_src cmp_s 0 pwl({cmp})
rcmp cmp_s cmp 1k
vpd_src pd_s 0 {pd}
rpd pd_s pd 1k
vcount count_mode 0 0

xctrl clk_logic reset_n start count_mode cmp divider_en sample hold_release ramp_run
+ code0 code1 code2 code3 code4 code5 code6 done gated 0 adc_ctrl
xpower clk pd hold_release ramp_run divider_en sample code0 code1 code2 code3
+ code4 code5 code6 done clk_logic reset_n hold_clear ramp_reset gated vdd_logic 0 logic_power
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 code3 0 5f
cl4 code4 0 5f
cl5 code5 0 5f
cl6 code6 0 5f
cld done 0 5f
cen divider_en 0 5f
csa sample 0 5f
ccl hold_clear 0 5f
crr ramp_reset 0 5f

* state of the sequence at the window's first sample
{initial}

.control
set num_threads=1
save i(vlogic_src) {saves}
tran 0.1n {end} 0 {max_step}
{measures}
.endc
.end
"""


def spice_node(flop, node):
    if flop in ALWAYS_ON:
        return f"xpower.x{flop.split('.')[1]}.{node}".lower()
    return f"xctrl.{instance_name('X' + flop.lstrip(chr(92)))}.{node}".lower()


def pwl(signal, events, level, start, end, vdd):
    """A pin's level from the trace, with its edges centred on the traced times."""
    points = [(0.0, level * vdd)]
    for name, value, time in events:
        if name == signal and start <= time < end:
            moment = time - start
            points.append((moment - EDGE_S / 2, (1 - value) * vdd))
            points.append((moment + EDGE_S / 2, value * vdd))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def window_deck(window, samples, events, names, header, netlist, vdd, max_step):
    first, last = samples[window.first], samples[window.first + window.clocks]
    start, end = first.time, last.time
    for name, value, time in events:
        if name == "pd" and start <= time < end:
            raise BenchError(f"window {window.name} holds a pd edge")

    # slave latches hold every state; a latch whose clock is high holds it in its master too
    initial = []
    for flop in names:
        q = first.state[flop]
        nodes = {"net5": q, "net2": 1 - q}
        if first.clocks[flop]:
            nodes.update(net4=q, net6=1 - q)
        initial += [f"v({spice_node(flop, node)})={value * vdd:g}" for node, value in nodes.items()]
    measures = []
    for clock in range(window.clocks):
        measures.append(f"meas tran q{clock} integ i(vlogic_src) from={clock * PERIOD_S:.6e} "
                        f"to={(clock + 1) * PERIOD_S:.6e}")
        measures.append(f'echo "charge {clock} $&q{clock}"')
    for clock in range(1, window.clocks + 1):
        at = clock * PERIOD_S - 1e-9
        for number, flop in enumerate(names):
            measures.append(f"meas tran s{clock}_{number} find v({spice_node(flop, 'net5')}) "
                            f"at={at:.6e}")
            measures.append(f'echo "state {clock} {number} $&s{clock}_{number}"')
    return DECK.format(
        name=window.name, header=header, netlist=netlist, root=ROOT, solver=SOLVER, vdd=vdd,
        clock_delay=f"{AHEAD_S - EDGE_S / 2:.4e}",
        start=pwl("start", events, first.pins["start"], start, end, vdd),
        cmp=pwl("cmp", events, first.pins["cmp"], start, end, vdd),
        pd=first.pins["pd"] * vdd,
        initial="\n".join(".ic " + line for line in initial),
        saves=" ".join(f"v({spice_node(flop, 'net5')})" for flop in names),
        end=f"{end - start:.6e}", max_step=max_step, measures="\n".join(measures))


def read_window(text, window, names):
    """Charges and flip-flop levels of the clocks that a window finished, in order."""
    charges, states = {}, {}
    for clock, value in re.findall(r"^charge (\d+) (\S*)\s*$", text, flags=re.M):
        charges[int(clock)] = value
    for clock, flop, value in re.findall(r"^state (\d+) (\d+) (\S*)\s*$", text, flags=re.M):
        states.setdefault(int(clock), {})[int(flop)] = value
    if sorted(charges) != list(range(window.clocks)):
        raise BenchError(f"window {window.name}: charges of clocks {sorted(charges)} printed")
    # a clock is finished when the levels at its end were measured; where ngspice stopped,
    # the charge of that clock is a part and those after it read 0
    finished = []
    for clock in range(window.clocks):
        levels = states.get(clock + 1, {})
        if not any(levels.get(n) for n in range(len(names))):
            break
        try:
            charge = float(charges[clock])
            level = [float(levels[n]) for n in range(len(names))]
        except (KeyError, ValueError):
            raise BenchError(f"window {window.name}: clock {clock} reads no number") from None
        # the source delivers the charge, so its integral is negative
        finished.append((-charge, level))
    for clock in range(len(finished) + 1, window.clocks + 1):
        if any(states.get(clock, {}).values()):
            raise BenchError(f"window {window.name}: levels after clock {clock - 1} follow a "
                             "clock without them")
    return finished


def run_piece(folder, piece, samples, events, names, header, netlist, vdd, max_step, attempt):
    deck = folder / f"clock_{piece.first}_{attempt}.sp"
    deck.write_text(window_deck(piece, samples, events, names, header, netlist, vdd, max_step))
    # the errors of the measures after a stop would split the printed lines, so they go apart
    log, errors = deck.with_suffix(".log"), deck.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        ran = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    stopped = "timestep too small" in (text + errors.read_text(errors="replace")).lower()
    if ran.returncode != 0 and not stopped:
        raise BenchError(f"window {piece.name}: ngspice exit {ran.returncode}; see {log}")
    finished = read_window(text, piece, names)
    if not stopped and len(finished) != piece.clocks:
        raise BenchError(f"window {piece.name} finished {len(finished)} of {piece.clocks} "
                         f"clocks without stopping; see {log}")
    return finished, log


def run_window(workdir, window, samples, events, names, header, netlist, vdd):
    """Charge of each clock of a window, and the largest steps and starts it took."""
    folder = workdir / window.name.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    charges, steps = [], []
    first, failures = window.first, 0
    while first < window.first + window.clocks:
        piece = Window(window.name, first, window.first + window.clocks - first)
        max_step = MAX_STEPS[min(failures, len(MAX_STEPS) - 1)]
        finished, log = run_piece(folder, piece, samples, events, names, header, netlist, vdd,
                                  max_step, len(steps) + 1)
        steps.append(max_step)

        # the transistors must reach the state that Icarus reached after every clock
        for clock, (charge, levels) in enumerate(finished):
            expected = samples[first + clock + 1].state
            wrong = [flop for flop, level in zip(names, levels)
                     if (level > vdd / 2) != bool(expected[flop])]
            if wrong:
                raise BenchError(f"window {window.name}: after clock {first + clock} the "
                                 f"transistors hold another state than the trace: "
                                 + ", ".join(wrong) + f"; see {log}")
            charges.append(charge)
        failures = 0 if finished else failures + 1
        first += len(finished)
        if len(steps) > RESTARTS or failures >= len(MAX_STEPS):
            raise BenchError(f"window {window.name} stopped too often; see {log}")
    return charges, steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=1, help="windows run side by side")
    args = parser.parse_args(argv)
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"logic_supply: missing or bad signoff setting: {error}", file=sys.stderr)
        return 2

    try:
        if not ROUTED_NETLIST.is_file():
            raise BenchError(f"{ROUTED_NETLIST} is missing; run make flow")
        crossings = [level / LSB_V for level in LEVELS_V]
        names, samples, events = run_trace(workdir, ROUTED_NETLIST, crossings)
        labels = label_clocks(samples, events)
        conversions = 1 + max(c for _, c in labels if c is not None)
        if conversions != len(LEVELS_V):
            raise BenchError(f"the trace holds {conversions} conversions, not {len(LEVELS_V)}")

        windows = choose_windows(labels, conversions)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = list(pool.map(lambda window: run_window(
                workdir, window, samples, events, names, header, netlist, vdd), windows))
        measured = {}
        for window, (charges, steps) in zip(windows, runs):
            print(f"window {window.name}: clocks {window.first} to "
                  f"{window.first + window.clocks - 1}, {len(steps)} runs with largest "
                  f"steps {', '.join(steps)}")
            for clock, charge in enumerate(charges):
                phase = labels[window.first + clock][0]
                measured.setdefault(phase, []).append(charge)
        means = phase_means(measured)

        conversions_by_level = {level: Counter(p for p, c in labels if c == conversion)
                                for conversion, level in enumerate(LEVELS_V)}
        wake = Counter(p for p, c in labels if p.startswith("wake"))
        results = figures(conversions_by_level, wake, means)
    except (BenchError, OSError) as error:
        print(f"logic_supply: {error}", file=sys.stderr)
        return 1

    for phase in sorted(means):
        print(f"phase {phase}: {len(measured[phase])} clocks measured, "
              f"{means[phase] * 1e15:.1f} fC a clock")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
