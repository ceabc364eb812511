"""A cap_cmim: Metal5 bottom plate, MIM, TopVia1 array and TopMetal1 top plate."""

from typing import NamedTuple

import klayout.db as db

from . import rules as r
from .draw import Canvas, nm, spread


class Frame(NamedTuple):
    """Outline of a drawn cap in nm about its MIM's lower left corner, and its Metal4 terminals."""

    left: int
    bottom: int
    right: int
    top: int
    plus_y: int
    minus_y: int

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


def frame(cap):
    width, height = nm(cap.w), nm(cap.l)
    over_y = max(r.TM1_OVER_MIM, -(-(r.TM1_MIN - height) // 2))
    plus_y = max(height + over_y - r.TM1_MIN // 2, r.ISLAND)
    left = r.ISLAND_RIGHT - r.ISLAND // 2 - r.TOPVIA // 2 - r.TOPVIA_IN_TM1
    bottom = -r.MIM_IN_M5
    top = max(height + r.MIM_IN_M5, plus_y + r.TM1_MIN // 2)
    return Frame(left, bottom, width + r.MIM_IN_M5, top, plus_y, bottom + r.TRACK // 2)


def draw_cap(layout, name, cap):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    width, height = nm(cap.w), nm(cap.l)
    half_via = r.VIA // 2
    outline = frame(cap)

    # plates
    canvas.box("MIM", 0, 0, width, height)
    bottom = db.Box(-r.M5_LEFT_MARGIN, -r.MIM_IN_M5, width + r.MIM_IN_M5, height + r.MIM_IN_M5)
    canvas.box("Metal5", bottom.left, bottom.bottom, bottom.right, bottom.top)
    over_x = max(r.TM1_OVER_MIM, -(-(r.TM1_MIN - width) // 2))
    over_y = max(r.TM1_OVER_MIM, -(-(r.TM1_MIN - height) // 2))
    xs = spread(r.TOPVIA_IN_MIM, width - r.TOPVIA_IN_MIM, r.TOPVIA, r.TOPVIA_SPACE)
    ys = spread(r.TOPVIA_IN_MIM, height - r.TOPVIA_IN_MIM, r.TOPVIA, r.TOPVIA_SPACE)
    for x in xs:
        for y in ys:
            canvas.square("TopVia1", x, y, r.TOPVIA)

    # top plate down to Metal4 through an island of Metal5
    plus_y, tm1_left = outline.plus_y, outline.left
    island = r.ISLAND_RIGHT - r.ISLAND // 2
    # The plate and its arm share their right edge, because a short jog between
    # them would break the 1.64 um width of TopMetal1.
    plate = db.Region(db.Box(-over_x, -over_y, width + over_x, height + over_y))
    plate += db.Region(db.Box(tm1_left, plus_y - r.TM1_MIN // 2, width + over_x, plus_y + r.TM1_MIN // 2))
    canvas.shapes("TopMetal1").insert(plate.merged())
    canvas.square("Metal5", island, plus_y, r.ISLAND)
    canvas.square("TopVia1", island, plus_y, r.TOPVIA)
    canvas.square("Via4", island, plus_y, r.VIA)
    canvas.box("Metal4", tm1_left, plus_y - r.TRACK // 2, island + half_via + r.VIA_END, plus_y + r.TRACK // 2)

    # bottom plate down to Metal4 along its left margin
    minus_y = outline.minus_y
    rows = max(1, (height + 2 * r.MIM_IN_M5 - r.TRACK) // r.VIA4_PITCH)
    column = [minus_y + step * r.VIA4_PITCH for step in range(rows)]
    for y in column:
        canvas.square("Via4", r.VIA4_COLUMN, y, r.VIA)
    canvas.box("Metal4", r.VIA4_COLUMN - r.TRACK // 2, minus_y - r.TRACK // 2,
               r.VIA4_COLUMN + r.TRACK // 2, column[-1] + half_via + r.VIA_END)
    canvas.box("Metal4", tm1_left, minus_y - r.TRACK // 2, r.VIA4_COLUMN, minus_y + r.TRACK // 2)
    return cell
