import dataclasses
import re
from pathlib import Path

import pytest

from kelcap import cells, fingers, kit, layout, netlist

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return layout.write(cells.ccii(), tmp_path_factory.mktemp("gds"))


def test_netlist_and_layout_agree(drawn):
    netlisted = fingers.from_netlist(netlist.subckt(cells.ccii()))
    assert fingers.compare(netlisted, fingers.from_gds(drawn)) == []


def test_census_counts_dummies_and_devices():
    cell = cells.ccii()
    census = fingers.from_netlist(netlist.subckt(cell))
    dummies = sum(len(placed.row.dummies()) for placed in layout.plan(cell).rows)
    assert dummies > 0
    fingers_netlisted = sum(count for (device, *_), count in census.items() if device != kit.CMIM)
    assert fingers_netlisted == sum(mos.fingers for group in cell.groups for mos in group.devices) + dummies
    assert [(key, count) for key, count in census.items() if key[0] == kit.CMIM] == [((kit.CMIM, 12.0, 12.0), 1)]


def test_other_fingers_in_netlist_fail(drawn):
    # MP netlisted as half the fingers at the same total width: LVS would still match
    text = netlist.subckt(cells.ccii())
    text = re.sub(r"^(XMP .* w=\S+ l=\S+) ng=(\d+)$", lambda match: f"{match[1]} ng={int(match[2]) // 2}",
                  text, flags=re.M)
    misses = fingers.compare(fingers.from_netlist(text), fingers.from_gds(drawn))
    assert any(kit.PMOS in line for line in misses)


def test_wider_drawn_fingers_fail(tmp_path):
    cell = cells.ccii()
    groups = tuple(dataclasses.replace(group, finger_w=2 * group.finger_w) if group.name == "pair" else group
                   for group in cell.groups)
    wide = layout.write(dataclasses.replace(cell, groups=groups), tmp_path)
    misses = fingers.compare(fingers.from_netlist(netlist.subckt(cell)), fingers.from_gds(wide))
    assert len(misses) == 2


def test_both_orders_of_a_difference_are_named():
    key = (kit.NMOS, 1.0, 0.5)
    assert fingers.compare({key: 4}, {key: 6}) == [f"{kit.NMOS} W=1.0 um L=0.5 um: 4 fingers netlisted, 6 drawn"]
    assert fingers.compare({key: 6}, {key: 4}) == [f"{kit.NMOS} W=1.0 um L=0.5 um: 6 fingers netlisted, 4 drawn"]
    assert fingers.compare({key: 4}, {key: 4}) == []


def test_garbled_width_fails():
    with pytest.raises(fingers.CensusError, match="XM1"):
        fingers.from_netlist((CASES / "garbled_width.spice").read_text())


def test_m_on_an_instance_fails():
    with pytest.raises(fingers.CensusError, match="m="):
        fingers.from_netlist("XM1 d g s b sg13_lv_nmos w=1u l=1u ng=1 m=2\n")


def test_empty_netlist_fails():
    with pytest.raises(fingers.CensusError, match="no MOS"):
        fingers.from_netlist("* nothing here\n")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(fingers.CensusError, match="no layout"):
        fingers.from_gds(tmp_path / "none.gds")
