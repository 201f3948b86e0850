import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic_supply as supply  # noqa: E402
from logic_supply import BenchError, Sample, Window  # noqa: E402

FLOPS = ["a", "b"]


# composition

def test_known_charge_of_a_conversion():
    means = supply.phase_means({"ramp": [100e-15, 300e-15], "stop": [500e-15]})
    assert supply.compose({"ramp": 10, "stop": 1}, means) == pytest.approx(2.5e-12)


def test_phase_missing_from_the_windows_fails():
    means = supply.phase_means({"ramp": [100e-15]})
    with pytest.raises(BenchError, match="'stop'"):
        supply.compose({"ramp": 10, "stop": 1}, means)


@pytest.mark.parametrize("charges", [[], [math.nan], [math.inf], ["0.2"], [None], [-5e-15]])
def test_garbled_window_fails(charges):
    with pytest.raises(BenchError):
        supply.phase_means({"ramp": [100e-15], "stop": charges})


def test_figures_known_answer():
    means = {"ramp": 250e-15, "done": 500e-15, "wake": 300e-15, "idle": 2.5e-18}
    result = supply.figures({1.0: {"ramp": 3, "done": 1}}, {"wake": 80}, means)
    assert result["charge_pc_per_clock_1v0"] == pytest.approx(0.3125)
    assert result["logic_ua_1v0"] == pytest.approx(1.25)
    assert result["wake_pc_per_clock"] == pytest.approx(0.3)
    assert result["idle_na"] == pytest.approx(0.01)


@pytest.mark.parametrize("order", [(1.0, 2.2), (2.2, 1.0)])
def test_worst_conversion_in_either_order(order):
    means = {"ramp": 200e-15, "done": 1000e-15, "wake": 300e-15, "idle": 1e-18}
    phases = {1.0: {"ramp": 3, "done": 1}, 2.2: {"ramp": 99, "done": 1}}
    result = supply.figures({level: phases[level] for level in order}, {"wake": 1}, means)
    assert result["charge_pc_per_clock"] == pytest.approx(0.4)
    assert result["logic_ua"] == pytest.approx(1.6)


# phases of the sequence

def sample(index, count=0, state=0, **pins):
    values = dict(pd=0, start=0, cmp=0, reset_n=1, divider_en=0, sample=0, hold_release=0,
                  ramp_run=0, done=0)
    values.update(pins)
    return Sample(index=index, time=index * 250e-9 - 60e-9, pins=values, code=0, count=count,
                  state={"a": state}, clocks={"a": 0})


def test_phases_of_a_short_conversion():
    running = dict(hold_release=1)
    ramping = dict(hold_release=1, ramp_run=1)
    samples = [
        sample(1, 0, 0),
        sample(2, 0, 1),                        # wake ends
        sample(3, 0, 1),                        # idle, start edge follows
        sample(4, -3, 1, sample=1, **running),
        sample(5, -2, 1, **running),            # sampling
        sample(6, -1, 1, **ramping),            # ramp released
        sample(7, 0, 1, **ramping),             # carry to zero
        sample(8, 1, 1, cmp=1, **ramping),      # ramp
        sample(9, 2, 1, **ramping),             # crossing
        sample(10, 2, 1, ramp_run=1),           # stop
        sample(11, 2, 1, done=1),               # done
        sample(12, 2, 1, done=1),               # idle
    ]
    events = [("start", 1, 3 * 250e-9 - 30e-9)]
    labels = [phase for phase, _ in supply.label_clocks(samples, events)]
    assert labels == ["wake", "idle", "start", "sample", "release", "carry to zero", "ramp",
                      "crossing", "stop", "done", "idle"]


@pytest.mark.parametrize("counts, phase", [
    ((-6, -5), "ramp below zero"), ((-5, -4), "ramp below zero, upper bits"),
    ((63, 64), "carry to 64"), ((64, 65), "ramp"), ((67, 68), "ramp, upper bits"),
    ((-1, 0), "carry to zero")])
def test_ramp_phases_follow_the_count(counts, phase):
    ramping = dict(hold_release=1, ramp_run=1)
    samples = [sample(1, 0, 0), sample(2, counts[0], 0, **ramping),
               sample(3, counts[1], 1, **ramping)]
    events = [("start", 1, 300e-9)]
    assert [p for p, _ in supply.label_clocks(samples, events)] == ["start", phase]


def test_windows_outside_the_sequence_fail():
    labels = [("wake", None)] * 3 + [("idle", None)]
    with pytest.raises(BenchError, match="no clock of phase 'start'"):
        supply.choose_windows(labels, 1)


# trace and window logs

def trace_line(index, bits="000100000", pairs=("10", "01")):
    return f"sample {index} {index * 250 - 60}.000 {' '.join(bits)} 5 -3 {' '.join(pairs)}"


def test_trace_is_read():
    text = "\n".join([trace_line(1), "event start 1 220.000", trace_line(2), "end"])
    samples, events = supply.read_trace(text, FLOPS)
    assert [s.index for s in samples] == [1, 2]
    assert samples[0].count == -3 and samples[0].code == 5
    assert samples[0].state == {"a": 1, "b": 0} and samples[0].clocks == {"a": 0, "b": 1}
    assert samples[0].pins["reset_n"] == 1 and samples[0].pins["start"] == 0
    assert events == [("start", 1, pytest.approx(220e-9))]


@pytest.mark.parametrize("text, message", [
    ("\n".join([trace_line(1), trace_line(2)]), "no end"),
    ("\n".join([trace_line(1), trace_line(3), "end"]), "not consecutive"),
    ("\n".join([trace_line(1), trace_line(2, pairs=("x0", "01")), "end"]), "garbled"),
    ("\n".join([trace_line(1), trace_line(2, bits="00010000z"), "end"]), "garbled"),
    ("\n".join([trace_line(1), "time-out after 2000 clocks", "end"]), "unread"),
    ("\n".join([trace_line(1), "end"]), "fewer than two"),
    ("\n".join([trace_line(1), trace_line(2), "end", trace_line(3)]), "after the end"),
])
def test_missing_or_garbled_trace_fails(text, message):
    with pytest.raises(BenchError, match=message):
        supply.read_trace(text, FLOPS)


def window_log(*clocks):
    lines = []
    for clock, (charge, levels) in enumerate(clocks):
        lines.append(f"charge {clock} {charge}")
        lines += [f"state {clock + 1} {n} {level}" for n, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def test_window_charges_are_drawn_from_the_supply():
    text = window_log(("-2.5E-13", ("1.2", "3e-09")), ("-4e-13", ("0", "1.19")))
    finished = supply.read_window(text, Window("ramp", 10, 2), FLOPS)
    assert [charge for charge, _ in finished] == [pytest.approx(2.5e-13), pytest.approx(4e-13)]
    assert finished[1][1] == [0.0, 1.19]


@pytest.mark.parametrize("partial", ["", "-9.3E-16", "0"])
def test_window_that_stopped_keeps_its_finished_clocks(partial):
    text = window_log(("-2.5E-13", ("1.2", "0")), (partial, ("", "")), ("0", ("", "")))
    finished = supply.read_window(text, Window("ramp", 10, 3), FLOPS)
    assert [charge for charge, _ in finished] == [pytest.approx(2.5e-13)]


@pytest.mark.parametrize("text", [
    window_log(("-2.5E-13", ("1.2", "0"))),
    window_log(("-2.5E-13", ("1.2", "0")), ("nothing", ("0", "1.2"))),
    window_log(("", ("1.2", "0")), ("-4e-13", ("0", "1.2"))),
    window_log(("-2.5E-13", ("", "")), ("-4e-13", ("0", "1.2"))),
    window_log(("-2.5E-13", ("1.2", "")), ("-4e-13", ("0", "1.2"))),
])
def test_missing_or_garbled_window_log_fails(text):
    with pytest.raises(BenchError):
        supply.read_window(text, Window("ramp", 10, 2), FLOPS)


def test_trace_plan_names_every_flip_flop():
    plan = supply.trace_plan(["\\count[0]$_DFF_PN0_", "awake$_DFF_PN0_"], [57.1, 125.7])
    assert "'{57.100000, 125.700000}" in plan
    assert "dut.\\count[0]$_DFF_PN0_ .Q" in plan and "dut.awake$_DFF_PN0_.CLK" in plan
    assert plan.count("$fwrite") == 4
    assert "always_on.reset_first.Q" in plan and "always_on.reset_second.CLK" in plan
