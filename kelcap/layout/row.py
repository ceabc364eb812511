"""A row of MOS fingers inside its own guard ring."""

import klayout.db as db

from . import rules as r
from .draw import Block, Canvas, Track, even, nm, snap, spread
from .order import pair_order


def row_nets(group):
    """Nets of the gates and of the source and drain strips, left to right, dummies included."""
    devices = {mos.name: mos for mos in group.devices}
    gates = [group.dummy_gate]
    strips = [group.source, group.source]
    if group.matched:
        order = pair_order({mos.name: mos.fingers for mos in group.devices})
    else:
        order = [mos.name for mos in group.devices for _ in range(mos.fingers // 2)]
    for name in order:
        mos = devices[name]
        gates += [mos.gate, mos.gate]
        strips += [mos.drain, group.source]
    gates.append(group.dummy_gate)
    strips.append(group.source)
    return gates, strips


def draw_row(layout, name, group):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    width, length = nm(group.finger_w), nm(group.length)
    gates, strips = row_nets(group)
    pitch = length + r.STRIP
    half_via = r.VIA // 2

    # Metal2 track of each net
    strip_track = {net: width + r.FIRST_STRIP_TRACK + index * r.TRACK_PITCH
                   for index, net in enumerate(dict.fromkeys(strips))}
    gate_track = {net: r.FIRST_GATE_TRACK - index * r.TRACK_PITCH
                  for index, net in enumerate(dict.fromkeys(gates))}
    landings = {}

    # diffusion
    activ = db.Box(0, 0, len(gates) * pitch + r.STRIP, width)
    canvas.box("Activ", activ.left, activ.bottom, activ.right, activ.top)
    if group.is_pmos:
        implant = activ.enlarged(r.PSD_OVER_GATE, r.PSD_OVER_GATE)
        canvas.box("pSD", implant.left, implant.bottom, implant.right, implant.top)

    # source and drain strips
    contacts = spread(r.CONT_IN_ACTIV, width - r.CONT_IN_ACTIV, r.CONT, r.CONT_SPACE)
    for index, net in enumerate(strips):
        x = r.STRIP // 2 + index * pitch
        y = strip_track[net]
        for centre in contacts:
            canvas.square("Cont", x, centre, r.CONT)
        canvas.box("Metal1", x - r.STRIP_METAL // 2, contacts[0] - r.CONT // 2 - r.VIA_END,
                   x + r.STRIP_METAL // 2, y + half_via + r.VIA_END)
        canvas.square("Via1", x, y, r.VIA)
        landings.setdefault((net, y), []).append(x)

    # gates and their contacts below the diffusion
    cont_bottom = r.GATE_CONT_TOP - r.CONT
    for index, net in enumerate(gates):
        left = r.STRIP + index * pitch
        x = left + length // 2
        y = gate_track[net]
        canvas.box("GatPoly", left, cont_bottom - r.CONT_IN_POLY, left + length, width + r.GATE_END)
        pad = max(length, r.GATE_PAD)
        if pad > length:
            canvas.box("GatPoly", x - pad // 2, cont_bottom - r.CONT_IN_POLY, x + pad // 2, r.GATE_CONT_TOP + r.CONT_IN_POLY)
        row = spread(x - pad // 2 + r.CONT_IN_POLY, x + pad // 2 - r.CONT_IN_POLY, r.CONT, r.CONT_SPACE)
        for centre in row:
            canvas.square("Cont", centre, cont_bottom + r.CONT // 2, r.CONT)
        canvas.box("Metal1", row[0] - r.CONT // 2 - r.VIA_END, cont_bottom - r.VIA_END,
                   row[-1] + r.CONT // 2 + r.VIA_END, r.GATE_CONT_TOP + r.VIA_END)
        canvas.box("Metal1", x - r.STRIP_METAL // 2, y - half_via - r.VIA_END, x + r.STRIP_METAL // 2, cont_bottom)
        canvas.square("Via1", x, y, r.VIA)
        landings.setdefault((net, y), []).append(x)

    # guard ring around everything drawn so far
    content = cell.bbox()
    line = content.enlarged(r.RING_MARGIN + r.RING_ACTIV // 2, r.RING_MARGIN + r.RING_ACTIV // 2)
    canvas.ring("Activ", line, r.RING_ACTIV)
    canvas.ring("Metal1", line, r.RING_METAL)
    across = even(line.left, line.right, r.RING_CONT_PITCH)
    up = even(line.bottom, line.top, r.RING_CONT_PITCH)[1:-1]
    for x in across:
        canvas.square("Cont", x, line.bottom, r.CONT)
        canvas.square("Cont", x, line.top, r.CONT)
    for y in up:
        canvas.square("Cont", line.left, y, r.CONT)
        canvas.square("Cont", line.right, y, r.CONT)
    if group.is_pmos:
        outline = line.enlarged(r.RING_ACTIV // 2 + r.NWELL_OVER_TAP, r.RING_ACTIV // 2 + r.NWELL_OVER_TAP)
        canvas.box("NWell", outline.left, outline.bottom, outline.right, outline.top)
    else:
        canvas.ring("pSD", line, r.RING_ACTIV + 2 * r.PSD_OVER_TAP)
        outline = line.enlarged(r.RING_ACTIV // 2 + r.PSD_OVER_TAP, r.RING_ACTIV // 2 + r.PSD_OVER_TAP)

    # ring tie along the bottom side
    ties = [snap((a + b) / 2) for a, b in zip(across, across[1:])][::2]
    for x in ties:
        canvas.square("Via1", x, line.bottom, r.VIA)
    landings[(group.bulk, line.bottom)] = [line.left, line.right]

    # tracks run out over the ring to the cell's right edge
    end = outline.right
    tracks = []
    for (net, y), xs in landings.items():
        canvas.box("Metal2", min(xs) - half_via - r.VIA_END, y - r.TRACK // 2, end, y + r.TRACK // 2)
        tracks.append(Track(net, "Metal2", y, end))
    return Block(cell, outline, tracks)
