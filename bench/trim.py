#!/usr/bin/env python3
"""Production trim of ramp_adc on transistors, then its errors at the corner.

Run by signoff as a command bench. Two count-mode conversions at the production
levels, trim 16, the corner's process, 1.2 V and 27 C, give the trim and offset
codes by the production rule. Conversions at the same levels with that trim, at
the corner's supply and temperature, give the errors after trim from the
comparator edge times, and a third conversion in the same run, at 2.2 V, the
headroom below code 127.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.calibration import (  # noqa: E402
    DESIGNED_OFFSET_LSB, PRODUCTION_LEVELS_V, CalibrationError, Reading, errors_after_trim,
    production_trim,
)

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUT_BUFFER = "sg13g2_buf_1"
PRODUCTION_VDD = 1.2
PRODUCTION_TEMP = 27
TOP_LEVEL = 2.2
FULL_CODE = 127

# timing by the number of conversions; an unused third lies past the end of the run.
# the third starts 45 us after the second, since in decks that began in power-down one started
# 40 us after it read the code at 2.2 V up to 0.04 LSB lower than a conversion alone after the
# wake.
TIMING = {
    1: dict(t_level2="200", t_start2="201", t_level3="300", t_start3="301",
            t_clock_end="61.2u", t_end="61u"),
    2: dict(t_level2="44u", t_start2="46.03u", t_level3="300", t_start3="301",
            t_clock_end="86.2u", t_end="86u"),
    3: dict(t_level2="44u", t_start2="46.03u", t_level3="89u", t_start3="91.03u",
            t_clock_end="131.2u", t_end="131u"),
}

DECK = """\
* {title}
.include {header}
.include {netlist}
.include {buffer}
.param level={low} level2={high} t_level2={t_level2} trim={trim} count_mode={count_mode}
.param t_wake=0.2u t_clock=0.2u t_clock_end={t_clock_end} t_clock2=200 t_clock2_end=201
.param t_start=21.03u t_start2={t_start2} start_len=250n
.csparam conversions={conversions}
.include {top}
.include {root}/bench/fixture.spice
.param level3={third} t_level3={t_level3} t_start3={t_start3} pd_start=0
.option method=trap klu

.control
set num_threads=1
tran 50n {t_end} 0 200n
let conversion = 1
while conversion <= conversions
  meas tran m_done when v(done)=$&vmeasure rise=$&conversion
  meas tran m_release when v(xadc.ramp_reset)=$&vmeasure fall=$&conversion
  meas tran m_edge when v(xadc.cmp)=$&vmeasure rise=1 from=$&m_release
  let read_at = m_done - 10n
  let code = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5 code6
    meas tran m_bit find v($bit) at=$&read_at
    if m_bit > vmeasure
      let code = code + weight
    end
    let weight = weight * 2
  end
  let fraction = (m_edge - m_release)/250n + {offset}
  echo "result $&conversion $&code $&fraction"
  let conversion = conversion + 1
end
.endc
.end
"""


class BenchError(Exception):
    pass


def kit_cell(name, path=KIT_CELLS):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", Path(path).read_text())
    if not match:
        raise BenchError(f"{name} is not in {path}")
    return match.group(0) + "\n"


def production_header(header):
    text = Path(header).read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {PRODUCTION_TEMP}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={PRODUCTION_VDD}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the corner header has no single .temp and .param vdd line")
    return text


def prepare(workdir):
    """Output buffer and co-simulated top level, written once into the run folder."""
    buffer = workdir / f"{OUTPUT_BUFFER}.spice"
    buffer.write_text(kit_cell(OUTPUT_BUFFER))
    top = workdir / "ramp_adc_cosim.spice"
    top.write_text((ROOT / "bench/ramp_adc_cosim.spice").read_text().replace("$ROOT", str(ROOT)))
    return buffer, top


def simulate(workdir, name, header, netlist, levels, trim, count_mode, vdd):
    """Conversions at one to three levels, as (code, fractional code) pairs."""
    buffer, top = workdir / f"{OUTPUT_BUFFER}.spice", workdir / "ramp_adc_cosim.spice"
    if len(levels) not in TIMING:
        raise BenchError(f"{name}: one to three levels, not {len(levels)}")
    deck = DECK.format(
        title=name, header=header, netlist=netlist, buffer=buffer, root=ROOT, top=top,
        low=levels[0], high=levels[min(1, len(levels) - 1)], third=levels[-1],
        conversions=len(levels),
        offset=DESIGNED_OFFSET_LSB, trim=trim, count_mode=count_mode, vdd=vdd,
        **TIMING[len(levels)],
    )
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    results = {}
    for match in re.finditer(r"^result (\d+) (\S+) (\S+)\s*$", text, flags=re.M):
        results[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    expected = set(range(1, len(levels) + 1))
    if done.returncode != 0 or set(results) != expected:
        raise BenchError(f"{name}: ngspice exit {done.returncode}, results {sorted(results)}; see {log}")
    for code, fraction in results.values():
        if fraction != fraction or not -20 < fraction < 140:
            raise BenchError(f"{name}: fractional code {fraction} is not a conversion; see {log}")
    return [results[n] for n in sorted(results)]


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: missing or bad signoff setting: {error}", file=sys.stderr)
        return 2

    try:
        prepare(workdir)
        production = workdir / "production_header.spice"
        production.write_text(production_header(header))

        # production trim at 1.2 V and 27 C
        low, high = simulate(workdir, "production", production, netlist, PRODUCTION_LEVELS_V,
                             trim=16, count_mode=1, vdd=PRODUCTION_VDD)
        result = production_trim(Reading(PRODUCTION_LEVELS_V[0], int(low[0])),
                                 Reading(PRODUCTION_LEVELS_V[1], int(high[0])))

        # errors after trim at the corner and headroom at the limiter ceiling
        first, second, top = simulate(workdir, "trimmed", header, netlist,
                                      (*PRODUCTION_LEVELS_V, TOP_LEVEL),
                                      trim=result.trim, count_mode=0, vdd=corner_vdd)
        for code, _ in (first, second):
            if not 0 < code < FULL_CODE:
                raise BenchError(f"code {code:.0f} after trim is off scale")
        fs_error, offset = errors_after_trim((PRODUCTION_LEVELS_V[0], first[1]),
                                             (PRODUCTION_LEVELS_V[1], second[1]),
                                             result.offset_code_lsb)
    except (BenchError, CalibrationError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"count_low = {int(low[0])}")
    print(f"count_high = {int(high[0])}")
    print(f"trim_code = {result.trim}")
    print(f"offset_code_lsb = {result.offset_code_lsb}")
    print(f"code_low = {first[1]:.4f}")
    print(f"code_high = {second[1]:.4f}")
    print(f"fs_error_pct = {fs_error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"code_top = {top[1]:.4f}")
    print(f"top_headroom_lsb = {FULL_CODE - top[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
