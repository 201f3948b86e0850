"""Block simulations behind the error model, for the model and agreement benches."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from model.calibration import PRODUCTION_LEVELS_V  # noqa: E402
from model.transfer import Converter, CoreCurve, SamplerCurve  # noqa: E402
from trim import BenchError, kit_cell, production_header  # noqa: E402

CLOCK_S = 250e-9
SYNC_LOAD = "sg13g2_inv_1"
CORE_LEVELS_V = (0.02, 0.053, 0.09, 0.13, 0.15, 0.17, 0.19, 0.21, 0.23, 0.25, 0.27, 0.30)
SAMPLER_LEVELS_V = (0.4, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.05, 2.1, 2.2)
RAMP_SPAN_V = 0.2987
RAMP_CLOCKS = 128
CORE_MAX_CLOCKS = 170
SAMPLER_HOLD_CLOCKS = 135
NOISE_SEARCH = (
    ("let low = level - 0.01\n", "let low = level - 0.1\n"),
    ("let high = level + 0.01\n", "let high = level + 0.1\n"),
    ("dc vplus $&low $&high 5u\n", "dc vplus $&low $&high 20u\n"),
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SAMPLER_DECK = """\
* divider and sampler at {count} levels, held to the end of the ramp
.include {header}
.include {netlist}
.param start=1u sample_time=2.5u en_extra=250n edge=5n hold_time={hold_time}
.param finish={{start+sample_time+en_extra+hold_time}}
.csparam release={{start+sample_time+en_extra}}
.csparam finish={{finish}}

vdd_source vdd_source 0 {{vdd}}
rdd vdd_source vdd 10
vss vss 0 0
vclear_source clear_source 0 pulse({{vdd}} 0 {{start}} {{edge}} {{edge}} 1 2)
ven_source en_source 0 pulse(0 {{vdd}} {{start}} {{edge}} {{edge}} {{sample_time+en_extra-edge}} 1)
vsample_source sample_source 0 pulse(0 {{vdd}} {{start}} {{edge}} {{edge}} {{sample_time-edge}} 1)

* one divider and sampler for each level, each pin through its own 1 kOhm
* the divider opens at the ramp release, one clock after the switch, so the tap rises to
* vrect for the rest of the hold.
.subckt level_sampler clear_source en_source sample_source vdd vss params: level=1
vrect_source rect_source vss {{level}}
rrect rect_source vrect 1k
crect vrect vss 24p
rclear clear_source clear 1k
ren en_source en 1k
rsample sample_source sample 1k
xdivider vrect tap en vss divider
xsampler tap hold sample clear vdd vss sampler
cload hold vss 5f
.ends level_sampler

{instances}

.option method=gear reltol=1e-4

.control
set num_threads=1
save {saves}
tran 2n $&finish 0 20n
let before = release - 10n
let after = finish - 10n
foreach k {indices}
  let m_held = -1
  let m_end = -1
  meas tran m_held find v(x{{$k}}.hold) at=$&before
  meas tran m_end find v(x{{$k}}.hold) at=$&after
  if m_held < 0 | m_end < 0
    echo "error: no held level at level {{$k}}"
    quit 1
  end
  let span = after - before
  echo "sampler {{$k}} $&m_held $&m_end $&span"
end
.endc
.end
"""

CORE_DECK = """\
* ramp core: ramp crossing and comparator edge at a held {level} V, trim 16
.include {header}
.include {netlist}
.include {sync_load}
.param open=0.5u release=0.75u clocks={clocks} edge=5n
.csparam release={{release}}
.csparam finish={{release+clocks*250n}}
.csparam supply={{vdd}}

vdd_source vdd_source 0 {{vdd}}
rdd vdd_source vdd 10
vss vss 0 0

* pins through 1 kOhm, trim 16
vpd_source pd_source 0 0
rpd pd_source pd 1k
vtrim_source trim_source 0 {{vdd}}
rtrim4 trim_source trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
vreset_source reset_source 0 pwl(0 {{vdd}} {{release}} {{vdd}} {{release+edge}} 0)
rreset reset_source ramp_reset 1k
vsample_source sample_source 0 pwl(0 {{2*vdd}} {{open}} {{2*vdd}} {{open+edge}} 0)
rsample sample_source sample 1k

{level_core}

x1 iref cmp sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level={level}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ramp_reset) v(cmp) v(x1.hold) v(x1.xcore.ramp)
tran 10n $&finish 0 100n
let vhalf = supply/2
let before = release - 10n
let m_release = -1
let m_held = -1
let m_edge = -1
let m_cross = -1
meas tran m_release when v(ramp_reset)=$&vhalf fall=1
meas tran m_held find v(x1.hold) at=$&before
meas tran m_edge when v(cmp)=$&vhalf rise=1 from=$&release
meas tran m_cross when v(x1.xcore.ramp)=$&m_held rise=1 from=$&release
if m_release < 0 | m_held < 0 | m_edge < 0 | m_cross < 0
  echo "error: no release, held level, comparator edge or ramp crossing"
  quit 1
end
let edge_clk = (m_edge - m_release)/250n
let cross_clk = (m_cross - m_release)/250n
echo "core 1 $&m_held $&cross_clk $&edge_clk"
.endc
.end
"""


@dataclass(frozen=True)
class Corner:
    header: Path
    netlist: Path
    temp_c: float


def level_core():
    """The hold stand-in and core of the linearity bench, one copy for each level."""
    text = (ROOT / "bench/core_linearity.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+level_core\s.*?^\.ends\s+level_core\b", text)
    if not match:
        raise BenchError("bench/core_linearity.spice has no level_core subcircuit")
    return match.group(0)


def run(workdir, name, deck):
    """One ngspice run in the run folder, its log as text."""
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    log = Path(workdir) / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^error", text):
        raise BenchError(f"{name}: ngspice exit {done.returncode}; see {log}")
    return text


def rows(text, tag, count, fields):
    """Rows 'tag k value...' for k = 1 to count, each value finite."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 2 or not re.fullmatch(r"\d+", words[1]):
            raise BenchError(f"unreadable {tag} line: {line!r}")
        if not all(re.fullmatch(NUMBER, word) for word in words[2:]):
            raise BenchError(f"unreadable {tag} line: {line!r}")
        index = int(words[1])
        if index in found:
            raise BenchError(f"{tag} {index} is printed twice")
        values = [float(word) for word in words[2:]]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{tag} {index} is not finite: {line!r}")
        found[index] = values
    if sorted(found) != list(range(1, count + 1)):
        raise BenchError(f"{tag} rows {sorted(found)} where 1 to {count} were expected")
    return [found[index] for index in range(1, count + 1)]


def figure(text, name):
    """The one value printed as 'name = number'."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
        raise BenchError(f"{name}: expected one number, found {values}")
    value = float(values[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def instances(subckt, pins, levels):
    return "\n".join(f"x{k} {pins} {subckt} level={level:.6g}"
                     for k, level in enumerate(levels, start=1))


def sampler_curve(workdir, name, corner, levels):
    """Held level at the ramp release and its droop to the end of the ramp, at each VRECT."""
    count = len(levels)
    deck = SAMPLER_DECK.format(
        count=count, header=corner.header, netlist=corner.netlist,
        hold_time=f"{SAMPLER_HOLD_CLOCKS * CLOCK_S:.6g}",
        instances=instances("level_sampler", "clear_source en_source sample_source vdd vss", levels),
        saves=" ".join(f"v(x{k}.hold)" for k in range(1, count + 1)),
        indices=" ".join(str(k) for k in range(1, count + 1)),
    )
    values = rows(run(workdir, name, deck), "sampler", count, 3)
    held = [held for held, _, _ in values]
    droop = [(end - held) / span for held, end, span in values]
    return SamplerCurve(levels, held, droop)


def core_clocks(level):
    """Run length after release: the designed crossing with room for slow corners and delay."""
    return min(CORE_MAX_CLOCKS, math.ceil(level / RAMP_SPAN_V * RAMP_CLOCKS * 1.2) + 8)


def core_curve(workdir, name, corner, levels):
    """Ramp crossing and comparator edge, in clocks after release, at each held level.

    Each level runs in a deck of its own. Eight cores in one deck took over ten
    CPU minutes at ss_cold, against seconds for each alone.
    """
    sync_load = Path(workdir) / f"{SYNC_LOAD}.spice"
    if not sync_load.exists():
        sync_load.write_text(kit_cell(SYNC_LOAD))
    points = []
    for index, level in enumerate(levels, start=1):
        deck = CORE_DECK.format(
            level=f"{level:.6g}", header=corner.header, netlist=corner.netlist,
            sync_load=sync_load, clocks=core_clocks(level), level_core=level_core(),
        )
        (point,) = rows(run(workdir, f"{name}_{index}", deck), "core", 1, 3)
        points.append(point)
    return CoreCurve(*zip(*points))


def comparator_noise(workdir, name, corner):
    """Comparator input noise in volts rms, from the noise bench's .noise deck (schematic).

    The trip point is searched 0.1 V either side of the level instead of the
    noise bench's 10 mV, so a comparator with a large offset still gets its
    noise figure and the model its other figures.
    """
    body = (ROOT / "bench/noise.spice").read_text().split("\n", 1)[1]
    for old, new in NOISE_SEARCH:
        if body.count(old) != 1:
            raise BenchError(f"bench/noise.spice has no single line {old!r}")
        body = body.replace(old, new)
    deck = (f"* comparator .noise at its trip point\n.include {corner.header}\n"
            + body.replace("$ROOT", str(ROOT)))
    return figure(run(workdir, name, deck), "comparator_noise_uv") * 1e-6


def production_corner(workdir, corner):
    """The corner's process at 1.2 V and 27 C, or the corner itself where they agree."""
    text = production_header(corner.header)
    if text == Path(corner.header).read_text():
        return corner
    path = Path(workdir) / "production_header.spice"
    path.write_text(text)
    return Corner(path, corner.netlist, 27.0)


def production_model(workdir, production):
    """The model at the production conditions, from its own sampler and core runs."""
    sampler = sampler_curve(workdir, "production_sampler", production, PRODUCTION_LEVELS_V)
    held = [float(sampler.held(level)) for level in PRODUCTION_LEVELS_V]
    core = core_curve(workdir, "production_core", production, held)
    return Converter(sampler, core, CLOCK_S)


def bracket(level, step):
    return (level - step, level + step)


def corner_settings(environ):
    try:
        corner = Corner(Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                        float(environ["SIGNOFF_TEMP"]))
        workdir = Path(environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"missing or bad signoff setting: {error}") from error
    return workdir, corner

