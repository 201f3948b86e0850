import math

import numpy as np
import pytest

from model.transfer import (
    COMPARATOR_LSB_V, Converter, CoreCurve, ModelError, SamplerCurve, input_noise_lsb,
    ktc_noise_v, largest_difference, linearity, model_trim, ramp_scale,
)

LSB = 0.0175
VRECT = np.linspace(0.3, 2.3, 21)
HELD = np.linspace(0.02, 0.31, 30)


def ideal_sampler(error_v=0.0, droop=0.0):
    return SamplerCurve(VRECT, VRECT / 7.5 + error_v, np.full(len(VRECT), droop))


def ideal_core(gain=1.0, delay_clk=0.0, bend_clk=0.0):
    # one LSB of VRECT is one clock of ramp at trim 16
    crossing = gain * HELD / COMPARATOR_LSB_V + bend_clk * ((HELD - 0.02) / 0.29) ** 2
    return CoreCurve(HELD, crossing, crossing + delay_clk)


def ideal(**core):
    return Converter(ideal_sampler(), ideal_core(**core))


# sampler: divider ratio, held error and droop

def test_held_level_is_the_divided_rail_plus_the_sampler_error():
    sampler = ideal_sampler(error_v=-0.0014)
    assert sampler.held(1.5) == pytest.approx(0.2 - 0.0014, abs=1e-12)
    assert sampler.held_error_lsb(1.5) == pytest.approx(-0.6, abs=1e-9)
    assert sampler.ratio() == pytest.approx(7.5, rel=1e-9)


def test_droop_moves_the_held_level_with_time_and_sign():
    rising = ideal_sampler(droop=200.0)
    falling = ideal_sampler(droop=-200.0)
    assert rising.held(1.5, after=5e-6) - rising.held(1.5) == pytest.approx(1e-3, abs=1e-12)
    assert falling.held(1.5, after=5e-6) - falling.held(1.5) == pytest.approx(-1e-3, abs=1e-12)


def test_held_level_outside_the_simulated_rail_fails():
    with pytest.raises(ModelError, match="outside"):
        ideal_sampler().held(2.4)


# core: ramp slope, nonlinearity and comparator delay

def test_core_curve_splits_crossing_and_delay():
    core = ideal_core(delay_clk=0.6)
    assert core.crossing(0.14) == pytest.approx(60.0, abs=1e-9)
    assert core.delay(0.14) == pytest.approx(0.6, abs=1e-12)
    assert core.slope_v_per_clk() == pytest.approx(COMPARATOR_LSB_V, rel=1e-9)
    assert core.ramp_inl_clk() == pytest.approx(0.0, abs=1e-9)


def test_edge_before_crossing_gives_a_negative_delay():
    core = ideal_core(delay_clk=-0.25)
    assert core.delay(0.2) == pytest.approx(-0.25, abs=1e-12)


def test_bent_ramp_shows_in_its_inl():
    # a parabola of 0.4 clock peak ends 0.4/6 from its best straight line
    core = ideal_core(bend_clk=0.4)
    assert core.ramp_inl_clk() == pytest.approx(0.4 / 6, rel=0.05)


def test_held_level_far_outside_the_core_curve_fails():
    core = ideal_core()
    with pytest.raises(ModelError, match="outside"):
        Converter(ideal_sampler(), core).fraction(2.5)


def test_crossing_that_falls_with_the_level_fails():
    with pytest.raises(ModelError, match="does not rise"):
        CoreCurve(HELD, HELD[::-1] / COMPARATOR_LSB_V, HELD[::-1] / COMPARATOR_LSB_V)


@pytest.mark.parametrize("columns", [
    ([0.1], [40.0], [40.5]),
    ([0.1, 0.2], [40.0, 80.0], [40.5]),
    ([0.1, 0.2], [40.0, float("nan")], [40.5, 80.5]),
    ([0.1, 0.1], [40.0, 80.0], [40.5, 80.5]),
    ([0.1, "garbled"], [40.0, 80.0], [40.5, 80.5]),
])
def test_missing_or_garbled_core_points_fail(columns):
    with pytest.raises(ModelError):
        CoreCurve(*columns)


def test_missing_or_garbled_sampler_points_fail():
    with pytest.raises(ModelError):
        SamplerCurve([1.0], [0.133])
    with pytest.raises(ModelError):
        SamplerCurve([1.0, 2.0], [0.133, float("inf")])
    with pytest.raises(ModelError):
        SamplerCurve([1.0, 2.0], [0.133])


# transfer: quantisation, designed offset, trim and comparator offset

def test_ideal_part_reads_the_designed_code():
    converter = ideal()
    for vrect in (1.0, 1.6, 2.2):
        assert converter.code(vrect) == math.floor(vrect / LSB) - 14
    assert converter.fraction(1.6) == pytest.approx(1.6 / LSB - 14, abs=1e-9)


def test_delay_adds_to_the_fraction():
    assert ideal(delay_clk=0.5).fraction(1.6) == pytest.approx(1.6 / LSB - 13.5, abs=1e-9)


def test_trim_scales_the_ramp_crossing_only():
    converter = ideal(delay_clk=0.5)
    assert ramp_scale(16) == 1.0
    assert ramp_scale(26) == pytest.approx(100 / 110)
    expected = 1.6 / LSB * 100 / 110 + 0.5 - 14
    assert converter.fraction(1.6, trim=26) == pytest.approx(expected, abs=1e-9)
    assert converter.fraction(1.6, trim=6) > converter.fraction(1.6, trim=16)


@pytest.mark.parametrize("trim", [-1, 32, 16.0, True, None])
def test_trim_outside_the_codes_fails(trim):
    with pytest.raises(ModelError):
        ramp_scale(trim)


def test_comparator_offset_shifts_the_code_by_its_lsb():
    converter = Converter(ideal_sampler(), ideal_core(), offset_v=COMPARATOR_LSB_V)
    assert converter.fraction(1.6) == pytest.approx(1.6 / LSB - 13, abs=1e-9)
    lower = Converter(ideal_sampler(), ideal_core(), offset_v=-COMPARATOR_LSB_V)
    assert lower.fraction(1.6) == pytest.approx(1.6 / LSB - 15, abs=1e-9)


def test_droop_reaches_the_code_at_the_edge():
    # +100 V/s over 91.4 clocks of 250 ns raises the hold by 2.29 mV, about one comparator LSB
    converter = Converter(ideal_sampler(droop=100.0), ideal_core())
    shift = 100.0 * (1.6 / LSB) * 250e-9 / COMPARATOR_LSB_V
    assert converter.fraction(1.6) == pytest.approx(1.6 / LSB - 14 + shift, abs=0.02)


def test_code_is_limited_to_0_and_127():
    converter = Converter(ideal_sampler(), ideal_core(gain=1.2))
    assert converter.code(2.2) == 127
    assert converter.code(0.3) == 6
    assert ideal(delay_clk=-5.0).code(0.3) == 0


def test_count_mode_reads_half_lsbs_modulo_128():
    converter = ideal()
    # 2.05 V counts 206 half LSBs, which reads 78, and 0.4 V counts 17
    assert converter.count(2.05).count == 78
    assert converter.count(0.4).count == 17


@pytest.mark.parametrize("gain, trim", [(1.0, 16), (1.05, 21), (0.95, 11)])
def test_model_trim_follows_the_ramp(gain, trim):
    assert model_trim(ideal(gain=gain)).trim == trim


def test_model_trim_removes_the_gain():
    converter = ideal(gain=1.08)
    trim = model_trim(converter).trim
    slope = (converter.fraction(2.0, trim) - converter.fraction(1.2, trim)) / (0.8 / LSB)
    assert abs(slope - 1) < 0.006


# linearity

def staircase(widths_lsb, first_code=50):
    """Transfer whose codes from first_code on have the given widths, in LSB of input."""
    edges = np.concatenate(([0.0], np.cumsum(widths_lsb))) * LSB + 1.0
    codes = first_code + np.arange(len(edges))

    def transfer(vrect):
        return np.interp(vrect, edges, codes, left=np.nan, right=np.nan)
    return transfer, edges[0], edges[-1]


def test_ideal_transfer_is_linear():
    result = linearity(lambda v: v / LSB - 14, 1.0, 2.2)
    assert result.inl_max == pytest.approx(0.0, abs=1e-6)
    assert result.dnl_min == pytest.approx(0.0, abs=1e-6)
    assert result.codes[0] == 44 and result.codes[-1] == 110


def test_gain_is_not_counted_as_linearity():
    result = linearity(lambda v: 1.1 * v / LSB - 14, 1.0, 2.2)
    assert result.inl_max == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("where", [1, 8])
def test_narrow_code_sets_the_smallest_dnl_wherever_it_lies(where):
    widths = [1.0] * 10
    widths[where] = 0.5
    widths[9 - where] = 1.5
    transfer, low, high = staircase([1.0] + widths + [1.0])
    result = linearity(transfer, low + 0.5 * LSB, high - 0.5 * LSB)
    assert len(result.codes) == 10
    assert result.dnl_min == pytest.approx(-0.5, abs=1e-6)
    assert result.codes[np.argmin(result.dnl)] == 51 + where


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("where", [2, 7])
def test_largest_inl_is_found_either_way_and_either_sign(sign, where):
    # one code wider, then one as much narrower, leaves a step of that size in the INL
    widths = [1.0] * 10
    widths[where] += 0.4 * sign
    widths[where + 1] -= 0.4 * sign
    other = 9 - where - 1
    widths[other] += 0.1 * sign
    widths[other + 1] -= 0.1 * sign
    transfer, low, high = staircase([1.0] + widths + [1.0])
    result = linearity(transfer, low + 0.5 * LSB, high - 0.5 * LSB)
    assert result.inl_max == pytest.approx(0.4, abs=1e-6)
    assert result.inl[np.argmax(np.abs(result.inl))] == pytest.approx(0.4 * sign, abs=1e-6)


def test_missing_code_has_dnl_of_minus_one():
    # a jump of two LSB at 1.5 V steps over code 72
    transfer = lambda v: np.where(v < 1.5, v / LSB - 14, v / LSB - 12)  # noqa: E731
    result = linearity(transfer, 1.0, 2.2)
    assert result.dnl_min == pytest.approx(-1.0, abs=1e-6)


def test_code_met_twice_counts_both_stretches():
    # the transfer folds back by half an LSB at 1.6 V, so the code there is met twice
    def transfer(vrect):
        fold = np.clip(vrect - 1.6, 0, 0.5 * LSB)
        return (vrect - 2 * fold) / LSB - 14
    result = linearity(transfer, 1.0, 2.2)
    # code 77 spans 3/7 + 3/7 + 1 LSB, against a mean of 67/66
    dnl = dict(zip(result.codes, result.dnl))
    assert dnl[77] == pytest.approx((13 / 7) / (67 / 66) - 1, abs=1e-6)
    assert dnl[76] == pytest.approx((8 / 7) / (67 / 66) - 1, abs=1e-6)


@pytest.mark.parametrize("transfer", [lambda v: v * np.nan, lambda v: v[:-1] / LSB])
def test_garbled_transfer_fails(transfer):
    with pytest.raises(ModelError):
        linearity(transfer, 1.0, 2.2)


def test_reversed_or_short_range_fails():
    with pytest.raises(ModelError):
        linearity(lambda v: v / LSB, 2.2, 1.0)
    with pytest.raises(ModelError):
        linearity(lambda v: v / LSB, 1.0, 1.03)


# noise

def test_ktc_of_the_hold_capacitor():
    assert ktc_noise_v(27.0) == pytest.approx(64.4e-6, rel=0.002)
    assert ktc_noise_v(70.0) == pytest.approx(68.8e-6, rel=0.002)
    assert ktc_noise_v(27.0, 4e-12) == pytest.approx(32.2e-6, rel=0.002)


def test_noise_adds_in_power_at_the_comparator():
    assert input_noise_lsb(30e-6, 40e-6) == pytest.approx(50e-6 / COMPARATOR_LSB_V, rel=1e-9)
    assert input_noise_lsb(2.333e-3, 0.0) == pytest.approx(1.0, rel=0.001)


@pytest.mark.parametrize("value", [None, float("nan"), -1e-6, "93"])
def test_missing_or_garbled_noise_fails(value):
    with pytest.raises(ModelError):
        input_noise_lsb(value, 64e-6)


# agreement

@pytest.mark.parametrize("model, transistor", [([60, 118], [61, 115]), ([118, 60], [115, 61])])
def test_largest_difference_either_order(model, transistor):
    assert largest_difference(model, transistor) == 3
    assert largest_difference(transistor, model) == 3


@pytest.mark.parametrize("model, transistor", [
    ([], []), ([60], []), ([60], [None]), ([float("nan")], [60]), ([True], [1]),
])
def test_missing_or_garbled_codes_fail(model, transistor):
    with pytest.raises(ModelError):
        largest_difference(model, transistor)
