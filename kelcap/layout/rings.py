"""Guard rings of the MOS devices, checked from the GDS alone.

A gate is GatPoly over an Activ shape, and tap Activ is every Activ shape
that no GatPoly crosses. A tap ring is one polygon of merged tap Activ and
its holes are the closed spaces it leaves. Each gate belongs to the smallest
hole around it, and the ring of that hole must be on the bulk net of the
gate's group, named by the port labels on the metals.
"""

from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .draw import LayoutError, nm
from .place import centroid_rows

# The stack stops at Metal5. A TopVia1 lands on the MIM plate over the Metal5
# bottom plate, so taking it in would short every cap.
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1")
KINDS = {kit.NMOS: "NMOS", kit.PMOS: "PMOS"}


@dataclass(frozen=True)
class Expected:
    """Gates of one group, which need a ring on its bulk net, or of a centroid
    compartment, which also needs a hole of its own holding exactly its gates."""

    name: str
    device: str
    length: int         # nm
    width: int          # nm, of one finger
    bulk: str
    gates: int = 0      # fingers of a centroid compartment with its dummies, 0 for a group

    @property
    def size(self):
        return self.device, self.length, self.width


def expected_rings(description):
    """Every group of a cell description, then every centroid compartment of its floorplan."""
    found = [Expected(group.name, group.device, nm(group.length), nm(group.finger_w), group.bulk)
             for group in description.groups]
    for tier in description.floorplan:
        for compartment in tier:
            if not compartment.centroid:
                continue
            name = "+".join(compartment.devices) or "(empty)"
            groups = set()
            for device in compartment.devices:
                try:
                    groups.add(description.device(device)[0])
                except KeyError:
                    raise LayoutError(f"centroid compartment {name}: {description.name} has no device {device}") from None
            if len(groups) != 1:
                raise LayoutError(f"centroid compartment {name} must hold the devices of one group, "
                                  f"not {sorted(group.name for group in groups)}")
            group = groups.pop()
            gates = sum(len(row.gates) for row in centroid_rows(group, compartment.devices))
            found.append(Expected(name, group.device, nm(group.length), nm(group.finger_w), group.bulk, gates))
    return tuple(found)


# geometry

def region(layout, cell, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def tap_activ(layout, cell):
    """Every merged Activ polygon that no GatPoly crosses."""
    return region(layout, cell, "Activ").merged().not_interacting(region(layout, cell, "GatPoly"))


def ring_holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def holes(taps):
    """Each hole of the tap rings as a region."""
    return [db.Region(hole) for polygon in taps.merged().each() for hole in ring_holes(polygon)]


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"


def inner_point(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


def gate_size(gate, diffusion):
    """(length, width) in nm. The length runs across the gate from source to drain,
    so it is the x extent when diffusion touches the gate's left edge."""
    box = gate.bbox()
    left = db.Region(db.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1))
    if (diffusion & left).is_empty():
        return box.height(), box.width()
    return box.width(), box.height()


def describe_size(size):
    device, length, width = size
    return f"{KINDS.get(device, device)} L {length / 1000:.2f} W {width / 1000:.2f} um"


# nets

def ring_nets(layout, cell, rings):
    """Label names on the net of each ring, from the taps up through Metal5, or None without labels."""
    taps = db.Region([polygon for polygon, _ in rings])
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    extractor.register(taps, "tap")
    stack = [region(layout, cell, name) for name in STACK]
    for name, shapes in zip(STACK, stack):
        extractor.register(shapes, name)
    for shapes in [taps, *stack]:
        extractor.connect(shapes)
    for lower, upper in zip([taps, *stack], stack):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    labels = {}
    for metal in METALS:
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        if index is None:
            continue
        shapes = stack[STACK.index(metal)]
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            net = extractor.probe_net(shapes, text.bbox().center())
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(text.string)
    if not labels:
        return None
    nets = []
    for polygon, _ in rings:
        net = extractor.probe_net(taps, inner_point(polygon))
        nets.append(sorted(labels.get(net.cluster_id, ())) if net is not None else [])
    return nets


# the check

def ring_errors(layout, cell, expected):
    """Errors of the guard rings of a top cell, and counts of what was found."""
    errors = []
    counts = {"rings": 0, "holes": 0, "gates": 0, "gates_in_rings": 0, "gates_outside": 0,
              "compartments": sum(1 for item in expected if item.gates), "compartments_found": 0}
    dbu = layout.dbu
    for name in REQUIRED:
        if region(layout, cell, name).is_empty():
            errors.append(f"layers: {name} {kit.LAYERS[name]} is missing or empty in {cell.name}")
    if errors:
        return errors, counts

    # gates and taps by kind
    activ = region(layout, cell, "Activ").merged()
    poly = region(layout, cell, "GatPoly").merged()
    nwell = region(layout, cell, "NWell").merged()
    implant = region(layout, cell, "pSD").merged()
    gates = activ & poly
    diffusion = activ.interacting(poly) - poly
    taps = tap_activ(layout, cell)
    counts["gates"] = gates.count()
    if gates.is_empty():
        errors.append(f"gates: no GatPoly crosses Activ in {cell.name}")
    if taps.is_empty():
        errors.append(f"taps: {cell.name} has no tap Activ")
    by_kind = {kit.PMOS: gates.inside(nwell), kit.NMOS: gates.outside(nwell)}
    for gate in (gates - by_kind[kit.PMOS] - by_kind[kit.NMOS]).each():
        errors.append(f"gates: the gate at {where(gate.bbox(), dbu)} crosses an NWell edge")
    well_taps = (taps & nwell) - implant
    substrate_taps = (taps & implant) - nwell
    for stray in (taps - well_taps - substrate_taps).each():
        errors.append(f"taps: tap Activ at {where(stray.bbox(), dbu)} is neither a substrate tap "
                      "(pSD outside NWell) nor a well tap (NWell without pSD)")

    # rings and their holes, smallest first so that a ring inside a hole takes its own gates
    rings = [(polygon, kit.PMOS) for polygon in well_taps.merged().each()]
    rings += [(polygon, kit.NMOS) for polygon in substrate_taps.merged().each()]
    found = [(hole, number) for number, (polygon, _) in enumerate(rings) for hole in ring_holes(polygon)]
    found.sort(key=lambda item: item[0].area())
    counts["rings"] = len(rings)
    counts["holes"] = len(found)
    nets = ring_nets(layout, cell, rings) if rings else []
    if nets is None:
        errors.append(f"nets: no label on {', '.join(METALS)} names a net of {cell.name}")
        nets = [[] for _ in rings]

    # gates of each hole by size
    remaining = dict(by_kind)
    contents = []
    for hole, number in found:
        inside = db.Region(hole)
        sizes = Counter()
        for device, shapes in remaining.items():
            for gate in shapes.inside(inside).each():
                sizes[(device, *gate_size(gate, diffusion))] += 1
            remaining[device] = shapes.not_inside(inside)
        contents.append((hole, number, sizes))
    for shapes in remaining.values():
        for gate in shapes.each():
            errors.append(f"outside: the gate at {where(gate.bbox(), dbu)} lies in no closed tap ring")
    counts["gates_outside"] = sum(shapes.count() for shapes in remaining.values())
    counts["gates_in_rings"] = sum(sum(sizes.values()) for _, _, sizes in contents)

    # the ring of each hole on the bulk net of its gates
    bulks = {}
    for item in expected:
        if not item.gates:
            bulks.setdefault(item.size, set()).add(item.bulk)
    for hole, number, sizes in contents:
        if not sizes:
            continue
        place = where(hole.bbox(), dbu)
        names = nets[number]
        if len(names) > 1:
            errors.append(f"nets: the ring around the hole at {place} joins the labels {', '.join(names)}")
        elif not names:
            errors.append(f"nets: the ring around the hole at {place} is on a net without a label")
        kind = rings[number][1]
        strangers = sum(count for size, count in sizes.items() if size[0] != kind)
        if strangers:
            errors.append(f"nets: {strangers} {KINDS[kit.NMOS if kind == kit.PMOS else kit.PMOS]} gates in the hole "
                          f"at {place} have a ring of {'well' if kind == kit.PMOS else 'substrate'} taps")
        for size, count in sorted(sizes.items()):
            allowed = bulks.get(size)
            if not allowed:
                errors.append(f"groups: {count} gates of {describe_size(size)} in the hole at {place} "
                              "match no group of the description")
            elif len(names) == 1 and names[0] not in allowed:
                errors.append(f"nets: the ring around the hole at {place} is on {names[0]}, and its "
                              f"{count} gates of {describe_size(size)} need {' or '.join(sorted(allowed))}")

    # one net for each NWell
    wells = list(nwell.each())
    tapped = {}
    for (polygon, device), names in zip(rings, nets):
        if device == kit.PMOS:
            point = inner_point(polygon)
            for index, well in enumerate(wells):
                if well.inside(point):
                    tapped.setdefault(index, set()).update(names)
    for index, names in sorted(tapped.items()):
        if len(names) > 1:
            errors.append(f"nets: the NWell at {where(wells[index].bbox(), dbu)} is tapped on {', '.join(sorted(names))}")

    # A hole is a centroid compartment's own when every gate in it has the
    # compartment's kind, length and finger width, measured in the GDS, and
    # their number is the compartment's fingers with its dummies. Compartments
    # alike in all four take such holes in turn.
    taken = set()
    for item in expected:
        if not item.gates:
            continue
        for index, (_, _, sizes) in enumerate(contents):
            if index not in taken and sizes == Counter({item.size: item.gates}):
                taken.add(index)
                counts["compartments_found"] += 1
                break
        else:
            near = [f"the hole at {where(hole.bbox(), dbu)} holds {sum(sizes.values())} gates"
                    for hole, _, sizes in contents if sizes[item.size]]
            errors.append(f"compartments: {item.name} has no hole of its own, since none holds exactly "
                          f"{item.gates} gates of {describe_size(item.size)} and nothing else"
                          + (f" ({', '.join(near)})" if near else ""))
    return errors, counts
