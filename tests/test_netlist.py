import re

import pytest

from kelcap import cells, kit, layout, netlist

INSTANCE = re.compile(r"^X(\S+)\s+(.*)$")


def parse(text):
    """Instance name to (nodes, model, params) of one .subckt body."""
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found[match.group(1)] = (plain[:-1], plain[-1], params)
    return found


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


@pytest.fixture
def ccii_text():
    return netlist.subckt(cells.ccii())


def test_port_order(ccii_text):
    header = next(line for line in ccii_text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["ccii", "X", "Y", "Z", "IBIAS", "VDD", "VSS"]


def test_no_m_on_instances(ccii_text):
    for line in ccii_text.splitlines():
        assert not re.search(r"\bm\s*=", line, re.I), line


def test_kit_device_names(ccii_text):
    models = {model for _, model, _ in parse(ccii_text).values()}
    assert models == {kit.NMOS, kit.PMOS, kit.CMIM}


def test_ng_and_total_width_as_drawn(ccii_text):
    instances = parse(ccii_text)
    cell = cells.ccii()
    for group in cell.groups:
        for mos in group.devices:
            nodes, model, params = instances[mos.name]
            assert model == group.device
            assert int(params["ng"]) == mos.fingers
            assert microns(params["w"]) == pytest.approx(group.finger_w * mos.fingers)
            assert microns(params["l"]) == pytest.approx(group.length)
            assert nodes == [mos.drain, mos.gate, group.source, group.bulk]


def test_dummies_as_the_layout_places_them(ccii_text):
    instances = parse(ccii_text)
    cell = cells.ccii()
    expected = {}
    for placed in layout.plan(cell).rows:
        group = placed.row.group
        for _, inner in placed.row.dummies():
            expected.setdefault(group.name, []).append([inner, group.source, group.source, group.bulk])
    for name, found in expected.items():
        written = [instances[f"DUM_{name}_{number}"] for number in range(1, len(found) + 1)]
        assert [nodes for nodes, _, _ in written] == found
        assert all(int(params["ng"]) == 1 for _, _, params in written)
    assert sum(name.startswith("DUM_") for name in instances) == sum(len(found) for found in expected.values())
    assert not any(group.matched for group in cell.groups if group.name not in expected)


def test_cap_top_plate_first(ccii_text):
    instances = parse(ccii_text)
    for cap in cells.ccii().caps:
        nodes, model, params = instances[cap.name]
        assert nodes == [cap.plus, cap.minus]
        assert microns(params["w"]) == cap.w


def test_written_file_matches(tmp_path):
    path = netlist.write(cells.ccii(), tmp_path)
    assert path.read_text() == netlist.subckt(cells.ccii())


def test_unknown_cell_fails():
    with pytest.raises(KeyError, match="no cell"):
        cells.get("nocell")
