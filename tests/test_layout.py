import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kelcap import cells, kit
from kelcap.layout import LayoutError, build, load, pair_order, write
from kelcap.layout.row import row_nets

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


def test_unmatched_row_keeps_devices_together():
    group = cells.Group("free", kit.NMOS, 0.5, 0.5, "VSS", (cells.Mos("MA", "A", "G", 4), cells.Mos("MB", "B", "G", 2)),
                        matched=False)
    gates, strips = row_nets(group)
    assert strips == ["VSS", "VSS", "A", "VSS", "A", "VSS", "B", "VSS", "VSS"]
    assert gates == ["VSS"] + ["G"] * 6 + ["VSS"]


def test_odd_finger_count_is_refused():
    with pytest.raises(ValueError):
        pair_order({"A": 3})


# drawn rows

def test_gate_crossings_per_row(drawn):
    cell, layout = drawn
    for group in cell.groups:
        row = layout.cell(f"{cell.name}_{group.name}")
        gates = region(row, "Activ") & region(row, "GatPoly")
        assert gates.count() == sum(mos.fingers for mos in group.devices) + 2, group.name
        for gate in gates.each():
            box = gate.bbox()
            assert gate.is_box()
            assert box.width() * layout.dbu == pytest.approx(group.length)
            assert box.height() * layout.dbu == pytest.approx(group.finger_w)


def test_guard_rings_closed(drawn):
    cell, layout = drawn
    for group in cell.groups:
        row = layout.cell(f"{cell.name}_{group.name}")
        activ = region(row, "Activ")
        rings = [polygon for polygon in activ.each() if polygon.holes()]
        assert len(rings) == 1, group.name
        hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
        inside = activ.not_interacting(db.Region(rings[0]))
        assert not inside.is_empty() and (inside - hole).is_empty(), group.name

        metal = [polygon for polygon in region(row, "Metal1").each() if polygon.holes()]
        assert len(metal) == 1, group.name
        ring = db.Region(rings[0])
        if group.is_pmos:
            assert (ring - region(row, "NWell")).is_empty()
            assert (ring & region(row, "pSD")).is_empty()
        else:
            assert (ring - region(row, "pSD")).is_empty()
            assert region(row, "NWell").is_empty()


def test_each_pmos_row_has_its_own_well(drawn):
    cell, layout = drawn
    wells = region(layout.cell(cell.name), "NWell")
    assert wells.count() == sum(group.is_pmos for group in cell.groups)


def test_ports_labelled_on_metal3(drawn):
    cell, layout = drawn
    top = layout.cell(cell.name)
    metal = region(top, "Metal3")
    texts = top.shapes(layout.layer(*kit.LAYERS["Metal3.text"]))
    found = {shape.text_string: shape.text_pos for shape in texts.each() if shape.is_text()}
    assert set(found) == set(cell.ports)
    for port, position in found.items():
        assert not metal.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).is_empty(), port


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
