import copy

import klayout.db as db
import pytest

from kelcap import cells, fingers, kit, layout, netlist
from kelcap.layout.rings import expected_rings, ring_errors


def devices(cell):
    return {mos.name: (group, mos) for group in cell.groups for mos in group.devices}


# the description

def test_ports_and_the_two_pairs():
    cell = cells.buffer()
    found = devices(cell)
    assert cell.ports == ("IN", "OUT", "P1", "IBIAS", "VDD", "VSS")
    assert found["MN1"][1].gate == found["MP1"][1].gate == "IN"
    assert found["MN2"][1].gate == found["MP2"][1].gate == "OUT"
    assert found["MN1"][0].source == "TN" and found["MP1"][0].source == "TP"
    assert found["MP1"][0].bulk == "TP"
    centroids = [compartment.devices for tier in cell.floorplan for compartment in tier if compartment.centroid]
    assert sorted(centroids) == [("MN1", "MN2"), ("MP1", "MP2")]


def test_each_pair_half_lands_on_its_own_diode():
    # O1 sees MN2 and MP1 through PA, MN1 and MP2 through NA, however the tails share the range
    found = devices(cells.buffer())
    assert found["MN2"][1].drain == found["MLA"][1].drain == found["MFA"][1].drain == "PA"
    assert found["MN1"][1].drain == found["MLB"][1].drain == "PB"
    assert found["MP2"][1].drain == found["MKA"][1].drain == found["MFB"][1].drain == "NA"
    assert found["MP1"][1].drain == found["MKB"][1].drain == "NB"
    assert (found["MFA"][1].gate, found["MFB"][1].gate) == ("NB", "PB")
    assert (found["MOA"][1].gate, found["MOB"][1].gate) == ("PA", "NA")
    assert found["MOA"][1].drain == found["MOB"][1].drain == found["MOP"][1].gate == "O1"


def test_the_battery_and_its_refresh():
    cell = cells.buffer()
    found = devices(cell)
    caps = {cap.name: cap for cap in cell.caps}
    assert (caps["CB"].plus, caps["CB"].minus) == ("GN", "O1")
    assert found["MON"][1].gate == "GN"
    assert (found["MSW"][1].drain, found["MSW"][1].gate, found["MSW"][0].source) == ("GN", "P1", "VQ")
    assert found["MQ"][1].drain == found["MQ"][1].gate == "VQ"
    assert found["MQ"][0] is found["MON"][0]


def test_no_instance_carries_m():
    words = netlist.subckt(cells.buffer()).split()
    assert not [word for word in words if word.lower().startswith("m=")]


def test_garbled_sizes_fail():
    missing = copy.deepcopy(cells.BUFFER)
    missing["pair_n"]["fingers"].pop("MN2")
    wrong = copy.deepcopy(cells.BUFFER)
    wrong["caps"]["CC"] = ["wide", 32.0]
    absent = copy.deepcopy(cells.BUFFER)
    absent.pop("refresh")
    for sizes in (missing, wrong, absent):
        with pytest.raises(cells.CellError, match="buffer"):
            cells.buffer(sizes)


# layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cell = cells.buffer()
    path = layout.write(cell, tmp_path_factory.mktemp("gds"))
    loaded = db.Layout()
    loaded.read(str(path))
    return cell, path, loaded


def test_netlist_and_layout_agree(drawn):
    cell, path, _ = drawn
    assert fingers.compare(fingers.from_netlist(netlist.subckt(cell)), fingers.from_gds(path)) == []


def test_rings_pass(drawn):
    cell, _, loaded = drawn
    errors, counts = ring_errors(loaded, loaded.top_cell(), expected_rings(cell))
    assert errors == []
    assert counts["compartments"] == counts["compartments_found"] == 2


def texts(loaded, name):
    index = loaded.find_layer(*kit.LAYERS[name])
    return [] if index is None else [text.string for text in db.Texts(loaded.top_cell().begin_shapes_rec(index)).each()]


def test_the_inner_well_net_has_a_text_and_no_pin(drawn):
    cell, _, loaded = drawn
    assert texts(loaded, "Metal3.text").count("TP") == 1
    assert "TP" not in cell.ports
    pins = db.Region(loaded.top_cell().begin_shapes_rec(loaded.find_layer(*kit.LAYERS["Metal3.pin"])))
    assert pins.count() == len(cell.ports)


def test_without_the_text_the_ring_check_fails(drawn):
    cell, _, loaded = drawn
    bare = db.Layout()
    bare.assign(loaded)
    index = bare.find_layer(*kit.LAYERS["Metal3.text"])
    shapes = bare.top_cell().shapes(index)
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == "TP":
            shapes.erase(shape)
    errors, _ = ring_errors(bare, bare.top_cell(), expected_rings(cell))
    assert any("net without a label" in error for error in errors)
