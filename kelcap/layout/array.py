"""Pitch and capacitance of the square cap_cmim units of a common-centroid array."""

import math
import numbers

from ..ccii import CMIM_AREA, CMIM_CORNER, CMIM_PERIMETER, cap_cmim
from . import rules as r
from .draw import LayoutError


def _on_grid_up(value):
    return math.ceil(value / r.GRID - 1e-9) * r.GRID


def _smallest_side():
    side = _on_grid_up(r.MIM_MIN)
    while side * side < r.MIM_MIN_AREA:
        side += r.GRID
    return side


MIN_SIDE = _smallest_side()
MAX_SIDE = math.isqrt(int(r.MIM_MAX_AREA)) // r.GRID * r.GRID

# The pad must hold a TopVia2 for the TopMetal2 wiring above, which needs more
# TopMetal1 than TM1.a or the TopVia1 enclosure.
PAD = max(r.TM1_MIN, r.TOPVIA2 + 2 * r.TOPVIA2_IN_TM1, r.TOPVIA + 2 * r.TOPVIA_IN_TM1)


def side_nm(side):
    """The unit side in nm, refused outside the smallest and largest square MIM on the grid.

    Sides off the grid are taken as they are, so that an optimiser can move
    the side smoothly. Only side_for and the tiler round them.
    """
    if isinstance(side, bool) or not isinstance(side, numbers.Real) or not math.isfinite(side):
        raise LayoutError(f"the unit side must be a number of um, not {side!r}")
    value = side * 1000
    if abs(value - round(value)) < 1e-6:
        value = round(value)
    if value < MIN_SIDE:
        raise LayoutError(f"the unit side {side} um is below the smallest square MIM of {MIN_SIDE / 1000} um "
                          f"(MIM.a {r.MIM_MIN / 1000} um, MIM.f {r.MIM_MIN_AREA / 1e6} um2)")
    if value > MAX_SIDE:
        raise LayoutError(f"the unit side {side} um is above the largest square MIM of {MAX_SIDE / 1000} um "
                          f"(MIM.g {r.MIM_MAX_AREA / 1e6} um2)")
    return value


def plate_nm(side):
    return side_nm(side) + 2 * r.MIM_IN_M5


def metal5_space(plate):
    """Metal5 space in nm between two square plates of side plate (nm) that face each other along a whole side."""
    # The deck's width tests size down by half the limit, so a plate of exactly
    # the limit does not count as wider, and its run must exceed the limit too.
    # We keep Mn.e and Mn.f even though the kit's KLayout deck flagged neither
    # between equal plates in our trial arrays (its two-layer check with a
    # projection limit returned nothing there).
    if plate > r.M5_HUGE and plate > r.M5_HUGE_RUN:
        return r.M5_HUGE_SPACE
    if plate > r.M5_WIDE and plate > r.M5_WIDE_RUN:
        return r.M5_WIDE_SPACE
    return r.M5_SPACE


def pitch_nm(side):
    mim = side_nm(side)
    plate = mim + 2 * r.MIM_IN_M5

    # Each plate gets its Via4s from the Metal4 below, under its own MIM. The
    # KLayout deck allows that, but Magic's MIM.i keeps Via4 0.81 um from the MIM,
    # which this pitch leaves no room for.
    limits = (
        plate + metal5_space(plate),
        mim + r.MIM_SPACE,
        PAD + r.TM1_SPACE,
        (mim + PAD) / 2 + r.TM1_TO_MIM,
    )
    return _on_grid_up(max(limits))


def unit_pitch(side):
    """Centre-to-centre pitch in um of units of side um, the same in both directions."""
    return pitch_nm(side) / 1000


def unit_capacitance(side, corner="typ"):
    """Capacitance in F of one unit of side um at a cap corner (typ, bcs or wcs)."""
    side_nm(side)
    if corner not in CMIM_CORNER:
        raise LayoutError(f"no cap corner {corner!r}; known: {', '.join(CMIM_CORNER)}")
    return cap_cmim(side, side, corner)


def side_for(capacitance):
    """Smallest unit side in um on the grid whose unit reaches capacitance (F) at typ."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, numbers.Real) \
            or not math.isfinite(capacitance) or capacitance <= 0:
        raise LayoutError(f"the unit capacitance must be a positive number of F, not {capacitance!r}")
    largest = unit_capacitance(MAX_SIDE / 1000)
    if capacitance > largest:
        raise LayoutError(f"{capacitance:.4g} F is more than the largest unit holds ({largest:.4g} F at "
                          f"{MAX_SIDE / 1000} um)")

    # first guess from the quadratic in the side, then one grid step at a time
    area, edge = CMIM_AREA, 4 * CMIM_PERIMETER
    guess = (-edge + math.sqrt(edge * edge + 4 * area * capacitance)) / (2 * area)
    side = min(max(_on_grid_up(guess * 1000), MIN_SIDE), MAX_SIDE)
    while side > MIN_SIDE and unit_capacitance((side - r.GRID) / 1000) >= capacitance:
        side -= r.GRID
    while unit_capacitance(side / 1000) < capacitance:
        side += r.GRID
    return side / 1000
