"""Layout of the drawn cells: MOS rows in guard rings, a Metal3 trunk per net, and MIM caps."""

from pathlib import Path

import klayout.db as db

from .. import cells
from . import rules as r
from .cap import draw_cap
from .describe import check, load
from .draw import Canvas, LayoutError
from .order import pair_order
from .row import draw_row

__all__ = ["LayoutError", "build", "check", "load", "pair_order", "write"]

VIAS = {"Metal2": "Via2", "Metal4": "Via3"}


def _place(top, block, x, y):
    """Place block with its outline's lower left corner at (x, y); returns the shift."""
    shift = db.Trans(x - block.box.left, y - block.box.bottom)
    top.insert(db.CellInstArray(block.cell.cell_index(), shift))
    return shift


def build(cell):
    check(cell)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    canvas = Canvas(layout, top)

    # rows, stacked upwards
    wires = []
    y = 0
    right = 0
    for group in cell.groups:
        block = draw_row(layout, f"{cell.name}_{group.name}", group)
        shift = _place(top, block, 0, y)
        wires += [(track.net, track.layer, shift.disp.y + track.y, shift.disp.x + track.end) for track in block.tracks]
        y += block.box.height() + r.ROW_GAP
        right = max(right, block.box.width())

    # one trunk per net in the channel
    nets = list(dict.fromkeys(net for net, *_ in wires))
    for cap in cell.caps:
        nets += [net for net in (cap.plus, cap.minus) if net not in nets]
    channel = right + r.CHANNEL_GAP
    trunk = {net: channel + r.TRUNK // 2 + index * r.TRUNK_PITCH for index, net in enumerate(nets)}

    # caps, beyond the channel
    y = 0
    beyond = channel + len(nets) * r.TRUNK_PITCH + r.CAP_GAP
    for cap in cell.caps:
        block = draw_cap(layout, f"{cell.name}_{cap.name}", cap)
        shift = _place(top, block, beyond, y)
        wires += [(track.net, track.layer, shift.disp.y + track.y, shift.disp.x + track.end) for track in block.tracks]
        y += block.box.height() + r.CAP_GAP

    # wires onto the trunks
    reach = {}
    for net, layer, y, end in wires:
        x = trunk[net]
        low, high = sorted((end, x))
        canvas.box(layer, low - r.TRUNK // 2, y - r.TRACK // 2, high + r.TRUNK // 2, y + r.TRACK // 2)
        canvas.square(VIAS[layer], x, y, r.VIA)
        reach.setdefault(net, []).append(y)
    for net, ys in reach.items():
        x = trunk[net]
        bottom = min(ys) - r.TRUNK_END
        top_end = max(ys) + r.TRUNK_END
        canvas.box("Metal3", x - r.TRUNK // 2, bottom, x + r.TRUNK // 2, top_end)

    # port labels on the trunks
    for port in cell.ports:
        x = trunk[port]
        ys = reach[port]
        y = (min(ys) + max(ys)) // 2 // r.GRID * r.GRID
        canvas.box("Metal3.pin", x - r.TRUNK // 2, y - r.TRUNK // 2, x + r.TRUNK // 2, y + r.TRUNK // 2)
        canvas.text("Metal3.text", port, x, y)

    box = top.bbox()
    canvas.box("prBoundary", box.left, box.bottom, box.right, box.top)
    return layout


def write(cell, folder):
    path = Path(folder) / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    build(cell).write(str(path))
    return path


def describe(name):
    """A cell of kelcap.cells by name, or one described in a TOML file."""
    if name.endswith(".toml"):
        return load(name)
    try:
        return cells.get(name)
    except KeyError as error:
        raise LayoutError(error.args[0]) from None
