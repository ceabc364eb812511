"""Drawing helpers shared by the rows, the caps and the top cell."""

import klayout.db as db

from .. import kit
from . import rules


class LayoutError(ValueError):
    pass


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    return int(round(value / rules.GRID)) * rules.GRID


def spread(low, high, size, space):
    """Centres of as many cuts as fit between low and high, as a centred array."""
    count = max(1, (high - low + space) // (size + space))
    span = count * size + (count - 1) * space
    start = snap(low + (high - low - span) / 2)
    return [start + size // 2 + step * (size + space) for step in range(count)]


def even(low, high, pitch):
    """Points from low to high, both ends included, at least pitch apart."""
    count = max(1, (high - low) // pitch)
    return [snap(low + step * (high - low) / count) for step in range(count + 1)]


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*kit.LAYERS[layer]))

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def text(self, layer, string, x, y):
        self.shapes(layer).insert(db.Text(string, db.Trans(x, y)))
