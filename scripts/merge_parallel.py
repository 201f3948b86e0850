#!/usr/bin/env python3
"""Merge parallel MOS devices of an extracted netlist into one instance with m."""

import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
AREAS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_device(line):
    words = line.split()
    models = [i for i, word in enumerate(words) if word in MOS_MODELS]
    if not models:
        return None
    if models[0] != 5:
        raise NetlistError(f"a MOS device needs four nodes: {line}")
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unread parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with every group of parallel devices written once, with m."""
    groups = OrderedDict()
    other = []
    dropped = 0
    for line in text.splitlines():
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            other.append(line)
            continue
        name, (drain, gate, source, body), model, params = device
        if drain == gate == source == body:
            dropped += 1
            continue
        for size in ("w", "l"):
            number(params.get(size, ""))
        areas = {key: number(params.pop(key, "0")) for key in AREAS}
        count = number(params.pop("m", "1"))
        # source and drain are alike, so a swapped device is still parallel
        if source < drain:
            drain, source = source, drain
            areas["as"], areas["ad"] = areas["ad"], areas["as"]
            areas["ps"], areas["pd"] = areas["pd"], areas["ps"]
        key = (model, drain, gate, source, body, tuple(params.items()))
        group = groups.setdefault(key, {"name": name, "count": 0.0, **{k: 0.0 for k in AREAS}})
        group["count"] += count
        for k in AREAS:
            group[k] += areas[k] * count

    devices = []
    for (model, drain, gate, source, body, params), group in groups.items():
        count = group["count"]
        fields = [group["name"], drain, gate, source, body, model]
        fields += [f"{k}={v}" for k, v in params]
        fields += [f"{k}={group[k] / count:.6g}" for k in AREAS]
        fields.append(f"m={count:g}")
        devices.append(" ".join(fields))

    if not any(line.lower().startswith(".ends") for line in other):
        raise NetlistError("no .ends line")
    end = max(i for i, line in enumerate(other) if line.lower().startswith(".ends"))
    note = f"* {len(devices)} merged devices, {dropped} shorted dummies dropped"
    return "\n".join(other[:end] + [note] + devices + other[end:]) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            merged = merge(source.read())
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
