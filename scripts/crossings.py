#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the specification's ranges.

usage: crossings.py [BENCH ...]
"""

import datetime
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/crossings")
PROJECT_CONFIGS = [Path("signoff/ramp_adc.toml"), Path("signoff/ramp_core.toml")]
INPUTS = ["circuit/*.spice", "bench/fixture.spice", "signoff/*.toml", "build/adc_ctrl/adc_ctrl.spice"]
COMPARATOR = "circuit/comparator.spice"
CORES = 2

# name: process, passives, vdd, temp
CORNERS = {
    "ss_hot": ("ss", "wcs", 1.32, 70),
    "ff_cold": ("ff", "bcs", 1.08, 0),
    "ss_bcs": ("ss", "bcs", 1.2, 27),
    "ff_wcs": ("ff", "wcs", 1.2, 27),
    "ff_hot_low": ("ff", "bcs", 1.08, 70),
    "ss_cold_high": ("ss", "wcs", 1.32, 0),
}

TRANSISTOR_CROSSINGS = ["ss_hot", "ff_cold"]

# the passive crossings are cheap, so each takes all four ends of supply and temperature
PASSIVE_CROSSINGS = ["ss_bcs", "ff_wcs"]
ENDS = ["--at", "vdd=1.08,1.32", "--at", "temp=0,70"]

# longest first, so that the two workers finish together
BENCHES = [
    ("core_linearity", []),
    ("ramp_trim", ["--samples", "0"]),
    ("powerdown", ["--at", "vrect=2.2"]),
    ("comparator_offset", ["--samples", "0"]),
    ("sampler", ["--at", "vrect=1.0,2.2"]),
    ("noise", []),
    ("reference_loop", []),
]
TRANSISTORS_ONLY = {"powerdown"}

# the drawn core's extraction stands in for its schematic, which carries no wire loads since it
# was drawn, and on which core_linearity stops with "timestep too small" at 0 C
EXTRACTED = {"core_linearity", "startup"}

# the wake is set by the drawn core's wiring, so the startup bench runs at the supply ends that
# the locked corners do not pair with their process and temperature
OWN_CROSSINGS = {"startup": ["ff_hot_low", "ss_cold_high"]}


def configuration(project):
    lines = [f'include = "{project}"', f'name = "crossings_{project.stem}"']
    for name, (process, passives, vdd, temp) in CORNERS.items():
        lines += [
            "",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f'hbt = "{passives}"',
        ]
    return "\n".join(lines) + "\n"


def write_configurations():
    hosts = {}
    for project in PROJECT_CONFIGS:
        if not project.exists():
            continue
        scratch = OUT / project.name
        scratch.write_text(configuration(project))
        with open(project, "rb") as handle:
            for bench in tomllib.load(handle).get("bench", []):
                hosts.setdefault(bench["name"], scratch)
    return hosts


def blobs(*more):
    paths = sorted(str(path) for pattern in INPUTS + list(more) for path in Path().glob(pattern))
    result = subprocess.run(["git", "hash-object", *paths],
                            capture_output=True, text=True, check=True)
    return dict(zip(paths, result.stdout.split()))


def simulate(bench, corner, extra, config):
    folder = OUT / bench / corner
    log = OUT / bench / f"{corner}.log"
    netlists = [] if bench in EXTRACTED else ["--schematic"]
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               *netlists, "-j", "1", "--out", str(folder), *extra]
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    deck = f"bench/{bench}.spice"
    before = blobs(deck)
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment).returncode
    after = blobs(deck)

    lines = [f"== {bench} {corner}: exit {status}, comparator {before.get(COMPARATOR)}"]

    # another edit landing mid-run leaves figures of no known netlist, so the run counts as failed
    changed = sorted(path for path in before.keys() | after.keys()
                     if before.get(path) != after.get(path))
    if changed:
        lines.append("inputs changed during the run: " + " ".join(changed))
        status = status or 1

    lines += [line for line in log.read_text().splitlines() if line.strip()]
    return status, lines


def main(selected):
    os.chdir(ROOT)
    if selected:
        for bench in selected:
            shutil.rmtree(OUT / bench, ignore_errors=True)
    else:
        shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True, exist_ok=True)
    hosts = write_configurations()
    inputs = blobs("bench/*.spice")

    runs, summary, failed = [], [], 0
    plan = BENCHES + [(bench, []) for bench in OWN_CROSSINGS]
    unknown = set(selected) - {bench for bench, _ in plan}
    if unknown:
        print(f"crossings: no such bench: {' '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    for bench, extra in plan:
        if selected and bench not in selected:
            continue
        if bench not in hosts:
            names = ", ".join(str(project) for project in PROJECT_CONFIGS)
            summary.append(f"== {bench}: not run, no such bench in {names}")
            failed += 1
            continue
        (OUT / bench).mkdir(exist_ok=True)
        if bench in OWN_CROSSINGS:
            runs += [(bench, corner, extra, hosts[bench]) for corner in OWN_CROSSINGS[bench]]
            continue
        if bench not in TRANSISTORS_ONLY:
            runs += [(bench, corner, extra + ENDS, hosts[bench]) for corner in PASSIVE_CROSSINGS]
        runs += [(bench, corner, extra, hosts[bench]) for corner in TRANSISTOR_CROSSINGS]

    with ThreadPoolExecutor(max_workers=CORES) as pool:
        results = list(pool.map(lambda run: simulate(*run), runs))

    for status, lines in results:
        failed += status != 0
        summary += lines

    header = [f"date {datetime.date.today().isoformat()}",
              f"comparator {inputs.get(COMPARATOR)}",
              f"runs {len(runs)}, failed, missed or not run {failed}"]
    inputs_list = [f"{blob} {path}" for path, blob in inputs.items()]
    name = "summary.txt" if not selected else f"summary_{'_'.join(selected)}.txt"
    (OUT / name).write_text("\n".join(header + summary + ["== inputs"] + inputs_list) + "\n")
    print("\n".join(header))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
