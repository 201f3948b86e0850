#!/usr/bin/env python3
"""The model's code against a whole conversion on transistors, at the model's trim.

Run by signoff as a command bench at each {vrect}. The model's trim is found
again here from the model's own block runs at the corner's process, 1.2 V and
27 C, because benches share no results. The conversion runs the whole
converter with the logic co-simulated, as the trim bench does.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim as conversion  # noqa: E402
from model_blocks import (  # noqa: E402
    CLOCK_S, BenchError, bracket, core_curve, corner_settings, production_corner, production_model,
    sampler_curve,
)
from model.calibration import PRODUCTION_LEVELS_V, CalibrationError  # noqa: E402
from model.transfer import (  # noqa: E402
    FULL_CODE, Converter, ModelError, largest_difference, model_trim,
)

SAMPLER_STEP_V = 0.02
CORE_STEP_V = 0.003


def main():
    try:
        workdir, corner = corner_settings(os.environ)
        try:
            vrect = float(os.environ["SIGNOFF_VRECT"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"missing or bad signoff setting: {error}") from error
        production = production_corner(workdir, corner)
        around = (vrect - SAMPLER_STEP_V, vrect, vrect + SAMPLER_STEP_V)

        # the model at the corner, and its trim at 1.2 V and 27 C
        if production is corner:
            levels = sorted(set(PRODUCTION_LEVELS_V) | set(around))
            sampler = sampler_curve(workdir, "sampler", corner, levels)
            held = [float(sampler.held(level)) for level in PRODUCTION_LEVELS_V]
            held += bracket(float(sampler.held(vrect)), CORE_STEP_V)
            core = core_curve(workdir, "core", corner, sorted(held))
            converter = Converter(sampler, core, CLOCK_S)
            trim = model_trim(converter)
        else:
            trim = model_trim(production_model(workdir, production))
            sampler = sampler_curve(workdir, "sampler", corner, around)
            core = core_curve(workdir, "core", corner,
                              bracket(float(sampler.held(vrect)), CORE_STEP_V))
            converter = Converter(sampler, core, CLOCK_S)
        model_code = int(converter.code(vrect, trim.trim))
        model_fraction = float(converter.fraction(vrect, trim.trim))

        # the same level on transistors
        conversion.prepare(workdir)
        ((code, fraction),) = conversion.simulate(
            workdir, "conversion", corner.header, corner.netlist, (vrect,),
            trim=trim.trim, count_mode=0, vdd=vdd)
        if not 0 < code < FULL_CODE:
            raise BenchError(f"transistor code {code:.0f} is off scale at {vrect} V")
        difference = largest_difference([model_code], [int(code)])
    except (BenchError, CalibrationError, ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {trim.trim}")
    print(f"code_model = {model_code}")
    print(f"code_transistor = {int(code)}")
    print(f"fraction_model = {model_fraction:.4f}")
    print(f"fraction_transistor = {fraction:.4f}")
    print(f"code_difference_lsb = {difference:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
