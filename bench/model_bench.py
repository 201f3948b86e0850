#!/usr/bin/env python3
"""INL and DNL of ramp_adc from the error model, with its curves simulated at the corner.

Run by signoff as a command bench. The sampler runs as a schematic, the ramp
core as the netlist that signoff gives (the extracted layout in the models
configuration), the comparator's .noise as a schematic. The trim is the
production rule applied to the model's own count-mode readings at the corner's
process, 1.2 V and 27 C.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_blocks import (  # noqa: E402
    CLOCK_S, CORE_LEVELS_V, SAMPLER_LEVELS_V, BenchError, comparator_noise, core_curve,
    corner_settings, production_corner, production_model, sampler_curve,
)
from model.calibration import CalibrationError, worst_production_errors  # noqa: E402
from model.transfer import (  # noqa: E402
    Converter, ModelError, input_noise_lsb, ktc_noise_v, linearity, model_trim,
)

RANGE_V = (1.0, 2.2)


def main():
    try:
        workdir, corner = corner_settings(os.environ)
        production = production_corner(workdir, corner)

        # curves at the corner
        sampler = sampler_curve(workdir, "sampler", corner, SAMPLER_LEVELS_V)
        core = core_curve(workdir, "core", corner, CORE_LEVELS_V)
        converter = Converter(sampler, core, CLOCK_S)
        comparator_v = comparator_noise(workdir, "noise", corner)

        # production trim at 1.2 V and 27 C
        trimmed_at = converter if production is corner else production_model(workdir, production)
        trim = model_trim(trimmed_at)

        # linearity after trim
        result = linearity(lambda vrect: converter.fraction(vrect, trim.trim), *RANGE_V)
    except (BenchError, CalibrationError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # curves for the datasheet plots
    grid = np.linspace(*RANGE_V, 1201)
    np.savetxt(workdir / "transfer.csv", np.column_stack((grid, converter.fraction(grid, trim.trim))),
               delimiter=",", header="vrect_v,fraction_lsb", comments="")
    np.savetxt(workdir / "linearity.csv", np.column_stack((result.codes, result.dnl, result.inl)),
               delimiter=",", header="code,dnl_lsb,inl_lsb", comments="")

    span = np.linspace(*RANGE_V, 121)
    held_error = sampler.held_error_lsb(span)
    delay_ns = core.delay_clk * CLOCK_S * 1e9
    noise = input_noise_lsb(comparator_v, ktc_noise_v(corner.temp_c))
    print(f"divider_ratio = {sampler.ratio():.5f}")
    print(f"held_error_min_lsb = {held_error.min():.4f}")
    print(f"held_error_max_lsb = {held_error.max():.4f}")
    print(f"ramp_slope_mv_per_clk = {core.slope_v_per_clk() * 1e3:.5f}")
    print(f"ramp_inl_clk = {core.ramp_inl_clk():.4f}")
    print(f"delay_min_ns = {delay_ns.min():.2f}")
    print(f"delay_max_ns = {delay_ns.max():.2f}")
    print(f"comparator_noise_uv = {comparator_v * 1e6:.2f}")
    print(f"input_noise_lsb = {noise:.4f}")
    print(f"trim_code = {trim.trim}")
    print(f"offset_code_lsb = {trim.offset_code_lsb}")
    print(f"code_low = {int(converter.code(RANGE_V[0], trim.trim))}")
    print(f"code_high = {int(converter.code(RANGE_V[1], trim.trim))}")
    print(f"inl_lsb = {result.inl_max:.4f}")
    print(f"dnl_min_lsb = {result.dnl_min:.4f}")
    print(f"dnl_max_lsb = {float(np.max(result.dnl)):.4f}")

    # production rule over synthetic parts across the trim range
    gain_error, offset_error = worst_production_errors(np.linspace(0.86, 1.14, 141),
                                                       np.arange(-3, 3.0625, 0.125))
    print(f"production_fs_error_worst_pct = {gain_error:.3f}")
    print(f"production_offset_worst_lsb = {offset_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
