"""Layout area of a sizing, at the pitch of the layout generator and of the cap tiler."""

import numbers
from dataclasses import dataclass
from typing import NamedTuple

from ..cells import Cell
from ..layout import rules as r
from ..layout.array import pitch_nm, plate_nm
from ..layout.describe import check
from ..layout.draw import LayoutError, nm
from ..layout.row import row_nets


@dataclass(frozen=True)
class Array:
    """A cap_cmim array of columns x rows units inside one ring of dummies, sizes in um.

    dummies counts the ring and any empty slot of the grid. width and height
    are those of the outer Metal5 edges.
    """

    columns: int
    rows: int
    dummies: int
    pitch: float
    width: float
    height: float
    area: float


class Box(NamedTuple):
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


@dataclass(frozen=True)
class _Block:
    """Outline of a drawn block in nm, its track heights above its bottom edge and its nets."""

    width: int
    height: int
    tracks: tuple
    nets: frozenset


# cap arrays

def _grid(columns, rows, units, pitch, plate):
    width = (columns + 1) * pitch + plate
    height = (rows + 1) * pitch + plate
    return Array(columns, rows, (columns + 2) * (rows + 2) - units, pitch / 1000,
                 width / 1000, height / 1000, width * height / 1e6)


def least(grids):
    """The grid of least area, and of fewer columns among equal areas."""
    return min(grids, key=lambda grid: (grid.area, grid.columns))


def array(units, side):
    """One common-centroid array of units of side um, all capacitors of both halves together."""
    if isinstance(units, bool) or not isinstance(units, numbers.Integral):
        raise LayoutError(f"the unit count must be a whole number, not {units!r}")
    if units <= 0:
        raise LayoutError(f"the unit count must be above zero, not {units}")
    pitch, plate = pitch_nm(side), plate_nm(side)
    return least(_grid(columns, -(-units // columns), units, pitch, plate) for columns in range(1, units + 1))


# transistor rows, as kelcap.layout.row draws them

def _row(group):
    width, length = nm(group.finger_w), nm(group.length)
    gates, strips = row_nets(group)
    pitch = length + r.STRIP
    half_via = r.VIA // 2
    strip_tracks = [width + r.FIRST_STRIP_TRACK + index * r.TRACK_PITCH for index, _ in enumerate(dict.fromkeys(strips))]
    gate_tracks = [r.FIRST_GATE_TRACK - index * r.TRACK_PITCH for index, _ in enumerate(dict.fromkeys(gates))]

    # content inside the ring
    implant = r.PSD_OVER_GATE if group.is_pmos else 0
    left = min(-implant, r.STRIP // 2 - r.STRIP_METAL // 2)
    right = len(gates) * pitch + r.STRIP + implant
    cont_bottom = r.GATE_CONT_TOP - r.CONT
    bottom = min(-implant, cont_bottom - r.CONT_IN_POLY, min(gate_tracks) - half_via - r.VIA_END)
    top = max(width + implant, width + r.GATE_END, max(strip_tracks) + half_via + r.VIA_END)

    # ring and its well or implant outline
    line = r.RING_MARGIN + r.RING_ACTIV // 2
    outer = r.RING_ACTIV // 2 + (r.NWELL_OVER_TAP if group.is_pmos else r.PSD_OVER_TAP)
    base = bottom - line - outer
    tie = bottom - line
    tracks = tuple(y - base for y in (*strip_tracks, *gate_tracks, tie))
    nets = frozenset(strips) | frozenset(gates) | {group.bulk}
    return _Block(right - left + 2 * (line + outer), top - bottom + 2 * (line + outer), tracks, nets)


def row(group):
    """Width and height in um of one transistor row in its guard ring."""
    check(Cell("row", (group.source,), (group,)))
    block = _row(group)
    return Box(block.width / 1000, block.height / 1000)


# single cap_cmim blocks, as kelcap.layout.cap draws them

def _cap(cap):
    width, height = nm(cap.w), nm(cap.l)
    over_y = max(r.TM1_OVER_MIM, -(-(r.TM1_MIN - height) // 2))
    plus = max(height + over_y - r.TM1_MIN // 2, r.ISLAND)
    left = r.ISLAND_RIGHT - r.ISLAND // 2 - r.TOPVIA // 2 - r.TOPVIA_IN_TM1
    bottom = -r.MIM_IN_M5
    top = max(height + r.MIM_IN_M5, plus + r.TM1_MIN // 2)
    minus = bottom + r.TRACK // 2
    return _Block(width + r.MIM_IN_M5 - left, top - bottom, (plus - bottom, minus - bottom),
                  frozenset((cap.plus, cap.minus)))


# whole cells, as kelcap.layout.build places them

def cell_box(cell):
    """Width and height in um of the bounding box of a whole drawn cell."""
    check(cell)
    rows = [_row(group) for group in cell.groups]
    caps = [_cap(cap) for cap in cell.caps]
    nets = frozenset().union(*(block.nets for block in rows + caps))

    # rows and caps stacked upwards, each stack from zero
    tracks = []
    tops = []
    for blocks, gap in ((rows, r.ROW_GAP), (caps, r.CAP_GAP)):
        y = 0
        for block in blocks:
            tracks += [y + track for track in block.tracks]
            tops.append(y + block.height)
            y += block.height + gap

    # trunk channel, then the cap column
    channel = max(block.width for block in rows) + r.CHANNEL_GAP
    right = channel + (len(nets) - 1) * r.TRUNK_PITCH + r.TRUNK
    if caps:
        right = max(right, channel + len(nets) * r.TRUNK_PITCH + r.CAP_GAP + max(block.width for block in caps))

    # trunks run past their lowest and highest track
    bottom = min(0, min(tracks) - r.TRUNK_END)
    top = max(*tops, max(tracks) + r.TRUNK_END)
    return Box(right / 1000, (top - bottom) / 1000)


def cell(cell):
    """Bounding-box area in um2 of a whole drawn cell."""
    return cell_box(cell).area
