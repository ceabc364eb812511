"""Layout area of a sizing, at the pitch of the layout generator and of the cap tiler."""

import functools
import numbers
from dataclasses import dataclass
from typing import NamedTuple

from ..cells import Cell
from ..layout.array import pitch_nm, plate_nm
from ..layout.describe import check
from ..layout.draw import LayoutError
from ..layout.place import plan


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


# transistor cells, as kelcap.layout.place places them

def cell_box(cell):
    """Width and height in um of the outline of a whole drawn cell."""
    check(cell)
    left, bottom, right, top = plan(cell).outline
    return Box((right - left) / 1000, (top - bottom) / 1000)


def cell(cell):
    """Outline area in um2 of a whole drawn cell."""
    return cell_box(cell).area


@functools.lru_cache(maxsize=256)
def row(group):
    """Width and height in um of one group drawn alone, in a ring of its own."""
    return cell_box(Cell("row", (group.source,), (group,)))
