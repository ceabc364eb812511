"""Layout of the drawn cells from their compact placement (kelcap.layout.place)."""

from pathlib import Path

import klayout.db as db

from .. import cells, kit
from . import rules as r
from . import tiler
from .cap import draw_cap
from .describe import check as check_description
from .describe import load
from .draw import Canvas, LayoutError, even
from .order import pair_order
from .place import plan
from .row import draw_row

# long enough for the Metal2 area rule (M2.d, 0.144 um2) while only a via high
TIE_PAD = 760

__all__ = ["LayoutError", "build", "check_description", "load", "pair_order", "plan", "write"]


def draw_well(canvas, well):
    half = r.RING_ACTIV // 2
    boxes = [db.Box(well.left - half, y - half, well.right + half, y + half) for y in well.horizontal]
    columns = [(well.left, well.bottom, well.top), (well.right, well.bottom, well.top), *well.vertical]
    boxes += [db.Box(x - half, y0 - half, x + half, y1 + half) for x, y0, y1 in columns]
    taps = db.Region()
    for box in boxes:
        taps.insert(box)
    taps.merge()
    canvas.shapes("Activ").insert(taps)
    canvas.shapes("Metal1").insert(taps.sized(-(r.RING_ACTIV - r.RING_METAL) // 2))

    # contacts along the bars; the vertical ones stop short of the horizontal bars
    for y in well.horizontal:
        for x in even(well.left, well.right, r.RING_CONT_PITCH):
            canvas.square("Cont", x, y, r.CONT)
    for x, y0, y1 in columns:
        for y in even(y0, y1, r.RING_CONT_PITCH):
            if min(abs(y - bar) for bar in well.horizontal) >= 450:
                canvas.square("Cont", x, y, r.CONT)

    if well.kind == kit.PMOS:
        canvas.box("NWell", *well.outer)
    else:
        canvas.shapes("pSD").insert(taps.sized(r.PSD_OVER_TAP))


def build(cell):
    if isinstance(cell, cells.CapArray):
        return tiler.build(cell)
    check_description(cell)
    placement = plan(cell)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    canvas = Canvas(layout, top)

    for well in placement.wells:
        draw_well(canvas, well)
    for placed in placement.rows:
        draw_row(canvas, placed)

    # Metal2 tracks, Metal3 trunks, Metal4 straps and their vias
    for net, y, x0, x1 in placement.tracks:
        canvas.box("Metal2", x0, y - r.TRACK // 2, x1, y + r.TRACK // 2)
    for net, (x, y0, y1) in placement.trunks.items():
        canvas.box("Metal3", x - r.TRUNK // 2, y0 - r.VIA // 2 - r.VIA_END, x + r.TRUNK // 2, y1 + r.VIA // 2 + r.VIA_END)
    for net, y, x0, x1 in placement.straps:
        canvas.box("Metal4", x0, y - r.TRACK // 2, x1, y + r.TRACK // 2)
    for layer, x, y in dict.fromkeys(placement.vias):
        canvas.square(layer, x, y, r.VIA)

    # ring edges up to their trunks
    for net, x, y in placement.ties:
        canvas.square("Via1", x, y, r.VIA)
        canvas.box("Metal2", x - TIE_PAD // 2, y - r.VIA // 2 - 5, x + TIE_PAD // 2, y + r.VIA // 2 + 5)
        canvas.square("Via2", x, y, r.VIA)

    # caps over the devices
    for cap, x, y in placement.caps:
        drawn = draw_cap(layout, f"{cell.name}_{cap.name}", cap)
        top.insert(db.CellInstArray(drawn.cell_index(), db.Trans(x, y)))

    # port labels halfway along the trunks
    for port in cell.ports:
        x, y0, y1 = placement.trunks[port]
        y = (y0 + y1) // 2 // r.GRID * r.GRID
        canvas.box("Metal3.pin", x - r.TRUNK // 2, y - r.TRUNK // 2, x + r.TRUNK // 2, y + r.TRUNK // 2)
        canvas.text("Metal3.text", port, x, y)

    # A well on an inner net carries a text without a pin, so the ring check
    # can name its net while LVS still sees no port there.
    inner = sorted({group.well for group in cell.groups if group.well and group.well not in cell.ports})
    for net in inner:
        x, y0, y1 = placement.trunks[net]
        canvas.text("Metal3.text", net, x, (y0 + y1) // 2 // r.GRID * r.GRID)

    canvas.box("prBoundary", *placement.outline)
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
