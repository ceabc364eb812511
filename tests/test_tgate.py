import dataclasses
import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kelcap import cells, design, fingers, kit, layout, netlist, spice, switches
from kelcap.layout.rings import holes, tap_activ
from kelcap.sizing import supply

from benchrun import bench_lines, run_on_cell, run_on_stand_in, title
from test_layout import compartment_of, placed_box

ROOT = Path(__file__).parent.parent
BENCH = "tgate_ron.sp"
FIGURES = ("ron_max_ohm", "ron_vcm_ohm", "ron_worst_ohm", "charge_fc")


def built_gate():
    sizes = design.load().switch
    return switches.Gate(sizes["finger_w"], sizes["nmos"], sizes["pmos"])


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    assert row["cell"] == "tgate" and row["figure"].startswith("tgate_ron.")
    return row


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
    found = [compartment_of(placement, hole) for hole in holes(tap_activ(loaded, loaded.top_cell()))]
    assert sorted(sorted(names) for names in found if names) == [["MN"], ["MNI"], ["MP"], ["MPI"]]


def test_an_opened_ring_is_found(drawn):
    cell, _, loaded = drawn
    placement = layout.plan(cell)
    box = placed_box(next(placed for placed in placement.rows if "MN" in placed.row.devices))
    cut = db.Box(box.left - 900, box.center().y - 200, box.left - 200, box.center().y + 200)
    found = [compartment_of(placement, hole) for hole in holes(tap_activ(loaded, loaded.top_cell()) - db.Region(cut))]
    assert {"MN"} not in found


# the bench on a stand-in

def stand_in(tmp_path, **params):
    text, _ = run_on_stand_in(BENCH, "tgate_stand_in.spice", params, tmp_path)
    return spice.figures(text, FIGURES)


def test_a_plain_resistance_reads_alike_everywhere(tmp_path):
    figures = stand_in(tmp_path, r_base=75)
    for name in ("ron_max_ohm", "ron_vcm_ohm", "ron_worst_ohm"):
        assert figures[name] == pytest.approx(75, rel=1e-3), name
    assert figures["charge_fc"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("peak", [0.45, 0.75])
def test_the_worst_is_found_on_either_side_of_vcm(peak, tmp_path):
    figures = stand_in(tmp_path, r_base=50, r_bump=30, r_peak=peak)
    assert figures["ron_max_ohm"] == pytest.approx(80, rel=1e-3)
    assert figures["ron_worst_ohm"] == pytest.approx(80, rel=1e-3)
    assert figures["ron_vcm_ohm"] == pytest.approx(50, rel=1e-3)


def test_a_peak_outside_the_range_counts_only_in_the_worst(tmp_path):
    figures = stand_in(tmp_path, r_base=50, r_bump=30, r_peak=0.3, r_width=0.05)
    # the range's worst is its lower end, 0.1 V or two widths from the peak
    assert figures["ron_max_ohm"] == pytest.approx(50 + 30 * math.exp(-4), rel=1e-3)
    assert figures["ron_worst_ohm"] == pytest.approx(80, rel=1e-3)


def coupling_for(charge_fc):
    """Coupling capacitance from a clock edge of VDD to 1 pF that leaves charge_fc once the switch opens at VDD/2."""
    step = kit.corner("tt").vdd / 2
    volts = abs(charge_fc) * 1e-15 / 1e-12
    return volts * 1e-12 / (step - volts)


@pytest.mark.parametrize("scale", [0.99, 1.01])
@pytest.mark.parametrize("sign", [-1, 1])
def test_charge_keeps_its_sign_either_side_of_the_row(scale, sign, tmp_path):
    row = spec_row("tgate_charge")
    limit = row["max"] if sign > 0 else row["min"]
    assert limit * sign > 0
    wanted = scale * limit
    coupling = "c_complement" if sign > 0 else "c_clock"
    figures = stand_in(tmp_path, r_base=0.01, **{coupling: coupling_for(wanted)})
    assert figures["charge_fc"] == pytest.approx(wanted, rel=2e-3)
    assert (row["min"] <= figures["charge_fc"] <= row["max"]) == (scale < 1)


@pytest.mark.parametrize("scale", [0.998, 1.002])
@pytest.mark.parametrize("name, peak", [("tgate_ron_max", 0.45), ("tgate_ron_vcm", 0.6)])
def test_resistance_either_side_of_the_row(name, peak, scale, tmp_path):
    row = spec_row(name)
    figure = row["figure"].split(".", 1)[1]
    figures = stand_in(tmp_path, r_base=10, r_bump=scale * row["max"] - 10, r_peak=peak)
    assert figures[figure] == pytest.approx(scale * row["max"], rel=5e-4)
    assert (figures[figure] <= row["max"]) == (scale < 1)


def test_the_bench_without_a_cell_fails(tmp_path):
    loaded = kit.load()
    deck = "\n".join([title(BENCH), spice.header(loaded, kit.corner("tt")), *bench_lines(BENCH)])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, loaded, folder=tmp_path)


def test_a_cell_with_a_port_missing_fails(tmp_path):
    cell = cells.tgate()
    short = dataclasses.replace(cell, ports=cell.ports[:-1])
    with pytest.raises(spice.SpiceError):
        run_on_cell(BENCH, short, tmp_path)


# the bench on the schematic against the switch table, a simulation of its own

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return run_on_cell(BENCH, cells.tgate(), tmp_path_factory.mktemp("tgate_ron"))


def test_the_bench_reads_the_switch_table(schematic):
    gate = built_gate()
    table = switches.load("tt")
    assert schematic["ron_vcm_ohm"] == pytest.approx(table.resistance(gate, 0.6), rel=0.02)
    assert schematic["ron_max_ohm"] == pytest.approx(table.worst_resistance(gate, 0.4, 0.8)[0], rel=0.02)


def swapped_clock(cell):
    gates = {"MN": "CKB", "MP": "CK"}
    groups = tuple(dataclasses.replace(group, devices=tuple(
        dataclasses.replace(mos, gate=gates.get(mos.name, mos.gate)) for mos in group.devices))
        for group in cell.groups)
    return dataclasses.replace(cell, groups=groups)


@pytest.mark.parametrize("wrong", ["half", "swapped"])
def test_a_wrong_gate_misses_the_table(wrong, tmp_path):
    gate = built_gate()
    if wrong == "half":
        cell = cells.tgate({"finger_w": gate.finger_w, "nmos": gate.nmos // 2, "pmos": gate.pmos // 2})
    else:
        cell = swapped_clock(cells.tgate())
    figures = run_on_cell(BENCH, cell, tmp_path)
    # a closed gate of half the fingers reads twice the table, an open one leakage of either sign
    assert figures["ron_vcm_ohm"] != pytest.approx(switches.load("tt").resistance(gate, 0.6), rel=0.5)
