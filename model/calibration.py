"""Production trim of ramp_adc from two count-mode conversions.

The part converts two known levels in count mode at trim 16, at 1.2 V and
27 C. Each count is in half LSBs, modulo 128. The rule below picks the ramp
trim code and the offset code that the host stores and subtracts.
"""

import argparse
import math
import sys
from dataclasses import dataclass

LSB_V = 0.0175
DESIGNED_OFFSET_LSB = -14.0
NOMINAL_TRIM = 16
MAIN_LEG_UNITS = 84
TRIM_MAX = 31
COUNT_MODULO = 128
OFFSET_STEP_LSB = 0.125
PRODUCTION_LEVELS_V = (0.4, 2.05)


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    level_v: float
    count: int


@dataclass(frozen=True)
class Trim:
    trim: int
    offset_code_lsb: float
    gain: float
    intercept_lsb: float


def designed_code(level_v):
    return level_v / LSB_V + DESIGNED_OFFSET_LSB


def unwrap(reading):
    """Count in half LSBs, taken back from modulo 128 by the known level."""
    expected = 2 * designed_code(reading.level_v)
    turns = round((expected - reading.count) / COUNT_MODULO)
    return reading.count + COUNT_MODULO * turns


def check(reading):
    if not isinstance(reading, Reading):
        raise CalibrationError(f"not a reading: {reading!r}")
    if not isinstance(reading.count, int) or isinstance(reading.count, bool):
        raise CalibrationError(f"count at {reading.level_v} V is not an integer: {reading.count!r}")
    if not 0 <= reading.count < COUNT_MODULO:
        raise CalibrationError(f"count at {reading.level_v} V is outside 0 to 127: {reading.count}")
    if not isinstance(reading.level_v, (int, float)) or not math.isfinite(reading.level_v):
        raise CalibrationError(f"level is not a number: {reading.level_v!r}")


def production_trim(low, high):
    """Trim and offset codes from count-mode readings at a low and a high level."""
    for reading in (low, high):
        if reading is None:
            raise CalibrationError("a reading is missing")
        check(reading)
    if not low.level_v < high.level_v:
        raise CalibrationError(
            f"levels out of order: low {low.level_v} V is not below high {high.level_v} V")

    # half-count mean of the floor removed
    low_lsb = (unwrap(low) + 0.5) / 2
    high_lsb = (unwrap(high) + 0.5) / 2

    gain = (high_lsb - low_lsb) / ((high.level_v - low.level_v) / LSB_V)
    intercept = low_lsb - gain * low.level_v / LSB_V

    trim = min(max(round(100 * gain - MAIN_LEG_UNITS), 0), TRIM_MAX)
    scale = (MAIN_LEG_UNITS + NOMINAL_TRIM) / (MAIN_LEG_UNITS + trim)
    offset = (intercept - DESIGNED_OFFSET_LSB) * scale + DESIGNED_OFFSET_LSB
    offset_code = OFFSET_STEP_LSB * round(offset / OFFSET_STEP_LSB)
    return Trim(trim, offset_code, gain, intercept)


def line(first, second):
    """Gain against ideal and intercept in LSB, from two (level, code) points."""
    (level_a, code_a), (level_b, code_b) = first, second
    for value in (level_a, code_a, level_b, code_b):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CalibrationError(f"not a number: {value!r}")
    if not level_a < level_b:
        raise CalibrationError(f"levels out of order: {level_a} V is not below {level_b} V")
    gain = (code_b - code_a) / ((level_b - level_a) / LSB_V)
    return gain, code_a - gain * level_a / LSB_V


def errors_after_trim(first, second, offset_code_lsb):
    """Full-scale error in percent and offset in LSB after the stored offset."""
    gain, intercept = line(first, second)
    return 100 * (gain - 1), intercept - offset_code_lsb


def synthetic_part(gain, offset_lsb, trim=NOMINAL_TRIM):
    """Fractional code of a part with a gain and offset at trim 16, at another trim.

    The ramp current is (84 + trim)% of iref, so the slope and the offset beyond
    the designed one scale by 100/(84 + trim).
    """
    scale = (MAIN_LEG_UNITS + NOMINAL_TRIM) / (MAIN_LEG_UNITS + trim)
    return lambda level_v: (gain * level_v / LSB_V + offset_lsb) * scale + DESIGNED_OFFSET_LSB


def production_errors(gain, offset_lsb):
    """Full-scale error (%) and offset (LSB) left after production trim and calibration."""
    untrimmed = synthetic_part(gain, offset_lsb)
    low, high = (Reading(level, math.floor(2 * untrimmed(level)) % COUNT_MODULO)
                 for level in PRODUCTION_LEVELS_V)
    result = production_trim(low, high)
    trimmed = synthetic_part(gain, offset_lsb, result.trim)
    points = [(level, trimmed(level)) for level in PRODUCTION_LEVELS_V]
    return errors_after_trim(*points, result.offset_code_lsb)


def worst_production_errors(gains, offsets_lsb):
    """Largest full-scale error and offset, by size with their sign, over synthetic parts."""
    worst_gain = worst_offset = None
    for gain in gains:
        for offset in offsets_lsb:
            gain_error, offset_error = production_errors(gain, offset)
            if worst_gain is None or abs(gain_error) > abs(worst_gain):
                worst_gain = gain_error
            if worst_offset is None or abs(offset_error) > abs(worst_offset):
                worst_offset = offset_error
    if worst_gain is None:
        raise CalibrationError("no synthetic parts to sweep")
    return worst_gain, worst_offset


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--low", nargs=2, metavar=("VOLTS", "COUNT"), required=True)
    parser.add_argument("--high", nargs=2, metavar=("VOLTS", "COUNT"), required=True)
    args = parser.parse_args(argv)
    try:
        low = Reading(float(args.low[0]), int(args.low[1]))
        high = Reading(float(args.high[0]), int(args.high[1]))
        result = production_trim(low, high)
    except ValueError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    print(f"trim = {result.trim}")
    print(f"offset_code_lsb = {result.offset_code_lsb}")
    print(f"gain = {result.gain:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
