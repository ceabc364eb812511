"""Compact placement of a cell: rows in tap-bar compartments, tracks over the devices, caps on top.

A cell is a stack of wells (the PMOS well above the substrate rows). Each
well is a ladder of tap bars inside one ring. Its tiers hold compartments
side by side, split by vertical bars, and each tier holds one or two decks
of rows. The two rows of a deck turn their strips towards the bars, so
source strips on the bulk net end in a bar, and share the gates' Metal2
tracks between them when their gates agree. Metal2 tracks run over the
rows, one Metal3 trunk a net runs across the tracks, and the caps sit over
the devices with Metal4 straps to their trunks.

Everything here is arithmetic in nm on the cell description, so the layout
draws it, the netlister takes its dummies from it and the sizer its area.
"""

import itertools
from dataclasses import dataclass, field

from .. import kit
from ..cells import Compartment, Group, Mos
from . import rules as r
from .cap import frame as cap_frame
from .draw import LayoutError, nm, snap
from .order import pair_order

# vertical distances from the gate-side edge of a diffusion
PAD_BOTTOM = -r.GATE_CONT_TOP + r.CONT + r.CONT_IN_POLY
PAD_METAL = (-r.GATE_CONT_TOP - r.VIA_END, -r.GATE_CONT_TOP + r.CONT + r.VIA_END)
GATE_SLOT = 330
STRIP_SLOT = 300
SLOT_PITCH = 600
VIA_REACH = r.VIA // 2 + r.VIA_END
# shortest Metal1 line that keeps the area rule (M1.d, 0.09 um2), and the reach of a gate line that length
MIN_METAL = 350
GATE_REACH = GATE_SLOT - VIA_REACH + MIN_METAL

# clearances to the centre line of a tap bar
BAR_CLEAR = 500
ACTIV_TO_BAR = 560
GATE_TO_BAR = 700
SHARED_GATES = 2 * PAD_BOTTOM + 180
ROW_SPACE = 600
METAL2_SPACE = 210

# NWell to the substrate ring (NW.f), and to an NWell on another net (NW.b1)
NWELL_TO_PTAP = 240
NWELL_TO_NWELL = 1800
# two substrate rings side by side keep their pSD apart (pSD.b)
PSD_SPACE = 310

# shortest Metal2 track that keeps the area rule (M2.d, 0.144 um2)
MIN_TRACK = 500
TRUNK_SLOT = 600
TRUNK_MARGIN = 450


# rows

@dataclass(frozen=True)
class Row:
    """Fingers along one diffusion: strip nets left to right and the gate between each two."""

    group: Group
    strips: tuple
    gates: tuple
    devices: tuple

    @property
    def pitch(self):
        return nm(self.group.length) + r.STRIP

    @property
    def width(self):
        return len(self.gates) * self.pitch + r.STRIP

    @property
    def finger_w(self):
        return nm(self.group.finger_w)

    @property
    def signature(self):
        return (self.group.name, self.width, tuple(net if device else None for net, device in zip(self.gates, self.devices)))

    def reversed(self):
        return Row(self.group, self.strips[::-1], self.gates[::-1], self.devices[::-1])

    def dummies(self):
        """(index of the dummy gate, net of its inner strip) at either end."""
        found = []
        for index, device in enumerate(self.devices):
            if not device:
                inner = self.strips[index + 1] if index == 0 else self.strips[index]
                found.append((index, inner))
        return found


def _row(group, units, dummies):
    """A row from units: ('pair', name) around a drain, or ('single', name) with its drain at the row end."""
    devices = {mos.name: mos for mos in group.devices}
    strips, gates, names = [], [], []
    for position, (kind, name) in enumerate(units):
        mos = devices[name]
        if kind == "pair":
            if not strips:
                strips.append(group.source)
            gates += [mos.gate, mos.gate]
            names += [name, name]
            strips += [mos.drain, group.source]
        elif position == 0:
            strips += [mos.drain, group.source]
            gates.append(mos.gate)
            names.append(name)
        else:
            if not strips:
                strips.append(group.source)
            gates.append(mos.gate)
            names.append(name)
            strips.append(mos.drain)
    if dummies:
        strips = [group.source, *strips, group.source]
        gates = [group.source, *gates, group.source]
        names = ["", *names, ""]
    return Row(group, tuple(strips), tuple(gates), tuple(names))


def centroid_rows(group, names):
    """Two rows, the second the first turned by 180 degrees; a device with an odd half takes a row end."""
    halves = {mos.name: mos.fingers // 2 for mos in group.devices if mos.name in names}
    singles = [name for name, half in halves.items() if half % 2]
    if len(singles) > 2:
        raise LayoutError(f"{group.name}: {', '.join(singles)} each leave a single finger, and a row has two ends")
    pairs = {name: half - (half % 2) for name, half in halves.items() if half - (half % 2)}
    units = [("pair", name) for name in pair_order(pairs)] if pairs else []
    if singles:
        units.append(("single", singles[-1]))
        if len(singles) == 2:
            units.insert(0, ("single", singles[0]))
    first = _row(group, units, dummies=True)
    return [first, first.reversed()]


def folded_rows(group, names, count):
    """The devices of one group in count rows, each device's pairs spread evenly over them."""
    mos = [mos for mos in group.devices if mos.name in names]
    pairs = {item.name: item.fingers // 2 for item in mos}
    if count > max(1, sum(pairs.values())):
        return None
    if not group.matched:
        sequence = [name for name, number in pairs.items() for _ in range(number)]
        share = -(-len(sequence) // count)
        chunks = [sequence[index * share:(index + 1) * share] for index in range(count)]
        if not all(chunks):
            return None
        return [_row(group, [("pair", name) for name in chunk], dummies=False) for chunk in chunks]

    if count == 2 and all(number % 2 == 0 for number in pairs.values()):
        first = _row(group, [("pair", name) for name in pair_order({name: number for name, number in pairs.items()})], True)
        return [first, first.reversed()]
    rows = []
    for index in range(count):
        share = {name: 2 * (number // count + (1 if index < number % count else 0)) for name, number in pairs.items()}
        share = {name: fingers for name, fingers in share.items() if fingers}
        if not share:
            return None
        rows.append(_row(group, [("pair", name) for name in pair_order(share)], True))
    return rows


# tiers and decks

@dataclass
class Deck:
    bands: tuple        # band indices, bottom first
    shared: bool
    strip_nets: dict    # band -> tuple of nets with a strip track
    gate_nets: dict     # band -> tuple of nets with a gate track (the shared deck keeps one list)
    finger_w: dict      # band -> widest diffusion
    height: int = 0
    middle: int = 0     # between the two gate-side edges
    edges: dict = field(default_factory=dict)  # band -> gate-side edge above the deck's bottom bar


@dataclass
class TierLayout:
    compartments: tuple
    bands: int
    contents: list      # per compartment, per band, the rows left to right
    widths: list        # content width of each compartment
    decks: list
    height: int = 0

    @property
    def width(self):
        return sum(width + 2 * ACTIV_TO_BAR for width in self.widths)


def _band_width(rows):
    return sum(row.width for row in rows) + ROW_SPACE * max(len(rows) - 1, 0)


def _parts(cell, compartment):
    """The groups of a compartment with the names of its devices in each, in the cell's order."""
    found = {}
    for name in compartment.devices:
        group, _ = cell.device(name)
        found.setdefault(group.name, (group, []))[1].append(name)
    return list(found.values())


def _strip_gap(finger_w, count):
    slots = STRIP_SLOT + SLOT_PITCH * (count - 1) + r.TRACK // 2 + BAR_CLEAR if count else 0
    return max(finger_w + ACTIV_TO_BAR, slots)


def _gate_reach(count):
    return max(PAD_BOTTOM, GATE_REACH, GATE_SLOT + SLOT_PITCH * (count - 1) + r.TRACK // 2) if count else PAD_BOTTOM


def _deck(contents, bands):
    def nets(band, kind):
        found = []
        for rows in contents:
            for row in rows[band]:
                if kind == "strip":
                    found += [net for net in row.strips if net != row.group.bulk]
                else:
                    found += [net for net, device in zip(row.gates, row.devices) if device]
        return tuple(dict.fromkeys(found))

    strip_nets = {band: nets(band, "strip") for band in bands}
    widths = {band: max([row.finger_w for rows in contents for row in rows[band]], default=0) for band in bands}
    if len(bands) == 1:
        band = bands[0]
        gates = nets(band, "gate")
        gap = max(GATE_TO_BAR, _gate_reach(len(gates)) + BAR_CLEAR) if gates else GATE_TO_BAR
        deck = Deck(bands, False, strip_nets, {band: gates}, widths)
        deck.edges = {band: gap}
        deck.height = gap + _strip_gap(widths[band], len(strip_nets[band]))
        return deck

    low, high = bands
    shared = all([row.signature for row in rows[low]] == [row.signature for row in rows[high]] for rows in contents)
    if shared:
        gates = tuple(dict.fromkeys(nets(low, "gate") + nets(high, "gate")))
        # one Metal1 line joins the two gates at each x, so every via lies between the pads
        middle = max(SHARED_GATES, 2 * (PAD_METAL[0] + VIA_REACH) + SLOT_PITCH * (len(gates) - 1))
        gate_nets = {low: gates, high: gates}
    else:
        gate_nets = {low: nets(low, "gate"), high: nets(high, "gate")}
        middle = _gate_reach(len(gate_nets[low])) + _gate_reach(len(gate_nets[high])) + METAL2_SPACE
    deck = Deck(bands, shared, strip_nets, gate_nets, widths)
    bottom = _strip_gap(widths[low], len(strip_nets[low]))
    deck.edges = {low: bottom, high: bottom + middle}
    deck.height = bottom + middle + _strip_gap(widths[high], len(strip_nets[high]))
    deck.middle = middle
    return deck


def _pack(rows, bands):
    """Rows into bands, widest first, each onto the band that is narrowest so far."""
    contents = [[] for _ in range(bands)]
    for row in sorted(rows, key=lambda row: -row.width):
        target = min(range(bands), key=lambda index: (_band_width(contents[index]), index))
        contents[target].append(row)
    return contents


def _compartment_options(cell, compartment, bands):
    parts = _parts(cell, compartment)
    if compartment.centroid:
        if len(parts) != 1:
            raise LayoutError(f"a centroid compartment holds the devices of one group, not {[g.name for g, _ in parts]}")
        group, names = parts[0]
        if bands != 2:
            return []
        return [[[row] for row in centroid_rows(group, names)]]
    options = []
    for counts in itertools.product(range(1, bands + 1), repeat=len(parts)):
        rows = []
        for (group, names), count in zip(parts, counts):
            folded = folded_rows(group, names, count)
            if folded is None:
                break
            rows += folded
        else:
            if len(rows) >= bands or bands == 1:
                options.append(_pack(rows, bands))
    return options


def tier_layouts(cell, tier):
    layouts = []
    for bands in (1, 2, 3, 4):
        choices = []
        for compartment in tier:
            options = _compartment_options(cell, compartment, bands)
            if not options:
                break
            choices.append(min(options, key=lambda option: (max(_band_width(rows) for rows in option),
                                                           sum(len(rows) for rows in option))))
        else:
            if any(not any(contents[band] for contents in choices) for band in range(bands)):
                continue
            layout = TierLayout(tier, bands, choices, [max(_band_width(rows) for rows in option) for option in choices], [])
            groups = [tuple(range(start, min(start + 2, bands))) for start in range(0, bands, 2)]
            layout.decks = [_deck(choices, band_group) for band_group in groups]
            layout.height = sum(deck.height for deck in layout.decks)
            layouts.append(layout)
    return layouts


# the whole plan

@dataclass
class PlacedRow:
    row: Row
    x: int
    edge: int           # gate-side edge of the diffusion
    sense: int          # +1: strips above the diffusion, -1: below
    strip_slots: dict   # net -> y of its track
    gate_slots: dict
    bar: int            # y of the strip-side tap bar


@dataclass
class Well:
    kind: str
    bulk: str
    left: int
    right: int
    bottom: int
    top: int
    horizontal: list    # y of every horizontal bar, ring edges included
    vertical: list      # (x, y0, y1) of every vertical bar, ring sides included

    @property
    def outer(self):
        grow = r.RING_ACTIV // 2 + (r.NWELL_OVER_TAP if self.kind == kit.PMOS else r.PSD_OVER_TAP)
        return (self.left - grow, self.bottom - grow, self.right + grow, self.top + grow)


@dataclass
class Plan:
    cell: object
    rows: list
    wells: list
    tracks: list = field(default_factory=list)      # (net, y, x0, x1) on Metal2
    trunks: dict = field(default_factory=dict)      # net -> (x, y0, y1) on Metal3
    vias: list = field(default_factory=list)        # (layer, x, y)
    ties: list = field(default_factory=list)        # (net, x, y): a ring edge up to Metal3
    caps: list = field(default_factory=list)        # (cap, x, y) of the MIM's lower left corner
    straps: list = field(default_factory=list)      # (net, y, x0, x1) on Metal4
    outline: tuple = (0, 0, 0, 0)

    @property
    def area_um2(self):
        left, bottom, right, top = self.outline
        return (right - left) * (top - bottom) / 1e6


def default_floorplan(cell):
    order = sorted(cell.groups, key=lambda group: (not group.is_pmos, group.bulk))
    return tuple((Compartment(tuple(mos.name for mos in group.devices)),) for group in order)


def _kind(cell, tier):
    found = {(group.device, group.bulk) for compartment in tier for group, _ in _parts(cell, compartment)}
    if len(found) != 1:
        raise LayoutError(f"a tier holds devices of one kind and one bulk, not {sorted(found)}")
    return found.pop()


def check_floorplan(cell, floorplan):
    placed = [name for tier in floorplan for compartment in tier for name in compartment.devices]
    every = [mos.name for group in cell.groups for mos in group.devices]
    if sorted(placed) != sorted(every):
        missing = sorted(set(every) - set(placed))
        extra = sorted(set(placed) - set(every)) + sorted({name for name in placed if placed.count(name) > 1})
        raise LayoutError(f"{cell.name}: the floorplan must place every device once (missing {missing}, extra {extra})")


def _well_gap(upper, lower):
    half = r.RING_ACTIV // 2
    if upper[0] == kit.PMOS and lower[0] == kit.PMOS:
        return 2 * (half + r.NWELL_OVER_TAP) + NWELL_TO_NWELL
    if kit.PMOS in (upper[0], lower[0]):
        return 2 * half + r.NWELL_OVER_TAP + NWELL_TO_PTAP
    return 2 * half + 2 * r.PSD_OVER_TAP + PSD_SPACE


def _caps_frame(cell):
    frames = [cap_frame(cap) for cap in cell.caps]
    if not frames:
        return 0, 0, frames
    width = max(item.width for item in frames)
    height = sum(item.height for item in frames) + r.CAP_GAP * (len(frames) - 1)
    return width, height, frames


def _outline(wells_box, caps, column):
    """Outline of the wells and of a cap column whose right edge is at column, top-aligned."""
    left, bottom, right, top = wells_box
    width, height, _ = caps
    if not width:
        return wells_box
    return (min(left, column - width), min(bottom, top - height), max(right, column), top)


def _least_width(cell):
    """Ring width that leaves a trunk slot for every net of the cell."""
    nets = {net for group in cell.groups for mos in group.devices for net in (mos.drain, mos.gate)}
    nets |= {net for group in cell.groups for net in (group.source, group.bulk)}
    nets |= {net for cap in cell.caps for net in (cap.plus, cap.minus)} | set(cell.ports)
    return (len(nets) - 1) * TRUNK_SLOT + 2 * TRUNK_MARGIN


def choose(cell):
    """The band count of every tier that gives the least outline, and the tier layouts."""
    floorplan = cell.floorplan or default_floorplan(cell)
    check_floorplan(cell, floorplan)
    kinds = [_kind(cell, tier) for tier in floorplan]
    options = [tier_layouts(cell, tier) for tier in floorplan]
    for tier, found in zip(floorplan, options):
        if not found:
            raise LayoutError(f"{cell.name}: no band count fits the tier {[c.devices for c in tier]}")
    caps = _caps_frame(cell)
    best = None
    for combination in itertools.product(*options):
        width = max(_least_width(cell), *(layout.width for layout in combination))
        height = sum(layout.height for layout in combination)
        for upper, lower in zip(kinds, kinds[1:]):
            if upper != lower:
                height += _well_gap(upper, lower)
        grow = r.RING_ACTIV // 2 + r.NWELL_OVER_TAP
        capped = {net for cap in cell.caps for net in (cap.plus, cap.minus)}
        over = caps[0] + TRUNK_SLOT * len(capped) + 2 * TRUNK_MARGIN <= width
        box = _outline((-grow, -grow, width + grow, height + grow), caps,
                       width + grow + (0 if over else r.CAP_GAP + caps[0]))
        area = (box[2] - box[0]) * (box[3] - box[1])
        aspect = max(box[2] - box[0], box[3] - box[1]) / min(box[2] - box[0], box[3] - box[1])
        key = (aspect > 2, area, tuple(layout.bands for layout in combination))
        if best is None or key < best[0]:
            best = (key, combination)
    return floorplan, kinds, best[1]


def plan(cell, caps=None):
    """The placement of a cell; caps is "over" or "beside" the rows, or None to let the room decide."""
    floorplan, kinds, layouts = choose(cell)
    width = max(_least_width(cell), *(layout.width for layout in layouts))
    result = Plan(cell, [], [])

    # tiers from the bottom up, wells around runs of one kind
    y = 0
    wells = []
    previous = None
    for tier, kind, layout in reversed(list(zip(floorplan, kinds, layouts))):
        if previous is not None and previous != kind:
            y += _well_gap(kind, previous)
        if previous != kind:
            wells.append(Well(kind[0], kind[1], 0, width, y, y, [y], []))
        well = wells[-1]
        previous = kind

        # vertical bars of the tier
        bars = [0]
        for content in layout.widths[:-1]:
            bars.append(bars[-1] + content + 2 * ACTIV_TO_BAR)
        bars.append(width)
        well.vertical += [(x, y, y + layout.height) for x in bars[1:-1]]

        for deck in layout.decks:
            for band in deck.bands:
                sense = -1 if len(deck.bands) == 2 and band == deck.bands[0] else 1
                edge = y + deck.edges[band]
                strip_slots = {net: edge + sense * (STRIP_SLOT + SLOT_PITCH * index)
                               for index, net in enumerate(deck.strip_nets[band])}
                gates = deck.gate_nets[band]
                if deck.shared:
                    centre = y + deck.edges[deck.bands[0]] + deck.middle // 2
                    gate_slots = {net: snap(centre + SLOT_PITCH * ((len(gates) - 1) / 2 - index))
                                  for index, net in enumerate(gates)}
                else:
                    gate_slots = {net: edge - sense * (GATE_SLOT + SLOT_PITCH * index) for index, net in enumerate(gates)}
                bar = y if sense < 0 else y + deck.height
                for index, contents in enumerate(layout.contents):
                    x = bars[index] + ACTIV_TO_BAR
                    for row in contents[band]:
                        result.rows.append(PlacedRow(row, x, edge, sense, strip_slots, gate_slots, bar))
                        x += row.width + ROW_SPACE
            y += deck.height
            well.horizontal.append(y)
        well.top = y

    result.wells = wells
    _route(result, caps)
    return result


# wiring

def gate_x(placed, index):
    return placed.x + r.STRIP + index * placed.row.pitch + nm(placed.row.group.length) // 2


def strip_x(placed, index):
    return placed.x + r.STRIP // 2 + index * placed.row.pitch


def _route(result, caps):
    cell = result.cell
    points = {}     # net -> list of (y, x) of Via1s on its tracks
    for placed in result.rows:
        row = placed.row
        for index, net in enumerate(row.strips):
            if net in placed.strip_slots:
                points.setdefault((net, placed.strip_slots[net]), []).append(strip_x(placed, index))
        for index, (net, device) in enumerate(zip(row.gates, row.devices)):
            if device:
                points.setdefault((net, placed.gate_slots[net]), []).append(gate_x(placed, index))

    # what each trunk must reach
    reach = {}
    for (net, y), xs in points.items():
        reach.setdefault(net, []).append(y)
    ties = {}
    for well in result.wells:
        y = well.top if well.kind == kit.PMOS else well.bottom
        ties.setdefault(well.bulk, []).append(y)
        reach.setdefault(well.bulk, []).append(y)

    # caps in one column at the top right, over the rows where the trunks of their nets leave room
    width, height, frames = _caps_frame(cell)
    left = min(well.left for well in result.wells)
    right = max(well.right for well in result.wells)
    outers = [well.outer for well in result.wells]
    wells_box = (min(box[0] for box in outers), min(box[1] for box in outers),
                 max(box[2] for box in outers), max(box[3] for box in outers))
    capped = {net for cap in cell.caps for net in (cap.plus, cap.minus)}
    if caps is None:
        caps = "over" if width + TRUNK_SLOT * len(capped) + 2 * TRUNK_MARGIN <= right - left else "beside"
    column = wells_box[2] if caps == "over" else wells_box[2] + r.CAP_GAP + width
    y = wells_box[3]
    terminals = []
    for cap, item in zip(cell.caps, frames):
        y -= item.height
        origin_x = column - item.right
        origin_y = y - item.bottom
        result.caps.append((cap, origin_x, origin_y))
        for net, offset in ((cap.plus, item.plus_y), (cap.minus, item.minus_y)):
            terminals.append((net, origin_y + offset, origin_x + item.left))
            reach.setdefault(net, []).append(origin_y + offset)
        y -= r.CAP_GAP
    for port in cell.ports:
        if port not in reach:
            raise LayoutError(f"{cell.name}: the port {port} reaches no track")

    # one trunk a net, near the middle of its vias
    low, high = left + TRUNK_MARGIN, right - TRUNK_MARGIN
    slots = list(range(low, high + 1, TRUNK_SLOT))
    limit = {net: min(x for other, _, x in terminals if other == net) - TRUNK_MARGIN for net in capped}

    def wanted(net):
        xs = sorted(x for (other, _), found in points.items() if other == net for x in found)
        return xs[len(xs) // 2] if xs else (low + high) // 2

    taken = {}
    for net in sorted(reach, key=lambda net: (net not in capped, wanted(net), net)):
        allowed = [slot for slot in slots if slot not in taken.values() and slot <= limit.get(net, high)]
        lonely = [slot for slot in allowed
                  if slot - TRUNK_SLOT not in taken.values() and slot + TRUNK_SLOT not in taken.values()]
        pool = lonely or allowed
        if not pool:
            raise LayoutError(f"{cell.name}: no room for the trunk of {net} ({len(reach)} trunks in {high - low} nm)")
        taken[net] = min(pool, key=lambda slot: (abs(slot - wanted(net)), slot))

    for net, ys in reach.items():
        x = taken[net]
        low_y, high_y = min(ys), max(ys)
        if high_y - low_y < 2 * r.TRUNK:
            # a lone tie or terminal gets a stub towards the inside for its label
            if low_y < (wells_box[1] + wells_box[3]) // 2:
                high_y = low_y + 2 * r.TRUNK
            else:
                low_y = high_y - 2 * r.TRUNK
        result.trunks[net] = (x, low_y, high_y)
    for (net, y), xs in points.items():
        x = taken[net]
        low_x, high_x = min(*xs, x) - VIA_REACH, max(*xs, x) + VIA_REACH
        grow = -(-max(MIN_TRACK - (high_x - low_x), 0) // (2 * r.GRID)) * r.GRID
        result.tracks.append((net, y, low_x - grow, high_x + grow))
        result.vias.append(("Via2", x, y))
        result.vias += [("Via1", item, y) for item in xs]
    for net, ys in ties.items():
        result.ties += [(net, taken[net], y) for y in ys]
    for net, y, end in terminals:
        result.straps.append((net, y, taken[net] - r.TRACK // 2, end))
        result.vias.append(("Via3", taken[net], y))

    result.outline = _outline(wells_box, (width, height, frames), column)
