import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from kelcap import cells, kit
from kelcap.cells import Compartment
from kelcap.layout import LayoutError, build, load, plan
from kelcap.layout.rings import describe_size, expected_rings, region, ring_errors
from kelcap.layout.rules import RING_ACTIV
from test_layout import placed_box

CASES = Path(__file__).parent / "cases"
HALF = RING_ACTIV // 2


@pytest.fixture(scope="module")
def ccii():
    cell = cells.ccii()
    return cell, plan(cell), expected_rings(cell)


def drawn(cell):
    layout = build(cell)
    return layout, layout.top_cell()


def redraw(layout, name, shapes):
    top = layout.top_cell()
    index = layout.layer(*kit.LAYERS[name])
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def row_of(placement, name):
    return next(placed for placed in placement.rows if name in placed.row.devices)


def named(expected, name):
    return next(item for item in expected if item.name == name)


def matching(errors, check):
    return [error for error in errors if error.startswith(f"{check}:")]


# drawn cells pass

def test_built_ccii_passes(ccii):
    cell, placement, expected = ccii
    layout, top = drawn(cell)
    errors, counts = ring_errors(layout, top, expected)
    assert errors == []
    gates = sum(len(placed.row.gates) for placed in placement.rows)
    assert counts["rings"] == len(placement.wells) == 3
    assert counts["holes"] >= sum(len(tier) for tier in cell.floorplan)
    assert counts["gates"] == counts["gates_in_rings"] == gates
    assert counts["gates_outside"] == 0
    assert counts["compartments"] == counts["compartments_found"] == 3


def test_uneven_cell_on_its_own_well_net_passes():
    cell = load(CASES / "layout_uneven.toml")
    layout, top = drawn(cell)
    errors, counts = ring_errors(layout, top, expected_rings(cell))
    assert errors == []
    assert counts["rings"] == 3
    assert counts["compartments"] == 0


def test_turned_cell_passes(ccii):
    # gate length is read across the diffusion, so a quarter turn keeps every size
    cell, _, expected = ccii
    layout, top = drawn(cell)
    top.transform(db.Trans(db.Trans.R90))
    errors, counts = ring_errors(layout, top, expected)
    assert errors == []
    assert counts["compartments_found"] == 3


def test_expected_lists_groups_and_centroid_compartments(ccii):
    cell, placement, expected = ccii
    groups = [item for item in expected if not item.gates]
    compartments = {item.name: item for item in expected if item.gates}
    assert [item.name for item in groups] == [group.name for group in cell.groups]
    assert set(compartments) == {"MP+MPZ", "M1+M2", "MN+MNZ"}
    pair = compartments["M1+M2"]
    assert (pair.device, pair.length, pair.width, pair.bulk) == (kit.NMOS, 500, 2000, "VSS")
    assert pair.gates == sum(len(placed.row.gates) for placed in placement.rows if "M1" in placed.row.devices)


# opened and missing rings

@pytest.mark.parametrize("gap", [5, 400])
def test_gap_in_a_ring_fails(ccii, gap):
    cell, placement, expected = ccii
    layout, top = drawn(cell)
    box = placed_box(row_of(placement, "M1"))
    y = box.center().y
    cut = db.Box(box.left - 900, y, box.left - 200, y + gap)
    redraw(layout, "Activ", region(layout, top, "Activ") - db.Region(cut))
    errors, counts = ring_errors(layout, top, expected)
    assert counts["gates_outside"] == named(expected, "M1+M2").gates
    assert len(matching(errors, "outside")) == counts["gates_outside"]
    assert matching(errors, "compartments") == [next(error for error in errors if "M1+M2 has no hole" in error)]


def test_gap_closed_by_a_touching_shape_passes(ccii):
    cell, placement, expected = ccii
    layout, top = drawn(cell)
    box = placed_box(row_of(placement, "M1"))
    y = box.center().y
    cut = db.Box(box.left - 900, y, box.left - 200, y + 5)
    redraw(layout, "Activ", region(layout, top, "Activ") - db.Region(cut))
    top.shapes(layout.layer(*kit.LAYERS["Activ"])).insert(db.Box(-HALF, y, HALF, y + 5))
    assert ring_errors(layout, top, expected)[0] == []


def test_pair_without_a_ring_of_its_own_fails(ccii):
    cell, placement, expected = ccii
    layout, top = drawn(cell)
    pair = placed_box(row_of(placement, "M1"))
    copies = placed_box(row_of(placement, "MN"))
    well = next(well for well in placement.wells if well.kind == kit.NMOS)
    x, y0, y1 = next(bar for bar in well.vertical if pair.right < bar[0] < copies.left)
    bar = db.Box(x - HALF, y0 + HALF, x + HALF, y1 - HALF)
    redraw(layout, "Activ", region(layout, top, "Activ") - db.Region(bar))
    errors, counts = ring_errors(layout, top, expected)
    assert counts["gates_outside"] == 0
    assert counts["compartments_found"] == 1
    found = matching(errors, "compartments")
    assert len(found) == 2
    assert "M1+M2 has no hole of its own" in found[0] and "MN+MNZ has no hole of its own" in found[1]
    merged = named(expected, "M1+M2").gates + named(expected, "MN+MNZ").gates
    assert all(f"holds {merged} gates)" in error for error in found)


def test_device_moved_outside_every_ring_fails(ccii):
    cell, placement, expected = ccii
    layout, top = drawn(cell)
    diffusion = db.Region(placed_box(row_of(placement, "MRB")))
    activ, poly = region(layout, top, "Activ"), region(layout, top, "GatPoly")
    fingers = poly.interacting(diffusion)
    away = db.Trans(0, -20000)
    redraw(layout, "Activ", (activ - diffusion) + diffusion.transformed(away))
    redraw(layout, "GatPoly", (poly - fingers) + fingers.transformed(away))
    errors, counts = ring_errors(layout, top, expected)
    moved = (diffusion & fingers).transformed(away)
    assert counts["gates_outside"] == moved.count() > 0
    for gate in moved.each():
        centre = gate.bbox().center()
        assert f"outside: the gate at ({centre.x / 1000:.2f}, {centre.y / 1000:.2f}) um lies in no closed tap ring" in errors
    assert len(errors) == moved.count()


# nets

def test_swapped_supply_labels_fail(ccii):
    cell, _, expected = ccii
    layout, top = drawn(cell)
    shapes = top.shapes(layout.layer(*kit.LAYERS["Metal3.text"]))
    swapped = {"VDD": "VSS", "VSS": "VDD"}
    for shape in list(shapes.each()):
        if shape.text_string in swapped:
            shape.text_string = swapped[shape.text_string]
    errors, _ = ring_errors(layout, top, expected)
    found = matching(errors, "nets")
    assert found and all(" is on VDD" in error or " is on VSS" in error for error in found)
    for name, bulk in (("pair", "VSS"), ("load_p", "VDD")):
        assert any(f"gates of {describe_size(named(expected, name).size)} need {bulk}" in error for error in found)


def test_missing_labels_fail(ccii):
    cell, _, expected = ccii
    layout, top = drawn(cell)
    top.shapes(layout.layer(*kit.LAYERS["Metal3.text"])).clear()
    errors, _ = ring_errors(layout, top, expected)
    assert errors[0].startswith("nets: no label on Metal1")
    assert all("without a label" in error for error in errors[1:]) and len(errors) > 1


def test_label_shorting_two_rings_fails(ccii):
    cell, _, expected = ccii
    layout, top = drawn(cell)
    shapes = top.shapes(layout.layer(*kit.LAYERS["Metal3.text"]))
    ground = next(shape for shape in shapes.each() if shape.text_string == "VSS")
    shapes.insert(db.Text("VDD", ground.text_trans))
    errors, _ = ring_errors(layout, top, expected)
    found = matching(errors, "nets")
    assert found and all("joins the labels VDD, VSS" in error for error in found)


def test_pmos_ringed_only_by_substrate_taps_fails(ccii):
    cell, placement, expected = ccii
    layout, top = drawn(cell)
    well = next(well for well in placement.wells if well.kind == kit.PMOS and well.bulk == "VDD")
    activ = region(layout, top, "Activ")
    taps = activ.merged().not_interacting(region(layout, top, "GatPoly"))
    outline = top.bbox().enlarged(5000, 5000)
    around = db.Region(outline) - db.Region(outline.enlarged(-RING_ACTIV, -RING_ACTIV))
    redraw(layout, "Activ", activ - taps.inside(db.Region(db.Box(*well.outer))) + around)
    top.shapes(layout.layer(*kit.LAYERS["pSD"])).insert(around.sized(100))
    errors, counts = ring_errors(layout, top, expected)
    place = f"({outline.center().x / 1000:.2f}, {outline.center().y / 1000:.2f}) um"
    assert f"nets: the ring around the hole at {place} is on a net without a label" in errors
    assert any(error.startswith("nets:") and f"PMOS gates in the hole at {place} have a ring of substrate taps" in error
               for error in errors)
    assert counts["gates_outside"] == 0


def test_one_nwell_over_two_well_nets_fails(ccii):
    cell, _, expected = ccii
    layout, top = drawn(cell)
    top.shapes(layout.layer(*kit.LAYERS["NWell"])).insert(region(layout, top, "NWell").bbox())
    errors, _ = ring_errors(layout, top, expected)
    assert matching(errors, "nets") == [next(error for error in errors if "is tapped on IBIAS, VDD" in error)]


def test_taps_without_nwell_fail(ccii):
    cell, _, expected = ccii
    layout, top = drawn(cell)
    top.shapes(layout.layer(*kit.LAYERS["NWell"])).clear()
    errors, counts = ring_errors(layout, top, expected)
    assert counts["rings"] == 1
    assert any(error.startswith("taps:") and "neither a substrate tap" in error for error in errors)


# empty and incomplete layouts

def test_empty_layout_fails(ccii):
    layout = db.Layout()
    top = layout.create_cell("empty")
    errors, counts = ring_errors(layout, top, ccii[2])
    assert len(errors) == 4 and all(error.startswith("layers:") for error in errors)
    assert "Activ (1, 0) is missing or empty in empty" in errors[0]
    assert counts["gates"] == counts["rings"] == 0


def test_layout_without_tap_activ_fails(ccii):
    cell, placement, expected = ccii
    layout, top = drawn(cell)
    redraw(layout, "Activ", region(layout, top, "Activ").interacting(region(layout, top, "GatPoly")))
    errors, counts = ring_errors(layout, top, expected)
    assert errors[0] == "taps: ccii has no tap Activ"
    assert counts["rings"] == counts["holes"] == counts["gates_in_rings"] == 0
    assert counts["gates_outside"] == counts["gates"] > 0
    assert len(matching(errors, "compartments")) == 3


# expected compartments

@pytest.mark.parametrize("devices, message", [
    (("MP", "MX"), "centroid compartment MP\\+MX: ccii has no device MX"),
    (("MP", "M1"), "must hold the devices of one group"),
    ((), "centroid compartment \\(empty\\)"),
])
def test_bad_compartment_fails(ccii, devices, message):
    cell = ccii[0]
    floorplan = cell.floorplan + ((Compartment(devices, centroid=True),),)
    with pytest.raises(LayoutError, match=message):
        expected_rings(dataclasses.replace(cell, floorplan=floorplan))


def test_compartment_larger_than_drawn_fails(ccii):
    cell, _, expected = ccii
    layout, top = drawn(cell)
    mirror = next(group for group in cell.groups if group.name == "mirror_p")
    devices = tuple(dataclasses.replace(mos, fingers=mos.fingers + 2) if mos.name == "MP" else mos for mos in mirror.devices)
    groups = tuple(dataclasses.replace(group, devices=devices) if group is mirror else group for group in cell.groups)
    larger = expected_rings(dataclasses.replace(cell, groups=groups))
    drawn_gates = named(expected, "MP+MPZ").gates
    errors, counts = ring_errors(layout, top, larger)
    assert len(errors) == 1
    assert errors[0].startswith(f"compartments: MP+MPZ has no hole of its own, since none holds exactly {drawn_gates + 2} gates")
    assert re.search(rf"the hole at \(\S+ \S+\) um holds {drawn_gates} gates\b", errors[0])
    assert counts["compartments_found"] == 2


@pytest.mark.parametrize("extra, passes", [(0, True), (1, False), (-1, False)])
def test_compartment_gate_count_is_exact(ccii, extra, passes):
    cell, _, expected = ccii
    layout, top = drawn(cell)
    changed = tuple(dataclasses.replace(item, gates=item.gates + extra) if item.name == "M1+M2" else item
                    for item in expected)
    errors, _ = ring_errors(layout, top, changed)
    assert (errors == []) == passes


# the command
