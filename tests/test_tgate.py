import tomllib

import klayout.db as db
import pytest

from kelcap import cells, design, fingers, kit, layout, netlist, switches
from kelcap.sizing import supply

from test_layout import compartment_of, holes, placed_box, tap_region


def built_gate():
    sizes = design.load().switch
    return switches.Gate(sizes["finger_w"], sizes["nmos"], sizes["pmos"])


# the cell from the design file

def test_the_cell_takes_the_design_files_switch():
    gate = built_gate()
    inverter = supply.inverter_for(gate)
    cell = cells.tgate()
    found = {mos.name: (group.device, group.finger_w, group.length, mos.fingers)
             for group in cell.groups for mos in group.devices}
    assert found == {
        "MN": (kit.NMOS, gate.finger_w, switches.LENGTH, gate.nmos),
        "MP": (kit.PMOS, gate.finger_w, switches.LENGTH, gate.pmos),
        "MNI": (kit.NMOS, inverter.finger_w, switches.LENGTH, inverter.nmos),
        "MPI": (kit.PMOS, inverter.finger_w, switches.LENGTH, inverter.pmos),
    }


def test_the_inverter_drives_the_pmos_gate():
    cell = cells.tgate()
    devices = {mos.name: (group, mos) for group in cell.groups for mos in group.devices}
    assert devices["MN"][1].gate == "CK"
    assert devices["MP"][1].gate == devices["MNI"][1].drain == devices["MPI"][1].drain == "CKB"
    assert devices["MNI"][1].gate == devices["MPI"][1].gate == "CK"
    assert (devices["MNI"][0].source, devices["MPI"][0].source) == ("VSS", "VDD")
    assert cell.ports == ("A", "B", "CK", "VDD", "VSS")


def test_no_instance_carries_m():
    words = netlist.subckt(cells.tgate()).split()
    assert not [word for word in words if word.lower().startswith("m=")]


# the design file's switch entry

def design_file(tmp_path, change):
    data = tomllib.loads(design.PATH.read_text())
    built = data["status"]["built"]
    change(data["design"][built])
    path = tmp_path / "design.toml"
    path.write_text(design.text(built, data["status"]["meets_every_row"], data["design"]))
    return path


def test_the_committed_switch_reads():
    sizes = design.load().switch
    assert sizes == {"finger_w": 2.0, "nmos": 32, "pmos": 64}


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("switch"), "no switch entry"),
    (lambda entry: entry.update(switch="32/64"), "no switch entry"),
    (lambda entry: entry["switch"].pop("pmos"), "switch holds"),
    (lambda entry: entry["switch"].update(length=0.13), "switch holds"),
    (lambda entry: entry["switch"].update(nmos=31), "switch.nmos needs an even finger count"),
    (lambda entry: entry["switch"].update(pmos=0), "switch.pmos needs an even finger count"),
    (lambda entry: entry["switch"].update(nmos=True), "switch.nmos needs an even finger count"),
    (lambda entry: entry["switch"].update(finger_w="2.0"), "switch.finger_w must be a positive width"),
    (lambda entry: entry["switch"].update(finger_w=-2.0), "switch.finger_w must be a positive width"),
])
def test_a_missing_or_garbled_switch_fails(change, message, tmp_path):
    found = design.load(design_file(tmp_path, change))
    with pytest.raises(design.DesignError, match=message):
        found.switch
    # the CCII does not need the switch, so its sizes still read
    assert found.ccii


@pytest.mark.parametrize("sizes", [
    {"finger_w": 2.0, "nmos": 32},
    {"finger_w": 2.0, "nmos": 31, "pmos": 64},
    {"finger_w": "wide", "nmos": 32, "pmos": 64},
])
def test_garbled_sizes_fail_the_cell(sizes):
    with pytest.raises(cells.CellError, match="tgate sizes"):
        cells.tgate(sizes)


# layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cell = cells.tgate()
    path = layout.write(cell, tmp_path_factory.mktemp("gds"))
    loaded = db.Layout()
    loaded.read(str(path))
    return cell, path, loaded


def test_netlist_and_layout_agree(drawn):
    cell, path, _ = drawn
    netlisted = fingers.from_netlist(netlist.subckt(cell))
    assert fingers.compare(netlisted, fingers.from_gds(path)) == []
    assert sum(netlisted.values()) == sum(mos.fingers for group in cell.groups for mos in group.devices)


def test_every_device_sits_in_a_closed_ring_of_its_own(drawn):
    cell, _, loaded = drawn
    placement = layout.plan(cell)
    found = [compartment_of(placement, hole) for hole in holes(tap_region(loaded))]
    assert sorted(sorted(names) for names in found if names) == [["MN"], ["MNI"], ["MP"], ["MPI"]]


def test_an_opened_ring_is_found(drawn):
    cell, _, loaded = drawn
    placement = layout.plan(cell)
    box = placed_box(next(placed for placed in placement.rows if "MN" in placed.row.devices))
    cut = db.Box(box.left - 900, box.center().y - 200, box.left - 200, box.center().y + 200)
    found = [compartment_of(placement, hole) for hole in holes(tap_region(loaded) - db.Region(cut))]
    assert {"MN"} not in found
