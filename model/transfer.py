"""Error model of ramp_adc: the code against VRECT from simulated block curves.

VRECT is divided by 7.5 and held, the held level is crossed by the ramp, and
the comparator edge stops the counter. With h the held level, t_cross(h) the
ramp's crossing time at trim 16 and t_delay(h) the comparator's delay, both in
clocks after the ramp release,

    code = floor(t_cross(h) * 100 / (84 + trim) + t_delay(h)) - 14

limited to 0 and 127. The ramp slope and its nonlinearity live in t_cross, the
comparator's systematic offset and its level-dependent delay in t_delay, and
the divider ratio and the sampler's error in h(VRECT). Every curve comes from
a block simulation at the corner.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model.calibration import (
    COUNT_MODULO, DESIGNED_OFFSET_LSB, LSB_V, MAIN_LEG_UNITS, NOMINAL_TRIM, PRODUCTION_LEVELS_V,
    Reading, production_trim,
)

DIVIDER_RATIO = 7.5
COMPARATOR_LSB_V = LSB_V / DIVIDER_RATIO
FULL_CODE = 127
HOLD_CAPACITANCE_F = 1e-12
BOLTZMANN = 1.380649e-23
HELD_TOLERANCE_V = 0.003
GRID_PER_LSB = 200


class ModelError(ValueError):
    pass


def _columns(name, *columns):
    arrays = []
    for column in columns:
        try:
            array = np.asarray(column, dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"{name}: not numbers: {column!r}") from error
        if array.ndim != 1:
            raise ModelError(f"{name}: expected one row of values, got shape {array.shape}")
        arrays.append(array)
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise ModelError(f"{name}: columns of unequal length {sorted(lengths)}")
    if lengths.pop() < 2:
        raise ModelError(f"{name}: needs at least two points")
    if not all(np.isfinite(array).all() for array in arrays):
        raise ModelError(f"{name}: a value is not finite")
    order = np.argsort(arrays[0], kind="stable")
    arrays = [array[order] for array in arrays]
    if np.any(np.diff(arrays[0]) <= 0):
        raise ModelError(f"{name}: repeated abscissa {arrays[0]}")
    return arrays


class SamplerCurve:
    """Held level against VRECT, the divider and the sampling switch together.

    held is the hold voltage at the ramp release, droop its rate of change
    afterwards (V/s), with the tap risen to VRECT once the divider opens.
    """

    def __init__(self, vrect, held, droop=None):
        if droop is None:
            droop = np.zeros(len(np.atleast_1d(vrect)))
        self.vrect, self.held_v, self.droop = _columns("sampler curve", vrect, held, droop)
        self.error = PchipInterpolator(self.vrect, self.held_v - self.vrect / DIVIDER_RATIO)
        self.droop_rate = PchipInterpolator(self.vrect, self.droop)

    def _check(self, vrect):
        vrect = np.asarray(vrect, dtype=float)
        if not np.isfinite(vrect).all():
            raise ModelError(f"VRECT is not finite: {vrect}")
        if vrect.min() < self.vrect[0] - 1e-9 or vrect.max() > self.vrect[-1] + 1e-9:
            raise ModelError(f"VRECT {vrect.min():.4g} to {vrect.max():.4g} V lies outside the "
                             f"simulated {self.vrect[0]:.4g} to {self.vrect[-1]:.4g} V")
        return vrect

    def held(self, vrect, after=0.0):
        """Hold voltage a time after the release (s)."""
        vrect = self._check(vrect)
        return vrect / DIVIDER_RATIO + self.error(vrect) + self.droop_rate(vrect) * after

    def held_error_lsb(self, vrect):
        return self.error(self._check(vrect)) / COMPARATOR_LSB_V

    def ratio(self):
        """Divider ratio of the best straight line through the held levels."""
        slope = np.polyfit(self.vrect, self.held_v, 1)[0]
        return 1 / slope


class CoreCurve:
    """Ramp crossing and comparator edge against the held level, at trim 16.

    Both times are in clocks after the ramp release. The delay is the edge less
    the crossing, so it holds the comparator's systematic offset too.
    """

    def __init__(self, held, crossing, edge):
        self.held_v, self.crossing_clk, self.edge_clk = _columns(
            "core curve", held, crossing, edge)
        if np.any(np.diff(self.crossing_clk) <= 0):
            raise ModelError(f"ramp crossing does not rise with the held level: {self.crossing_clk}")
        self.delay_clk = self.edge_clk - self.crossing_clk
        self.crossing = PchipInterpolator(self.held_v, self.crossing_clk)
        self.delay = PchipInterpolator(self.held_v, self.delay_clk)

    def check(self, held):
        held = np.asarray(held, dtype=float)
        low, high = self.held_v[0] - HELD_TOLERANCE_V, self.held_v[-1] + HELD_TOLERANCE_V
        if not np.isfinite(held).all() or held.min() < low or held.max() > high:
            raise ModelError(f"held level {np.min(held):.4g} to {np.max(held):.4g} V lies outside "
                             f"the simulated {self.held_v[0]:.4g} to {self.held_v[-1]:.4g} V")
        return held

    def slope_v_per_clk(self):
        return np.polyfit(self.crossing_clk, self.held_v, 1)[0]

    def ramp_inl_clk(self):
        """Largest distance of the crossings from their best straight line, in clocks."""
        fit = np.polyval(np.polyfit(self.held_v, self.crossing_clk, 1), self.held_v)
        return float(np.max(np.abs(self.crossing_clk - fit)))


def ramp_scale(trim):
    """Crossing time at a trim code against trim 16: the inverse ramp current ratio."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= 31:
        raise ModelError(f"trim code {trim!r} is not an integer from 0 to 31")
    return (MAIN_LEG_UNITS + NOMINAL_TRIM) / (MAIN_LEG_UNITS + trim)


@dataclass(frozen=True)
class Converter:
    sampler: SamplerCurve
    core: CoreCurve
    clock_s: float = 250e-9
    offset_v: float = 0.0

    def held(self, vrect, trim=NOMINAL_TRIM):
        """Held level at the crossing, with the droop up to the comparator edge."""
        held = self.sampler.held(vrect)
        if not np.any(self.sampler.droop_rate(np.asarray(vrect, dtype=float))):
            return held
        edge = self._edge_clk(held, trim)
        return self.sampler.held(vrect, after=edge * self.clock_s)

    def _edge_clk(self, held, trim):
        level = self.core.check(held + self.offset_v)
        return self.core.crossing(level) * ramp_scale(trim) + self.core.delay(level)

    def fraction(self, vrect, trim=NOMINAL_TRIM):
        """Fractional code: comparator edge in clocks after release, less the pre-ramp clocks."""
        return self._edge_clk(self.held(vrect, trim), trim) + DESIGNED_OFFSET_LSB

    def code(self, vrect, trim=NOMINAL_TRIM):
        fraction = self.fraction(vrect, trim)
        return np.clip(np.floor(fraction), 0, FULL_CODE).astype(int)

    def count(self, level_v, trim=NOMINAL_TRIM):
        """Count-mode reading in half LSBs, modulo 128, as the logic gives it."""
        half = math.floor(2 * float(self.fraction(level_v, trim)))
        return Reading(level_v, half % COUNT_MODULO)


def model_trim(production):
    """Production trim and offset codes from the model's own count-mode readings."""
    low, high = (production.count(level) for level in PRODUCTION_LEVELS_V)
    return production_trim(low, high)


@dataclass(frozen=True)
class Linearity:
    codes: np.ndarray
    widths_v: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def dnl_min(self):
        return float(np.min(self.dnl))


def linearity(transfer, low, high):
    """INL and DNL of every code lying wholly between low and high.

    transfer gives the fractional code of an array of inputs. Each code's width
    is the length of input over which floor(transfer) equals it, so a missing
    code has width zero and a code met twice on a non-monotonic transfer counts
    both stretches. DNL is each width against the mean width, INL the sum of
    the DNL below each code's lower edge, which is the distance from the line
    through the first and last edges.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ModelError(f"range {low} to {high} is not increasing")

    def code_of(value):
        fraction = np.asarray(transfer(np.atleast_1d(value)), dtype=float)
        if not np.isfinite(fraction).all():
            raise ModelError("the transfer gave a value that is not finite")
        return np.clip(np.floor(fraction), 0, FULL_CODE)

    def level(value):
        return float(np.asarray(transfer(np.atleast_1d(value)), dtype=float)[0])

    # every crossing of an integer, refined on a fine grid
    points = max(int((high - low) / LSB_V * GRID_PER_LSB), 2) + 1
    grid = np.linspace(low, high, points)
    fraction = np.asarray(transfer(grid), dtype=float)
    if fraction.shape != grid.shape or not np.isfinite(fraction).all():
        raise ModelError("the transfer gave no finite value for every input")
    edges = [low, high]
    floors = np.floor(fraction)
    for index in np.nonzero(floors[1:] != floors[:-1])[0]:
        start, stop = grid[index], grid[index + 1]
        for boundary in range(int(min(floors[index], floors[index + 1])) + 1,
                              int(max(floors[index], floors[index + 1])) + 1):
            edges.append(brentq(lambda v: level(v) - boundary, start, stop, xtol=1e-12))
    edges = np.unique(edges)

    # widths of the codes between the two cut ones
    middles = (edges[1:] + edges[:-1]) / 2
    segment_codes = code_of(middles)
    first, last = int(code_of(low)[0]), int(code_of(high)[0])
    if last - first < 3:
        raise ModelError(f"codes {first} to {last} are too few for a linearity figure")
    codes = np.arange(first + 1, last)
    widths = np.array([np.sum(np.diff(edges)[segment_codes == code]) for code in codes])
    mean_width = widths.sum() / len(codes)
    dnl = widths / mean_width - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return Linearity(codes, widths, dnl, inl)


def ktc_noise_v(temp_c, capacitance_f=HOLD_CAPACITANCE_F):
    if not capacitance_f > 0 or not temp_c > -273.15:
        raise ModelError(f"no kT/C for {capacitance_f} F at {temp_c} C")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance_f)


def input_noise_lsb(comparator_v, ktc_v):
    """Input-referred noise in LSB rms, from the comparator's .noise and kT/C."""
    for value in (comparator_v, ktc_v):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"noise {value!r} is not a positive number")
    return math.hypot(comparator_v, ktc_v) / COMPARATOR_LSB_V


def largest_difference(model_codes, transistor_codes):
    """Largest distance between the model's codes and the transistor codes, in LSB."""
    model_codes, transistor_codes = list(model_codes), list(transistor_codes)
    if not model_codes or len(model_codes) != len(transistor_codes):
        raise ModelError(f"{len(model_codes)} model codes against "
                         f"{len(transistor_codes)} transistor codes")
    worst = None
    for ours, theirs in zip(model_codes, transistor_codes):
        for code in (ours, theirs):
            if isinstance(code, bool) or not isinstance(code, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(code):
                raise ModelError(f"code {code!r} is not a number")
        difference = abs(float(ours) - float(theirs))
        worst = difference if worst is None else max(worst, difference)
    return worst
