#!/usr/bin/env python3
"""Print the routed adc_ctrl's worst slacks and router violations.

usage: flow_figures.py --route 5_2_route.log --corner slow=REPORT --corner fast=REPORT

A corner report holds OpenSTA's `report_worst_slack -max` and `-min` lines.
The worst setup and hold slack are taken over every corner given. Each report
also holds the pins that break the slew, capacitance or fanout limits, after a
line "design rule violators", and those are added up over the corners.
"""

import argparse
import math
import re
import sys

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
DESIGN_RULES = "design rule violators"


class ReportError(Exception):
    pass


def read_slacks(text, source):
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{source}: two worst {kind} slacks")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{source}: worst {kind} slack reads {value!r}") from None
        if not math.isfinite(number):
            raise ReportError(f"{source}: worst {kind} slack is {value}, so no path is timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{source}: no worst {kind} slack")
    return found["max"], found["min"]


def read_design_rules(text, source):
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == DESIGN_RULES]
    if len(starts) != 1:
        raise ReportError(f"{source}: {len(starts)} lines '{DESIGN_RULES}', expected one")
    count = 0
    for line in lines[starts[0] + 1:]:
        if line.startswith("worst slack"):
            break
        count += line.rstrip().endswith("(VIOLATED)")
    return count


def read_violations(text, source):
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError(f"{source}: no violation count from the detailed router")
    if not counts[-1].isdigit():
        raise ReportError(f"{source}: violation count reads {counts[-1]!r}")
    return int(counts[-1])


def figures(route_text, corner_texts):
    if not corner_texts:
        raise ReportError("no corner report")
    result = {}
    setup, hold = [], []
    design_rules = 0
    for corner, text in corner_texts.items():
        worst_max, worst_min = read_slacks(text, corner)
        design_rules += read_design_rules(text, corner)
        result[f"setup_slack_{corner}_ns"] = worst_max
        result[f"hold_slack_{corner}_ns"] = worst_min
        setup.append(worst_max)
        hold.append(worst_min)
    result["setup_slack_ns"] = min(setup)
    result["hold_slack_ns"] = min(hold)
    result["design_rule_violations"] = design_rules
    result["route_violations"] = read_violations(route_text, "route log")
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route", required=True)
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=REPORT")
    args = parser.parse_args(argv)
    try:
        corner_texts = {}
        for item in args.corner:
            name, separator, path = item.partition("=")
            if not separator or not name or name in corner_texts:
                raise ReportError(f"corner argument {item!r} is not NAME=REPORT")
            with open(path) as handle:
                corner_texts[name] = handle.read()
        with open(args.route) as handle:
            route_text = handle.read()
        result = figures(route_text, corner_texts)
    except (OSError, ReportError) as error:
        sys.stderr.write(f"flow_figures: {error}\n")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
