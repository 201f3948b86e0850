from pathlib import Path

import pytest

from scripts.flow_figures import ReportError, figures, main

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLOW = (CASES / "timing_slow.rpt").read_text()
FAST = (CASES / "timing_fast.rpt").read_text()
ROUTE = (CASES / "route.log").read_text()


def report(setup, hold, violators=0):
    pins = "".join(f"gate_{n}/GCLK    8    10    -2 (VIOLATED)\n" for n in range(violators))
    rules = f"design rule violators\nmax fanout\n\n{pins}\n" if violators else "design rule violators\n"
    return rules + f"worst slack max {setup}\nworst slack min {hold}\n"


def test_known_reports():
    result = figures(ROUTE, {"slow": SLOW, "fast": FAST})
    assert result["setup_slack_slow_ns"] == 24.614
    assert result["hold_slack_slow_ns"] == 0.402
    assert result["setup_slack_ns"] == 24.564
    assert result["hold_slack_ns"] == 0.099
    assert result["route_violations"] == 0
    assert result["design_rule_violations"] == 1


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_design_rule_violators_add_up_over_corners(order):
    texts = {"slow": report(3.5, 0.8, violators=1), "fast": report(7.25, 0.5, violators=2)}
    result = figures(ROUTE, {name: texts[name] for name in order})
    assert result["design_rule_violations"] == 3


def test_design_rule_section_missing_or_twice_fails():
    with pytest.raises(ReportError, match="0 lines"):
        figures(ROUTE, {"slow": "worst slack max 1.0\nworst slack min 0.1\n"})
    with pytest.raises(ReportError, match="2 lines"):
        figures(ROUTE, {"slow": "design rule violators\n" + report(1.0, 0.1)})


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_taken_over_corners_in_either_order(order):
    texts = {"slow": report(3.5, 0.8), "fast": report(7.25, -0.125)}
    result = figures(ROUTE, {name: texts[name] for name in order})
    assert result["setup_slack_ns"] == 3.5
    assert result["hold_slack_ns"] == -0.125


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_setup_and_hold_worst_from_different_corners(order):
    texts = {"slow": report(-1.5, 0.3), "fast": report(2.0, 0.05)}
    result = figures(ROUTE, {name: texts[name] for name in order})
    assert result["setup_slack_ns"] == -1.5
    assert result["hold_slack_ns"] == 0.05


def test_last_violation_count_is_read():
    result = figures(ROUTE + "[INFO DRT-0199]   Number of violations = 3.\n", {"slow": SLOW})
    assert result["route_violations"] == 3


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no worst max"),
        ("worst slack max 1.0\n", "no worst min"),
        ("worst slack max abc\nworst slack min 0.1\n", "reads"),
        ("worst slack max INF\nworst slack min 0.1\n", "no path is timed"),
        (report(1.0, 0.1) + report(1.0, 0.1), "two worst"),
    ],
)
def test_missing_or_garbled_timing_fails(text, message):
    with pytest.raises(ReportError, match=message):
        figures(ROUTE, {"slow": SLOW, "fast": text})


def test_missing_or_garbled_route_log_fails():
    with pytest.raises(ReportError, match="no violation count"):
        figures("", {"slow": SLOW})
    with pytest.raises(ReportError, match="reads"):
        figures("[INFO DRT-0199]   Number of violations = many.\n", {"slow": SLOW})
    with pytest.raises(ReportError, match="no corner"):
        figures(ROUTE, {})


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    route = CASES / "route.log"
    argv = ["--route", str(route), "--corner", f"slow={CASES / 'timing_slow.rpt'}"]
    assert main(argv + ["--corner", f"fast={tmp_path / 'none.rpt'}"]) == 1
    assert main(argv + ["--corner", "fast"]) == 1
    assert main(argv) == 0
    assert "setup_slack_ns = 24.614" in capsys.readouterr().out
