import math

import pytest

from model.calibration import (
    CalibrationError, Reading, errors_after_trim, production_errors, production_trim,
    worst_production_errors,
)

LSB = 0.0175
LOW, HIGH = 0.4, 2.05


def count_mode_reading(level_v, gain, offset_lsb):
    code = gain * level_v / LSB - 14 + offset_lsb
    return Reading(level_v, math.floor(2 * code) % 128)


def synthetic_part(gain, offset_lsb):
    return count_mode_reading(LOW, gain, offset_lsb), count_mode_reading(HIGH, gain, offset_lsb)


def test_synthetic_part_gets_its_trim_and_offset():
    result = production_trim(*synthetic_part(0.95, 0.3))
    assert result.trim == 11
    assert result.gain == pytest.approx(0.95, abs=0.006)
    expected_offset = 0.3 * 100 / 95 - 14
    # intercept quantisation of the two readings, plus the rounding to an eighth
    assert abs(result.offset_code_lsb - expected_offset) <= 0.42 + 0.0625


def test_nominal_part_keeps_trim_16():
    result = production_trim(*synthetic_part(1.0, 0.0))
    assert result.trim == 16
    assert result.offset_code_lsb == pytest.approx(-14.0, abs=0.25)


def test_offset_code_is_in_eighths():
    for offset in (-0.6, 0.13, 0.45):
        code = production_trim(*synthetic_part(1.0, offset)).offset_code_lsb
        assert code * 8 == round(code * 8)


@pytest.mark.parametrize("phase", [i / 8 for i in range(8)])
def test_review_part_ends_within_1pct(phase):
    # gain 1.024 and +0.55 LSB against the designed offset, at eight quantisation phases
    result = production_trim(*synthetic_part(1.024, 0.55 + phase / 2))
    assert result.trim in (18, 19)
    assert abs(1.024 * 100 / (84 + result.trim) - 1) < 0.01


def test_fast_and_slow_parts_move_the_trim_opposite_ways():
    assert production_trim(*synthetic_part(0.88, 0.0)).trim == 4
    assert production_trim(*synthetic_part(1.12, 0.0)).trim == 28


def test_wrapped_high_count_is_unwrapped():
    low, high = synthetic_part(1.0, 0.0)
    # 2.05 V counts 206 half LSBs, which reads 78
    assert high.count == 78
    assert production_trim(low, high).trim == 16


def test_trim_is_limited_to_the_code_range():
    assert production_trim(*synthetic_part(0.80, 0.0)).trim == 0
    assert production_trim(*synthetic_part(1.20, 0.0)).trim == 31


def test_levels_in_the_wrong_order_fail():
    low, high = synthetic_part(1.0, 0.0)
    with pytest.raises(CalibrationError, match="order"):
        production_trim(high, low)


@pytest.mark.parametrize("bad", [None, Reading(HIGH, 128), Reading(HIGH, -1),
                                 Reading(HIGH, "78"), Reading(float("nan"), 89)])
def test_missing_or_garbled_reading_fails(bad):
    low, _ = synthetic_part(1.0, 0.0)
    with pytest.raises(CalibrationError):
        production_trim(low, bad)


def test_errors_after_trim_from_a_known_line():
    fs_error, offset = errors_after_trim((1.1, 1.1 / LSB * 1.01 - 1.5),
                                         (2.1, 2.1 / LSB * 1.01 - 1.5), -1.75)
    assert fs_error == pytest.approx(1.0, abs=1e-9)
    assert offset == pytest.approx(0.25, abs=1e-9)


def test_errors_after_trim_sign_follows_the_slope():
    fs_error, _ = errors_after_trim((1.1, 1.1 / LSB * 0.98), (2.1, 2.1 / LSB * 0.98), 0)
    assert fs_error == pytest.approx(-2.0, abs=1e-9)
    with pytest.raises(CalibrationError):
        errors_after_trim((2.1, 118.0), (1.1, 60.0), 0)


def test_production_errors_of_a_part_that_trims_exactly():
    gain_error, offset_error = production_errors(0.95, 0.3)
    assert gain_error == pytest.approx(0.0, abs=1e-9)
    assert abs(offset_error) <= 0.42 + 0.0625


def test_production_errors_follow_the_trim_picked():
    gain_error, _ = production_errors(1.024, 0.55)
    low, high = (Reading(level, math.floor(2 * (1.024 * level / LSB - 14 + 0.55)) % 128)
                 for level in (LOW, HIGH))
    trim = production_trim(low, high).trim
    assert trim in (18, 19)
    assert gain_error == pytest.approx(100 * (1.024 * 100 / (84 + trim) - 1))
    assert gain_error < 0 if trim == 19 else gain_error > 0


def test_worst_production_error_in_both_orders():
    single = production_errors(1.024, 0.55)[0]
    assert worst_production_errors([1.024, 1.0], [0.55]) == pytest.approx(
        worst_production_errors([1.0, 1.024], [0.55]))
    assert worst_production_errors([1.0, 1.024], [0.55])[0] == pytest.approx(single)


def test_worst_production_error_over_the_trim_range_stays_inside_one_percent_and_a_bit():
    gains = [0.86 + 0.002 * step for step in range(141)]
    offsets = [-3 + 0.125 * step for step in range(49)]
    gain_error, offset_error = worst_production_errors(gains, offsets)
    # one trim step of 1% and the reading quantisation over 94 LSB
    assert 0.5 < abs(gain_error) <= 1.1
    assert abs(offset_error) <= 0.5


def test_production_sweep_with_nothing_or_garbage_fails():
    with pytest.raises(CalibrationError):
        worst_production_errors([], [0.0])
    with pytest.raises(ValueError):
        production_errors(float("nan"), 0.0)
