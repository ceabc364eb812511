import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import drcrun

from kelcap import cells, kit
from kelcap.cells import Compartment
from kelcap.layout import LayoutError, build, load, pair_order, plan, write
from kelcap.layout.place import centroid_rows, folded_rows
from kelcap.layout.rings import holes, tap_activ

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


@pytest.fixture(scope="module", params=["ccii", "uneven"])
def drawn(request, tmp_path_factory):
    cell = cells.ccii() if request.param == "ccii" else load(CASES / "layout_uneven.toml")
    layout = db.Layout()
    layout.read(str(write(cell, tmp_path_factory.mktemp("gds"))))
    return cell, layout


def placed_box(placed):
    top = placed.edge + placed.sense * placed.row.finger_w
    return db.Box(placed.x, min(placed.edge, top), placed.x + placed.row.width, max(placed.edge, top))


def compartment_of(placement, hole):
    """Names of the devices whose diffusions lie in one hole."""
    names = set()
    for placed in placement.rows:
        if not (db.Region(placed_box(placed)) & hole).is_empty():
            assert (db.Region(placed_box(placed)) - hole).is_empty()
            names |= {name for name in placed.row.devices if name}
    return names


# pair order

def test_two_equal_devices_give_abba():
    assert pair_order({"A": 4, "B": 4}) == ["A", "B", "B", "A"]


@pytest.mark.parametrize("fingers", [{"MRB": 8, "MR": 2}, {"MA": 12, "MB": 4, "MC": 2}, {"MB": 4, "MT": 4, "MN": 8, "MNZ": 8}])
def test_uneven_group_is_symmetric(fingers):
    order = pair_order(fingers)
    assert order == order[::-1]
    for name, count in fingers.items():
        assert order.count(name) == count // 2


def test_two_odd_devices_share_the_middle():
    order = pair_order({"M3": 2, "M4": 2, "MP": 8, "MPZ": 8})
    middle = len(order) // 2
    assert sorted(order[middle - 1:middle + 1]) == ["M3", "M4"]
    assert order[:middle - 1] == order[middle + 1:][::-1]


def test_odd_finger_count_is_refused():
    with pytest.raises(ValueError):
        pair_order({"A": 3})


# rows

def group_of(fingers, matched=True):
    devices = tuple(cells.Mos(name, f"D{name}", "G", count) for name, count in fingers.items())
    return cells.Group("test", kit.NMOS, 0.5, 0.5, "VSS", devices, matched=matched)


def centroids(rows):
    """Mean (x, y) of every device's gates, in gate pitches and rows."""
    spots = {}
    for y, row in enumerate(rows):
        for x, name in enumerate(row.devices):
            if name:
                spots.setdefault(name, []).append((x, y))
    return {name: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
            for name, found in spots.items()}


@pytest.mark.parametrize("fingers", [{"MN": 8, "MNZ": 6}, {"M1": 8, "M2": 8}, {"MA": 6, "MB": 6}, {"MA": 4, "MB": 12}])
def test_centroid_rows_share_one_centre(fingers):
    group = group_of(fingers)
    rows = centroid_rows(group, list(fingers))
    assert rows[1] == rows[0].reversed()
    found = centroids(rows)
    centre = ((len(rows[0].gates) - 1) / 2, 0.5)
    for name, count in fingers.items():
        assert sum(row.devices.count(name) for row in rows) == count
        assert found[name] == pytest.approx(centre), name


def test_centroid_rows_put_odd_halves_at_the_row_ends():
    rows = centroid_rows(group_of({"MA": 6, "MB": 6}), ["MA", "MB"])
    first = rows[0]
    assert first.devices[0] == "" and first.devices[-1] == ""
    assert {first.devices[1], first.devices[-2]} == {"MA", "MB"}
    assert first.strips[1] == "DMA" and first.strips[-2] == "DMB"


def test_three_odd_halves_are_refused():
    with pytest.raises(LayoutError, match="single finger"):
        centroid_rows(group_of({"MA": 2, "MB": 2, "MC": 6}), ["MA", "MB", "MC"])


def test_unmatched_row_keeps_devices_together():
    group = group_of({"MA": 4, "MB": 2}, matched=False)
    (row,) = folded_rows(group, ["MA", "MB"], 1)
    assert row.strips == ("VSS", "DMA", "VSS", "DMA", "VSS", "DMB", "VSS")
    assert row.gates == ("G",) * 6
    assert "" not in row.devices


def test_folded_rows_keep_every_finger():
    group = group_of({"MB": 12, "MT": 24})
    for count in (1, 2, 3):
        rows = folded_rows(group, ["MB", "MT"], count)
        assert len(rows) == count
        assert sum(row.devices.count("MB") for row in rows) == 12
        assert sum(row.devices.count("MT") for row in rows) == 24
        for row in rows:
            assert row.devices[0] == row.devices[-1] == ""
            assert row.gates[0] == row.strips[0] == group.source


# drawn cells

def test_gate_crossings_match_the_plan(drawn):
    cell, layout = drawn
    top = layout.top_cell()
    gates = region(top, "Activ") & region(top, "GatPoly")
    placement = plan(cell)
    assert gates.count() == sum(len(placed.row.gates) for placed in placement.rows)
    sizes = {(round(group.length * 1000), round(group.finger_w * 1000)) for group in cell.groups}
    for gate in gates.each():
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) in sizes


def test_every_row_sits_inside_a_closed_ring(drawn):
    cell, layout = drawn
    placement = plan(cell)
    found = holes(tap_activ(layout, layout.top_cell()))
    inside = set()
    for hole in found:
        inside |= compartment_of(placement, hole)
    assert inside == {mos.name for group in cell.groups for mos in group.devices}


def test_centroid_compartments_have_rings_of_their_own():
    cell = cells.ccii()
    layout = build(cell)
    placement = plan(cell)
    groups = [compartment_of(placement, hole) for hole in holes(tap_activ(layout, layout.top_cell()))]
    for devices in (("MP", "MPZ"), ("M1", "M2"), ("MN", "MNZ")):
        assert set(devices) in groups, devices


def test_an_opened_ring_is_found():
    cell = cells.ccii()
    layout = build(cell)
    placement = plan(cell)
    taps = tap_activ(layout, layout.top_cell())
    pair = next(placed for placed in placement.rows if "M1" in placed.row.devices)
    box = placed_box(pair)
    cut = db.Box(box.left - 900, box.center().y - 200, box.left - 200, box.center().y + 200)
    groups = [compartment_of(placement, hole) for hole in holes(taps - db.Region(cut))]
    assert {"M1", "M2"} not in groups


def test_one_nwell_per_pmos_well(drawn):
    cell, layout = drawn
    wells = region(layout.top_cell(), "NWell")
    assert wells.count() == sum(well.kind == kit.PMOS for well in plan(cell).wells)


def test_pmos_diffusion_near_an_nwell_tie(drawn):
    # LU.a: no P+ Activ in an NWell more than 20 um from an NWell tie
    cell, layout = drawn
    placement = plan(cell)
    taps = tap_activ(layout, layout.top_cell())
    for placed in placement.rows:
        if placed.row.group.is_pmos:
            box = placed_box(placed)
            for corner in (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)):
                near = db.Region(db.Box(corner, corner).enlarged(20000, 20000))
                assert not (near & taps).is_empty()


def test_ports_labelled_on_metal3(drawn):
    cell, layout = drawn
    top = layout.top_cell()
    metal = region(top, "Metal3")
    texts = top.shapes(layout.layer(*kit.LAYERS["Metal3.text"]))
    found = {shape.text_string: shape.text_pos for shape in texts.each() if shape.is_text()}
    assert set(found) == set(cell.ports)
    for port, position in found.items():
        assert not metal.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).is_empty(), port


def test_caps_sit_over_the_devices():
    cell = cells.ccii()
    layout = build(cell)
    wells = region(layout.top_cell(), "NWell") + region(layout.top_cell(), "pSD")
    mim = region(layout.top_cell(), "MIM")
    assert mim.count() == len(cell.caps)
    assert (mim - db.Region(wells.bbox())).is_empty()


# inputs that must fail

@pytest.mark.parametrize("name", ["layout_odd_fingers.toml", "layout_garbled.toml", "layout_missing.toml"])
def test_bad_description_fails(name, tmp_path):
    with pytest.raises(LayoutError):
        load(CASES / name)
    run = subprocess.run([sys.executable, "-m", "kelcap.layout", str(CASES / name), "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "kelcap layout:" in run.stderr
    assert not list(tmp_path.iterdir())


def test_incomplete_description_fails(tmp_path):
    text = (CASES / "layout_odd_fingers.toml").read_text().replace("fingers = 3", "fingers = 2").replace("length = 0.13\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(LayoutError, match="incomplete"):
        load(path)


def test_thin_fingers_refused():
    cell = cells.ccii()
    thin = dataclasses.replace(cell.groups[0], finger_w=0.2)
    with pytest.raises(LayoutError, match="finger_w"):
        build(dataclasses.replace(cell, groups=(thin, *cell.groups[1:])))


def floorplan_without(floorplan, name):
    tiers = (tuple(Compartment(tuple(device for device in compartment.devices if device != name),
                               compartment.centroid) for compartment in tier) for tier in floorplan)
    return tuple(tuple(compartment for compartment in tier if compartment.devices)
                 for tier in tiers if any(compartment.devices for compartment in tier))


def test_floorplan_missing_a_device_fails():
    cell = cells.ccii()
    with pytest.raises(LayoutError, match=r"missing \['MS'\]"):
        plan(dataclasses.replace(cell, floorplan=floorplan_without(cell.floorplan, "MS")))


def test_floorplan_placing_a_device_twice_fails():
    cell = cells.ccii()
    twice = cell.floorplan + ((Compartment(("MS",)),),)
    with pytest.raises(LayoutError, match=r"extra \['MS'\]"):
        plan(dataclasses.replace(cell, floorplan=twice))


def test_tier_mixing_kinds_fails():
    cell = cells.ccii()
    mixed = floorplan_without(floorplan_without(cell.floorplan, "MS"), "MR") + ((Compartment(("MS",)), Compartment(("MR",))),)
    with pytest.raises(LayoutError, match="one kind"):
        plan(dataclasses.replace(cell, floorplan=mixed))


def test_centroid_compartment_of_two_groups_fails():
    cell = cells.ccii()
    floorplan = floorplan_without(floorplan_without(cell.floorplan, "MR"), "MRB")
    floorplan = floorplan + ((Compartment(("MRB", "MR"), centroid=True),),)
    with pytest.raises(LayoutError, match="one group"):
        plan(dataclasses.replace(cell, floorplan=floorplan))


# the kit's deck on cells that signoff does not draw

@pytest.mark.parametrize("name", ["layout_uneven.toml", "sizing/area_long.toml"])
def test_described_cells_are_drc_clean(name, tmp_path):
    cell = load(CASES / name)
    gds = write(cell, tmp_path)
    report = drcrun.run(gds, cell.name, tmp_path, "front", "ihp-sg13g2.drc", ["-rd", "no_density=true"])
    assert drcrun.markers(report) == []
