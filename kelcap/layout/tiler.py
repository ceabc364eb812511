"""Common-centroid cap_cmim arrays: the slot of every unit, the wiring over and under the units, and the drawing."""

from dataclasses import dataclass

import klayout.db as db

from ..ccii import CMIM_AREA, CMIM_PERIMETER, cap_cmim
from . import rules as r
from .array import pitch_nm, plate_nm, side_nm
from .draw import Canvas, LayoutError, snap

# tracks and spines, in nm
TM2_WIDTH = 2000
TM2_SPACE = 2000
MIN_PITCH = 2 * (TM2_WIDTH + TM2_SPACE)
TOPVIA2 = r.TOPVIA2
PAD = r.TOPVIA2 + 2 * r.TOPVIA2_IN_TM1
M4_WIDTH = 800
M4_MINUS = (1200, -1200)
M4_GROUND = -3600
M3_WIDTH = 1000
VIA4_SPREAD = 1500
VIA3_OFFSET = 205
# a dummy's MIM gives up this much on its tie side, so that its TopVia1 on
# Metal5 keeps 0.6 um from the MIM and its TopMetal1 stays on its own plate
TIE_BACK = 840
TIE_VIA_SPACE = 600
# a dummy inside the array ties to the right
INNER_TIE = (1, 0)

DUMMY = ""


@dataclass(frozen=True)
class Slot:
    """What one slot of the array holds: a capacitor's name (empty for a dummy) and the kind of part."""

    cap: str
    kind: str

    @property
    def label(self):
        return f"{self.cap} {self.kind}"


@dataclass(frozen=True)
class Tiling:
    """Slots of the inner grid by (row, column), row 0 at the bottom, and the band of every row."""

    rows: int
    columns: int
    slots: dict
    band_of_row: tuple

    def turned(self, slot):
        row, column = slot
        return self.rows - 1 - row, self.columns - 1 - column

    def distance2(self, slot):
        """Squared distance of a slot from the array centre, in pitches."""
        row, column = slot
        return (2 * row - self.rows + 1) ** 2 + (2 * column - self.columns + 1) ** 2


def fraction_width(cap, side):
    """Width in nm of the MIM of a fractional part, at the unit's height."""
    wanted = cap.fraction * cap_cmim(side, side)
    width = (wanted - 2 * CMIM_PERIMETER * side) / (CMIM_AREA * side + 2 * CMIM_PERIMETER)
    return snap(width * 1000)


def _check(array):
    if not array.bands:
        raise LayoutError(f"{array.name}: no capacitors")
    side_nm(array.side)
    if pitch_nm(array.side) < MIN_PITCH:
        raise LayoutError(f"{array.name}: a pitch of {pitch_nm(array.side) / 1000} um cannot carry two TopMetal2 "
                          f"tracks a row, which need {MIN_PITCH / 1000} um")
    names = [cap.name for cap in array.caps]
    if len(set(names)) != len(names) or DUMMY in names:
        raise LayoutError(f"{array.name}: capacitor names must be distinct and not empty")
    for band in array.bands:
        if len(band) != 2:
            raise LayoutError(f"{array.name}: a band pairs exactly two capacitors, not {len(band)}")
        first, second = band
        if (first.units % 2, first.fraction > 0) != (second.units % 2, second.fraction > 0):
            raise LayoutError(f"{array.name}: {first.name} and {second.name} differ in their odd or "
                              "fractional parts, which must turn onto each other")
        for cap in band:
            if not isinstance(cap.units, int) or cap.units < 0 or not 0 <= cap.fraction < 1:
                raise LayoutError(f"{array.name}: {cap.name} needs whole units and a fraction in [0, 1)")
            if cap.units == 0 and cap.fraction == 0:
                raise LayoutError(f"{array.name}: {cap.name} has no capacitance")
            if array.ground in (cap.plus, cap.minus) or cap.plus == cap.minus:
                raise LayoutError(f"{array.name}: {cap.name} needs two nets apart from {array.ground}")
            if cap.fraction > 0 and fraction_width(cap, array.side) < r.MIM_MIN:
                raise LayoutError(f"{array.name}: the fraction {cap.fraction} of {cap.name} is below the "
                                  f"narrowest MIM of {r.MIM_MIN / 1000} um at the unit's height")
    plus = [cap.plus for cap in array.caps]
    if len(set(plus)) != len(plus):
        raise LayoutError(f"{array.name}: every capacitor needs a top-plate net of its own")


def _slots_needed(band):
    return sum(cap.units + (1 if cap.fraction > 0 else 0) for cap in band)


def _rows_for(array, columns):
    """Rows of every band for a column count: outer bands in pairs of rows, above and below."""
    rows = []
    for index, band in enumerate(array.bands):
        count = -(-_slots_needed(band) // columns)
        if index and count % 2:
            count += 1
        rows.append(count)
    return rows


def grid(array):
    """Columns and rows per band of least outline, and of fewer columns among equal ones."""
    _check(array)
    pitch, plate = pitch_nm(array.side), plate_nm(array.side)
    most = max(_slots_needed(band) for band in array.bands)
    best = None
    for columns in range(1, most + 1):
        rows = _rows_for(array, columns)
        total = sum(rows)
        area = ((columns + 1) * pitch + plate) * ((total + 1) * pitch + plate)
        if best is None or area < best[0]:
            best = (area, columns, rows)
    return best[1], best[2]


def band_rows(rows):
    """Band of every row from the bottom, the first band in the middle rows."""
    order = [0] * rows[0]
    for index, count in enumerate(rows[1:], 1):
        order = [index] * (count // 2) + order + [index] * (count // 2)
    return tuple(order)


def assign(array):
    """The tiling: every slot with the capacitor part it holds."""
    columns, rows = grid(array)
    band_of_row = band_rows(rows)
    tiling = Tiling(len(band_of_row), columns, {}, band_of_row)
    for index, (first, second) in enumerate(array.bands):
        slots = [(row, column) for row in range(tiling.rows) if band_of_row[row] == index
                 for column in range(columns)]
        orbits = []
        for slot in slots:
            image = tiling.turned(slot)
            if slot < image:
                orbits.append((slot, image))
            elif slot == image:
                tiling.slots[slot] = Slot(DUMMY, "dummy")

        # odd units and fractions nearest the centre, the first half's in the upper slot
        orbits.sort(key=lambda pair: (tiling.distance2(pair[0]), pair[0]))
        specials = (["odd"] if first.units % 2 else []) + (["fraction"] if first.fraction > 0 else [])
        for kind, (lower, upper) in zip(specials, orbits):
            tiling.slots[upper] = Slot(first.name, kind)
            tiling.slots[lower] = Slot(second.name, kind)
        rest = sorted(orbits[len(specials):])

        # the remaining pairs alternate between the halves like a chessboard
        quota = {first.name: first.units // 2, second.name: second.units // 2}
        for lower, upper in rest:
            wanted, other = (first, second) if sum(lower) % 2 == 0 else (second, first)
            name = wanted.name if quota[wanted.name] else other.name if quota[other.name] else DUMMY
            if name:
                quota[name] -= 1
            part = Slot(name, "unit" if name else "dummy")
            tiling.slots[lower] = tiling.slots[upper] = part
    return tiling


# geometry

@dataclass(frozen=True)
class Geometry:
    pitch: int
    plate: int
    side: int
    rows: int
    columns: int

    def x(self, column):
        """Centre of a column, the ring's columns being -1 and columns."""
        return (column + 1) * self.pitch

    def y(self, row):
        return (row + 1) * self.pitch

    @property
    def outline(self):
        low = -_half(self.plate)
        return (low, low, self.x(self.columns) + low + self.plate, self.y(self.rows) + low + self.plate)


def geometry(array, tiling):
    return Geometry(pitch_nm(array.side), plate_nm(array.side), side_nm(array.side), tiling.rows, tiling.columns)


def ring_slots(tiling):
    """Ring slots around the inner grid with the side a dummy there ties towards, (dx, dy)."""
    found = {}
    for column in range(-1, tiling.columns + 1):
        found[(-1, column)] = (0, -1)
        found[(tiling.rows, column)] = (0, 1)
    for row in range(-1, tiling.rows + 1):
        found[(row, -1)] = (-1, 0)
        found[(row, tiling.columns)] = (1, 0)
    return found


def _half(size):
    return size // 2 // r.GRID * r.GRID


def _box(canvas, layer, x0, y0, x1, y1):
    canvas.box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def draw_unit(canvas, shape, x, y, width, side):
    """A MIM of width x side centred on (x, y) and its Metal5 plate."""
    left, bottom = x - _half(width), y - _half(side)
    canvas.box("MIM", left, bottom, left + width, bottom + side)
    draw_plate(canvas, shape, x, y)


def draw_plate(canvas, shape, x, y):
    """The Metal5 plate of the slot at (x, y), on the grid even where half a plate is not."""
    left, bottom = x - _half(shape.plate), y - _half(shape.plate)
    canvas.box("Metal5", left, bottom, left + shape.plate, bottom + shape.plate)


def dummy_mim(shape, x, y, toward):
    """The MIM of a dummy at (x, y), TIE_BACK short on the side it ties towards."""
    dx, dy = toward
    half_side = _half(shape.side)
    left, bottom, right, top = x - half_side, y - half_side, x - half_side + shape.side, y - half_side + shape.side
    if dx > 0:
        right -= TIE_BACK
    elif dx < 0:
        left += TIE_BACK
    elif dy > 0:
        top -= TIE_BACK
    else:
        bottom += TIE_BACK
    return left, bottom, right, top


def draw_dummy(canvas, shape, x, y, toward):
    """A dummy unit tied to its own plate beside the short side of its MIM."""
    dx, dy = toward
    left, bottom, right, top = dummy_mim(shape, x, y, toward)
    canvas.box("MIM", left, bottom, right, top)
    draw_plate(canvas, shape, x, y)

    # one TopVia1 on the MIM and one on the plate beside it, under one TopMetal1 pad
    edge = {(1, 0): right, (-1, 0): left, (0, 1): top, (0, -1): bottom}[(dx, dy)]
    step = dx or dy
    inner = edge - step * (r.TOPVIA_IN_MIM + r.TOPVIA // 2)
    outer = edge + step * (TIE_VIA_SPACE + r.TOPVIA // 2)
    reach = (x if dx else y) + (step * _half(shape.plate) if step < 0 else shape.plate - _half(shape.plate))
    start = inner - step * (r.TOPVIA // 2 + r.TOPVIA_IN_TM1)
    if dx:
        canvas.square("TopVia1", inner, y, r.TOPVIA)
        canvas.square("TopVia1", outer, y, r.TOPVIA)
        _box(canvas, "TopMetal1", start, y - PAD // 2, reach, y + PAD // 2)
    else:
        canvas.square("TopVia1", x, inner, r.TOPVIA)
        canvas.square("TopVia1", x, outer, r.TOPVIA)
        _box(canvas, "TopMetal1", x - PAD // 2, start, x + PAD // 2, reach)


def draw_pad(canvas, x, y):
    canvas.square("TopVia1", x, y, r.TOPVIA)
    canvas.square("TopMetal1", x, y, PAD)
    canvas.square("TopVia2", x, y, TOPVIA2)


def draw_via4s(canvas, x, y):
    for offset in (-VIA4_SPREAD, VIA4_SPREAD):
        canvas.square("Via4", x + offset, y, r.VIA)


def track_offset(shape, row, first):
    """Offset of a row's TopMetal2 track from the row centre.

    The halves swap tracks from row to row, so that a track faces a track of
    its own net across the gap to the next row, and the two halves' tracks in
    a row sit as far apart as that gap allows. The swapping skips one step at
    the middle row boundary, where the two halves' tracks face each other, so
    that at each edge of the middle band a different half faces the band
    beyond, and both halves see the same coupling.
    """
    step = (shape.pitch - TM2_WIDTH - TM2_SPACE) // 2 // r.GRID * r.GRID
    upper = (row - (row >= shape.rows // 2)) % 2 == 0
    return step if upper == first else -step


def spine_x(shape, index, side):
    """Centre of a band's TopMetal2 spine over the left (side -1) or right (side 1) ring column."""
    innermost = shape.pitch - TOPVIA2 // 2 - r.TOPVIA2_IN_TM1 - TM2_SPACE - TM2_WIDTH // 2
    offset = innermost - index * (TM2_WIDTH + TM2_SPACE)
    if offset - TM2_WIDTH // 2 < -(shape.plate // 2):
        raise LayoutError(f"{index + 1} TopMetal2 spines do not fit over a ring column at a pitch of "
                          f"{shape.pitch / 1000} um")
    return offset if side < 0 else shape.x(shape.columns) - offset


def wiring(array, tiling, shape):
    """Metal4 tracks, Metal3 spines and TopMetal2 tracks and spines, each as (layer, net, box)."""
    wires = []
    bands = array.bands
    ground = array.ground
    left, right = shape.x(-1), shape.x(shape.columns)
    bottom_ring, top_ring = shape.y(-1), shape.y(shape.rows)
    # tracks reach past the ring's outer Via4s
    start, end = left - VIA4_SPREAD - M4_WIDTH, right + VIA4_SPREAD + M4_WIDTH

    def add(layer, net, x0, y0, x1, y1):
        wires.append((layer, net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    # Metal4 under the rows: both halves' bottom plates and ground
    tracks = {}
    half4 = M4_WIDTH // 2
    for row in range(-1, shape.rows + 1):
        y = shape.y(row)
        if row in (-1, shape.rows):
            tracks.setdefault(ground, []).append(y)
            add("Metal4", ground, start, y - half4, end, y + half4)
            continue
        band = bands[tiling.band_of_row[row]]
        for cap, offset in zip(band, M4_MINUS):
            tracks.setdefault(cap.minus, []).append(y + offset)
            add("Metal4", cap.minus, start, y + offset - half4, end, y + offset + half4)
        tracks.setdefault(ground, []).append(y + M4_GROUND)
        add("Metal4", ground, start, y + M4_GROUND - half4, end, y + M4_GROUND + half4)

    # Metal3 spines: ground under both ring columns, the others under the first columns
    half3 = M3_WIDTH // 2
    spines = {ground: [left, right]}
    for index, net in enumerate(net for net in dict.fromkeys(cap.minus for cap in array.caps)):
        spines[net] = [shape.x(index)]
    for net, xs in spines.items():
        low, high = (bottom_ring, top_ring) if net == ground else (min(tracks[net]), max(tracks[net]))
        for x in xs:
            add("Metal3", net, x - half3, low - half4, x + half3, high + half4)
            for y in tracks[net]:
                for offset in (-VIA3_OFFSET, VIA3_OFFSET):
                    add("Via3", net, x + offset - r.VIA // 2, y - r.VIA // 2, x + offset + r.VIA // 2, y + r.VIA // 2)

    # TopMetal2 tracks: the first half's to the left, the second's to the right
    half2 = TM2_WIDTH // 2
    reach = TOPVIA2 // 2 + r.TOPVIA2_IN_TM1
    spans = {}
    for (row, column), part in tiling.slots.items():
        if part.kind == "dummy":
            continue
        band = bands[tiling.band_of_row[row]]
        first = part.cap == band[0].name
        key = (row, first)
        low, high = spans.get(key, (column, column))
        spans[key] = (min(low, column), max(high, column))
    ends = {}
    for (row, first), (low, high) in sorted(spans.items()):
        index = tiling.band_of_row[row]
        cap = bands[index][0 if first else 1]
        y = shape.y(row) + track_offset(shape, row, first)
        spine = spine_x(shape, index, -1 if first else 1)
        if first:
            add("TopMetal2", cap.plus, spine - half2, y - half2, shape.x(high) + reach, y + half2)
        else:
            add("TopMetal2", cap.plus, shape.x(low) - reach, y - half2, spine + half2, y + half2)
        ends.setdefault((cap.plus, spine), []).append(y)
    for (net, x), ys in ends.items():
        add("TopMetal2", net, x - half2, min(ys) - half2, x + half2, max(ys) + half2)
    return wires, spines, ends


def top_pad_y(array, tiling, shape, slot):
    row, _ = slot
    first = tiling.slots[slot].cap == array.bands[tiling.band_of_row[row]][0].name
    return shape.y(row) + track_offset(shape, row, first)


def build(array, tiling=None):
    """The array's layout, drawn from a tiling (the tiler's own unless one is given)."""
    tiling = tiling or assign(array)
    shape = geometry(array, tiling)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(array.name)
    canvas = Canvas(layout, top)
    caps = {cap.name: cap for cap in array.caps}
    band_of_cap = {cap.name: index for index, band in enumerate(array.bands) for cap in band}

    # ring dummies
    for (row, column), toward in ring_slots(tiling).items():
        x, y = shape.x(column), shape.y(row)
        draw_dummy(canvas, shape, x, y, toward)
        via_y = y if row in (-1, tiling.rows) else y + M4_GROUND
        draw_via4s(canvas, x, via_y)

    # inner slots
    for slot, part in sorted(tiling.slots.items()):
        row, column = slot
        x, y = shape.x(column), shape.y(row)
        if part.kind == "dummy":
            draw_dummy(canvas, shape, x, y, INNER_TIE)
            draw_via4s(canvas, x, y + M4_GROUND)
            continue
        cap = caps[part.cap]
        if band_of_cap[cap.name] != tiling.band_of_row[row]:
            raise LayoutError(f"{array.name}: {cap.name} at row {row} lies outside its band, whose rows carry "
                              "the top-plate tracks of other capacitors")
        width = fraction_width(cap, array.side) if part.kind == "fraction" else shape.side
        draw_unit(canvas, shape, x, y, width, shape.side)
        draw_pad(canvas, x, top_pad_y(array, tiling, shape, slot))
        band = array.bands[tiling.band_of_row[row]]
        offset = M4_MINUS[0 if cap.name == band[0].name else 1]
        draw_via4s(canvas, x, y + offset)
        if part.kind in ("odd", "fraction"):
            canvas.text("TEXT", part.label, x, y)

    # wiring and ports
    wires, spines, ends = wiring(array, tiling, shape)
    for layer, _, box in wires:
        canvas.box(layer, *box)
    ports = set(array.ports)
    for net, xs in spines.items():
        if net in ports:
            x = xs[0]
            y = snap((shape.y(-1) + shape.y(tiling.rows)) / 2) if net == array.ground else _middle(wires, "Metal3", net, x)
            canvas.box("Metal3.pin", x - 150, y - 150, x + 150, y + 150)
            canvas.text("Metal3.text", net, x, y)
    for (net, x), ys in ends.items():
        if net in ports:
            y = snap((min(ys) + max(ys)) / 2)
            canvas.box("TopMetal2.pin", x - 500, y - 500, x + 500, y + 500)
            canvas.text("TopMetal2.text", net, x, y)
    missing = ports - set(spines) - {net for net, _ in ends}
    if missing:
        raise LayoutError(f"{array.name}: the ports {sorted(missing)} reach no capacitor")
    canvas.box("prBoundary", *shape.outline)
    return layout


def _middle(wires, layer, net, x):
    for name, owner, (x0, y0, x1, y1) in wires:
        if name == layer and owner == net and x0 <= x <= x1 and y1 - y0 > x1 - x0:
            return snap((y0 + y1) / 2)
    raise LayoutError(f"no {layer} spine of {net}")


def units(array, tiling=None):
    """Every cap_cmim the array holds as (name, plus, minus, w um, l um), dummies included, in slot order."""
    tiling = tiling or assign(array)
    shape = geometry(array, tiling)
    caps = {cap.name: cap for cap in array.caps}
    found = []
    count = {}

    def add(prefix, plus, minus, width, length):
        number = count[prefix] = count.get(prefix, 0) + 1
        found.append((f"{prefix}_{number}", plus, minus, width / 1000, length / 1000))

    def dummy(toward):
        left, bottom, right, top = dummy_mim(shape, 0, 0, toward)
        add("DUM", array.ground, array.ground, right - left, top - bottom)

    for slot, part in sorted(tiling.slots.items()):
        if part.kind == "dummy":
            dummy(INNER_TIE)
            continue
        cap = caps[part.cap]
        width = fraction_width(cap, array.side) if part.kind == "fraction" else shape.side
        add(cap.name, cap.plus, cap.minus, width, shape.side)
    for _, toward in sorted(ring_slots(tiling).items()):
        dummy(toward)
    return found


def area_um2(array):
    left, bottom, right, top = geometry(array, assign(array)).outline
    return (right - left) * (top - bottom) / 1e6
