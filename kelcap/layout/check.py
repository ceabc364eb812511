"""Layout check from the GDS alone: the cap arrays' units, ring and centroids, and the MOS cells' tap rings."""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import cells, fingers, kit
from ..ccii import cap_cmim
from . import rings, tiler
from .array import side_nm
from .draw import LayoutError

# conductors joined in this order, from Metal1 up to the MIM's bottom plate
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
LABELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# a fractional part may be off its capacitance by the 5 nm grid of its width
FRACTION_TOLERANCE = 0.005
SPECIAL_KINDS = ("odd", "fraction")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Unit:
    """One MIM: its nets, the centre of its Metal5 plate and its own size, in nm."""

    top: str
    bottom: str
    x: int
    y: int
    width: int
    height: int


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is no readable GDS: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"no cell {cell_name} in {path}")
    return layout, cell


def _index(layout, name):
    return layout.layer(*kit.LAYERS[name])


def connectivity(layout, cell):
    """Nets of every conductor from Metal1 to TopMetal2, named by the labels on them.

    TopVia1 joins TopMetal1 to the MIM where it sits on one and to Metal5
    elsewhere, so a MIM's top plate and its Metal5 bottom plate are two nets.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(_index(layout, name), name)
              for name in (*STACK, "MIM", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")}
    on_mim = layers["TopVia1"] & layers["MIM"]
    on_metal5 = layers["TopVia1"] - layers["MIM"]
    l2n.register(on_mim, "topvia1_mim")
    l2n.register(on_metal5, "topvia1_metal5")
    for layer in (*layers.values(), on_mim, on_metal5):
        l2n.connect(layer)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["MIM"], on_mim)
    l2n.connect(on_mim, layers["TopMetal1"])
    l2n.connect(layers["Metal5"], on_metal5)
    l2n.connect(on_metal5, layers["TopMetal1"])
    l2n.connect(layers["TopMetal1"], layers["TopVia2"])
    l2n.connect(layers["TopVia2"], layers["TopMetal2"])
    for name in LABELS:
        text = l2n.make_text_layer(_index(layout, f"{name}.text"), f"{name}_text")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return l2n, layers


def _net_name(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return net.name if net is not None and net.name else ""


def units(layout, cell):
    """Every MIM of the cell with its top and bottom nets."""
    mims = db.Region(cell.begin_shapes_rec(_index(layout, "MIM"))).merged()
    if mims.is_empty():
        raise CheckError(f"{cell.name} holds no MIM")
    plates = db.Region(cell.begin_shapes_rec(_index(layout, "Metal5"))).merged()
    l2n, layers = connectivity(layout, cell)
    found = []
    for mim in mims.each():
        box = mim.bbox()
        centre = box.center()
        plate = next(plates.interacting(db.Region(db.Box(centre, centre).enlarged(1, 1))).each(), None)
        if plate is None:
            raise CheckError(f"the MIM at {_where(centre)} has no Metal5 plate")
        slot = plate.bbox().center()
        found.append(Unit(_net_name(l2n, layers["MIM"], centre), _net_name(l2n, layers["Metal5"], centre),
                          slot.x, slot.y, box.width(), box.height()))
    return found


def slot_labels(layout, cell):
    """Texts on the TEXT layer, where the tiler writes down its odd and fractional slots, by position."""
    found = []
    shapes = cell.begin_shapes_rec(_index(layout, "TEXT"))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * shape.text.trans.disp
            found.append((shape.text.string, point.x, point.y))
        shapes.next()
    return found


def _where(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"


# the array

def _axis(values, what):
    """Grid positions of a set of coordinates, which must share one pitch."""
    ordered = sorted(set(values))
    if len(ordered) == 1:
        return {ordered[0]: 0}, None
    steps = {second - first for first, second in zip(ordered, ordered[1:])}
    if len(steps) != 1:
        raise CheckError(f"the unit {what} do not share one pitch: steps of "
                         f"{', '.join(f'{step / 1000:.3f}' for step in sorted(steps))} um")
    return {value: index for index, value in enumerate(ordered)}, steps.pop()


def array_errors(found, labels, array):
    """Errors and counts of one drawn array against its description."""
    errors = []
    ground = array.ground
    columns, pitch_x = _axis([unit.x for unit in found], "columns")
    rows, pitch_y = _axis([unit.y for unit in found], "rows")
    if pitch_x is not None and pitch_y is not None and pitch_x != pitch_y:
        errors.append(f"the column pitch {pitch_x / 1000} um differs from the row pitch {pitch_y / 1000} um")
    height, width = len(rows), len(columns)
    grid = {}
    for unit in found:
        slot = (rows[unit.y], columns[unit.x])
        if slot in grid:
            errors.append(f"two MIMs share the slot {slot}")
        grid[slot] = unit

    def turned(slot):
        return height - 1 - slot[0], width - 1 - slot[1]

    def distance2(slot):
        return (2 * slot[0] - height + 1) ** 2 + (2 * slot[1] - width + 1) ** 2

    # the ring: every outer slot a dummy with both plates on ground
    ring = [(row, column) for row in range(height) for column in range(width)
            if row in (0, height - 1) or column in (0, width - 1)]
    if height < 3 or width < 3:
        errors.append(f"an array of {height} x {width} slots has no inner units inside a ring")
    ring_dummies = 0
    for slot in ring:
        unit = grid.get(slot)
        if unit is None:
            errors.append(f"dummy ring: slot {slot} is empty")
        elif (unit.top, unit.bottom) != (ground, ground):
            errors.append(f"dummy ring: slot {slot} holds a unit on {unit.top or 'no net'}/"
                          f"{unit.bottom or 'no net'}, not a dummy on {ground}")
        else:
            ring_dummies += 1

    # inner slots by the pair of nets each unit joins
    by_nets = {(cap.plus, cap.minus): cap for cap in array.caps}
    side = side_nm(array.side)
    whole, fractions, inner_dummies = {}, {}, 0
    for row in range(1, height - 1):
        for column in range(1, width - 1):
            slot = (row, column)
            unit = grid.get(slot)
            if unit is None:
                errors.append(f"slot {slot} is empty")
                continue
            if (unit.top, unit.bottom) == (ground, ground):
                inner_dummies += 1
                continue
            cap = by_nets.get((unit.top, unit.bottom))
            if cap is None:
                errors.append(f"slot {slot} joins {unit.top or 'no net'} and {unit.bottom or 'no net'}, "
                              "which no capacitor of the design does")
            elif (unit.width, unit.height) == (side, side):
                whole.setdefault(cap.name, set()).add(slot)
            else:
                fractions.setdefault(cap.name, []).append((slot, unit))

    # counts, fractions and symmetry of each capacitor
    def nearest(axis, pitch, value):
        """Grid index of the slot whose plate centre lies within half a pitch of value."""
        found = min(axis, key=lambda centre: abs(centre - value))
        if 2 * abs(found - value) >= (pitch or 1):
            raise KeyError(value)
        return axis[found]

    marks = {}
    for text, x, y in labels:
        parts = text.split()
        try:
            name, kind = parts
            slot = (nearest(rows, pitch_y, y), nearest(columns, pitch_x, x))
        except (ValueError, KeyError):
            errors.append(f"the slot label {text!r} at ({x / 1000:.3f}, {y / 1000:.3f}) um names no slot and part")
            continue
        if kind not in SPECIAL_KINDS or name not in {cap.name for cap in array.caps}:
            errors.append(f"the slot label {text!r} names no odd or fractional part of a capacitor")
        elif (name, kind) in marks:
            errors.append(f"{name} has two {kind} slots")
        else:
            marks[(name, kind)] = slot

    # the labels must write down the tiler's own assignment, one ring slot in from the edge
    try:
        tiling = tiler.assign(array)
    except LayoutError as error:
        errors.append(f"the tiler cannot assign the design's array: {error}")
        tiling = tiler.Tiling(0, 0, {}, ())
    assigned = {(part.cap, part.kind): (row + 1, column + 1)
                for (row, column), part in tiling.slots.items() if part.kind in SPECIAL_KINDS}
    if tiling.slots and marks != assigned:
        wrong = sorted(set(marks.items()) ^ set(assigned.items()))
        errors.append(f"the slot labels differ from the tiler's assignment at {len(wrong)} places, first "
                      f"{wrong[0][0][0]} {wrong[0][0][1]} at {wrong[0][1]}")
    if tiling.slots:
        marks = assigned

    counts = {}
    for cap in array.caps:
        slots = whole.get(cap.name, set())
        counts[cap.name] = len(slots)
        if len(slots) != cap.units:
            errors.append(f"{cap.name} has {len(slots)} whole units, the design {cap.units}")
        parts = fractions.get(cap.name, [])
        wanted = 1 if cap.fraction > 0 else 0
        if len(parts) != wanted:
            errors.append(f"{cap.name} has {len(parts)} parts other than a whole unit, the design {wanted}")
        for slot, unit in parts[:wanted]:
            ratio = cap_cmim(unit.width / 1000, unit.height / 1000) / cap_cmim(side / 1000, side / 1000)
            if abs(ratio - cap.fraction) > FRACTION_TOLERANCE:
                errors.append(f"{cap.name}'s fractional part at {slot} holds {ratio:.4f} of a unit, "
                              f"the design {cap.fraction:.4f}")
            if marks.get((cap.name, "fraction")) != slot:
                errors.append(f"{cap.name}'s fractional part sits at {slot}, not in its assigned slot "
                              f"{marks.get((cap.name, 'fraction'))}")
        if not wanted and (cap.name, "fraction") in marks:
            errors.append(f"{cap.name} has a fraction slot but no fraction")

        # the whole units less the odd one must turn onto themselves
        paired = set(slots)
        odd = marks.get((cap.name, "odd"))
        if cap.units % 2:
            if odd is None:
                errors.append(f"{cap.name} has an odd unit count and no assigned odd slot")
            elif odd not in slots:
                errors.append(f"{cap.name}'s odd unit is not in its assigned slot {odd}")
            else:
                paired.discard(odd)
        elif odd is not None:
            errors.append(f"{cap.name} has an even unit count but an odd slot")
        alone = sorted(slot for slot in paired if turned(slot) not in paired)
        if alone:
            errors.append(f"{cap.name} does not map onto itself under a 180 degree turn: "
                          f"{len(alone)} units have no turned partner, first at {alone[0]}")

        # odd and fractional parts no farther out than any paired unit
        if paired:
            nearest = min(distance2(slot) for slot in paired)
            for kind in SPECIAL_KINDS:
                slot = marks.get((cap.name, kind))
                if slot is not None and distance2(slot) > nearest:
                    errors.append(f"{cap.name}'s {kind} slot {slot} lies farther from the centre than its "
                                  "paired units")

    # the two halves' odd and fractional parts turn onto each other
    for first, second in array.bands:
        for kind in SPECIAL_KINDS:
            one, other = marks.get((first.name, kind)), marks.get((second.name, kind))
            if one is not None and other is not None and turned(one) != other:
                errors.append(f"the {kind} slots of {first.name} {one} and {second.name} {other} do not turn "
                              "onto each other")

    figures = {"units": len(found), "ring_dummies": ring_dummies, "ring_slots": len(ring),
               "inner_dummies": inner_dummies, "rows": height, "columns": width}
    figures.update({f"{name.lower()}_units": count for name, count in counts.items()})
    return errors, figures


# the extracted netlist beside the GDS

def _base(net):
    """The net of a node of an RC-extracted netlist, whose pieces are named NET__piece."""
    return net.split("__", 1)[0]


def extracted_errors(text, found=None, gates=None):
    """Errors of the extracted netlist against what the GDS check counted.

    found, the units of an array, are held against the netlist's cap_cmim by
    the pair of nets they join; gates, the gates in a MOS cell, against the
    netlist's fingers. Both extractions read the same GDS, so a difference
    means one of them connects the layout otherwise.
    """
    try:
        census = fingers.from_netlist(text)
    except fingers.CensusError as error:
        raise CheckError(f"the extracted netlist: {error}") from None
    errors = []
    if found is not None:
        pairs = Counter()
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "xX" and kit.CMIM in words:
                pairs[(_base(words[1]), _base(words[2]))] += 1
        drawn = Counter((unit.top, unit.bottom) for unit in found)
        for pair in sorted(set(pairs) | set(drawn)):
            if pairs[pair] != drawn[pair]:
                errors.append(f"extraction: {pairs[pair]} cap_cmim on {pair[0]}/{pair[1]} in the netlist, "
                              f"{drawn[pair]} in the GDS")
    if gates is not None:
        netlisted = sum(count for (device, *_), count in census.items() if device != kit.CMIM)
        if netlisted != gates:
            errors.append(f"extraction: {netlisted} MOS fingers in the netlist, {gates} gates in the GDS")
    return errors


# the command

def check_cell(name, gds, extracted=None):
    """Errors and figures of one drawn cell of kelcap.cells, with its extracted netlist when given."""
    description = cells.get(name)
    layout, cell = read(gds, name)
    text = None
    if extracted is not None:
        try:
            text = Path(extracted).read_text()
        except OSError as error:
            raise CheckError(f"cannot read the extracted netlist {extracted}: {error}") from None
    if isinstance(description, cells.CapArray):
        found = units(layout, cell)
        errors, figures = array_errors(found, slot_labels(layout, cell), description)
        if text is not None:
            errors += extracted_errors(text, found=found)
        return errors, figures
    errors, figures = rings.ring_errors(layout, cell, rings.expected_rings(description))
    if text is not None:
        errors += extracted_errors(text, gates=figures["gates"])
    return errors, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelcap layout check")
    parser.add_argument("cells", nargs="+", help="cell names of kelcap.cells")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--netlist", help="the extracted netlist of the one cell named, counted against the GDS")
    args = parser.parse_args(argv)
    if args.netlist is not None and len(args.cells) != 1:
        parser.error("--netlist goes with exactly one cell")
    failed = 0
    for name in args.cells:
        try:
            errors, figures = check_cell(name, Path(args.gds) / f"{name}.gds", args.netlist)
        except (CheckError, LayoutError, cells.CellError, KeyError, OSError) as error:
            print(f"kelcap layout check: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        for line in errors:
            print(f"{name}: {line}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value}")
        print(f"{name}_errors = {len(errors)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
