"""One placed row of MOS fingers: diffusion, strips up to their tracks, gates down to theirs."""

from . import rules as r
from .draw import spread
from .place import MIN_METAL, PAD_BOTTOM, PAD_METAL, VIA_REACH, gate_x, strip_x


def draw_row(canvas, placed):
    row = placed.row
    group = row.group
    width = row.finger_w
    length = row.pitch - r.STRIP
    half = r.STRIP_METAL // 2

    def y_of(local):
        return placed.edge + placed.sense * local

    def box(layer, x0, local0, x1, local1):
        y0, y1 = sorted((y_of(local0), y_of(local1)))
        canvas.box(layer, min(x0, x1), y0, max(x0, x1), y1)

    def via(x, y):
        canvas.square("Via1", x, y, r.VIA)

    # diffusion
    box("Activ", placed.x, 0, placed.x + row.width, width)
    if group.is_pmos:
        box("pSD", placed.x - r.PSD_OVER_GATE, -r.PSD_OVER_GATE, placed.x + row.width + r.PSD_OVER_GATE,
            width + r.PSD_OVER_GATE)

    # dummies reach their outer strip on the gate side
    outer = {outer_strip(row, index) for index, _ in row.dummies()}

    # strips
    contacts = spread(r.CONT_IN_ACTIV, width - r.CONT_IN_ACTIV, r.CONT, r.CONT_SPACE)
    for index, net in enumerate(row.strips):
        x = strip_x(placed, index)
        for centre in contacts:
            canvas.square("Cont", x, y_of(centre), r.CONT)
        low = contacts[0] - r.CONT // 2 - r.VIA_END
        high = contacts[-1] + r.CONT // 2 + r.VIA_END
        if net in placed.strip_slots:
            local = (placed.strip_slots[net] - placed.edge) * placed.sense
            low, high = min(low, local - VIA_REACH), max(high, local + VIA_REACH)
            via(x, placed.strip_slots[net])
        elif net == group.bulk:
            high = (placed.bar - placed.edge) * placed.sense
        else:
            raise ValueError(f"strip net {net} of {group.name} has no track")
        if index in outer:
            low = -PAD_METAL[1]
        high = max(high, low + MIN_METAL)
        box("Metal1", x - half, low, x + half, high)

    # gates, contacted on pads beyond the diffusion
    for index, (net, device) in enumerate(zip(row.gates, row.devices)):
        x = gate_x(placed, index)
        left = x - length // 2
        box("GatPoly", left, -PAD_BOTTOM, left + length, width + r.GATE_END)
        pad = max(length, r.GATE_PAD)
        if pad > length:
            box("GatPoly", x - pad // 2, -PAD_BOTTOM, x + pad // 2, r.GATE_CONT_TOP + r.CONT_IN_POLY)
        cuts = spread(x - pad // 2 + r.CONT_IN_POLY, x + pad // 2 - r.CONT_IN_POLY, r.CONT, r.CONT_SPACE)
        for centre in cuts:
            canvas.square("Cont", centre, y_of(r.GATE_CONT_TOP - r.CONT // 2), r.CONT)
        pad_left = cuts[0] - r.CONT // 2 - r.VIA_END
        pad_right = cuts[-1] + r.CONT // 2 + r.VIA_END
        box("Metal1", pad_left, -PAD_METAL[1], pad_right, -PAD_METAL[0])
        if device:
            local = (placed.gate_slots[net] - placed.edge) * placed.sense
            top = max(-PAD_METAL[0], local + VIA_REACH)
            box("Metal1", x - half, min(-PAD_METAL[1], local - VIA_REACH, top - MIN_METAL), x + half, top)
            via(x, placed.gate_slots[net])
        else:
            strip = strip_x(placed, outer_strip(row, index))
            box("Metal1", min(strip - half, pad_left), -PAD_METAL[1], max(strip + half, pad_right), -PAD_METAL[0])


def outer_strip(row, index):
    return 0 if index == 0 else len(row.strips) - 1
