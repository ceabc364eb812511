import shutil
from pathlib import Path

import numpy as np
import pytest

from kelcap import gmid, kit, spice, switches

CASES = Path(__file__).parent / "cases" / "gmid"
GATE = switches.Gate(1.0, 4, 8)
FORCED = 1e-6
PARTS = ("gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "css", "cjs")


@pytest.fixture(scope="module")
def table():
    return switches.load("tt")


def gate_lines(label, end, other, vdd="vdd"):
    """The transmission gate GATE between two nodes, drains on the first."""
    return [
        f"xn{label} {end} {vdd} {other} 0 sg13_lv_nmos w=4u l=0.13u ng=4",
        f"xp{label} {end} 0 {other} {vdd} sg13_lv_pmos w=8u l=0.13u ng=8",
    ]


@pytest.fixture(scope="module")
def gate_op():
    """Resistance at 0.3 V and 0.9 V from 1 uA forced through the gate, and the
    capacitances of a gate with both ends held at mid-rail."""
    loaded = kit.load()
    corner = kit.corner("tt")
    body = [f"vdd vdd 0 {corner.vdd}"]
    for label, voltage in (("low", 0.3), ("high", 0.9)):
        body += [f"va{label} a{label} 0 {voltage}", f"ib{label} 0 b{label} {FORCED:g}"]
        body += gate_lines(label, f"a{label}", f"b{label}")
    # both channel ends on one node, as in the table sweep
    body += ["vamid amid 0 0.6", "vbmid bmid 0 0.6"]
    body += gate_lines("mid", "amid", "bmid")

    lets, names = [], []
    for label in ("low", "high"):
        lets.append(f"let r{label} = (v(b{label}) - v(a{label})) / {FORCED:g}")
        names.append(f"r{label}")
    for label in ("low", "high", "mid"):
        for kind, device in (("n", kit.NMOS), ("p", kit.PMOS)):
            for part in PARTS:
                lets.append(f"let {kind}{label}_{part} = @n.x{kind}{label}.n{device}[{part}]")
                names.append(f"{kind}{label}_{part}")
    deck = "\n".join([
        "transmission gate operating points", spice.header(loaded, corner), *body,
        ".control", "option numdgt=10", "op", *lets, "print " + " ".join(names), ".endc", ".end", "",
    ])
    return spice.figures(spice.run(deck, loaded), names)


@pytest.mark.parametrize("label, voltage, leader", [("low", 0.3, "NMOS"), ("high", 0.9, "PMOS")])
def test_resistance_matches_op(table, gate_op, label, voltage, leader):
    nmos = GATE.nmos * table.value("NMOS_G", GATE.finger_w, voltage)
    pmos = GATE.pmos * table.value("PMOS_G", GATE.finger_w, voltage)
    leading, trailing = (nmos, pmos) if leader == "NMOS" else (pmos, nmos)
    assert leading > 10 * trailing

    direct = gate_op[f"r{label}"]
    assert table.resistance(GATE, voltage) == pytest.approx(direct, rel=0.01), (
        f"{GATE} at {voltage} V: table {table.resistance(GATE, voltage):.1f} ohm, op {direct:.1f} ohm"
    )


def test_capacitances_match_op(table, gate_op):
    drain = sum(gate_op[f"{kind}mid_{part}"] for kind in "np" for part in ("cdd", "cgdol", "cjd"))
    source = sum(gate_op[f"{kind}mid_{part}"] for kind in "np" for part in ("css", "cgsol", "cjs"))
    assert table.node_capacitance(GATE, 0.6) == pytest.approx(drain, rel=0.02)
    assert table.node_capacitance(GATE, 0.6, "source") == pytest.approx(source, rel=0.02)
    assert source > drain
    with pytest.raises(gmid.GmidError):
        table.node_capacitance(GATE, 0.6, "gate")
    for kind, side in (("n", "NMOS"), ("p", "PMOS")):
        gate = sum(gate_op[f"{kind}mid_{part}"] for part in ("cgg", "cgsol", "cgdol"))
        assert table.gate_capacitance(GATE, side) == pytest.approx(gate, rel=0.02), side


def test_worst_resistance_picks_the_larger_end(table):
    rising_low, rising_high = table.resistance(GATE, 0.0), table.resistance(GATE, 0.4)
    falling_low, falling_high = table.resistance(GATE, 0.8), table.resistance(GATE, 1.2)
    assert rising_high > rising_low and falling_low > falling_high

    assert table.worst_resistance(GATE, 0.0, 0.4) == pytest.approx((rising_high, 0.4))
    assert table.worst_resistance(GATE, 0.8, 1.2) == pytest.approx((falling_low, 0.8))

    worst, where = table.worst_resistance(GATE, 0.0, 1.2)
    assert worst > max(rising_low, falling_high, table.resistance(GATE, 0.3), table.resistance(GATE, 0.9))
    assert worst == pytest.approx(table.resistance(GATE, where))
    assert 0.3 < where < 0.9


def test_odd_finger_count_fails():
    for nmos, pmos in ((3, 8), (4, 7), (0, 8)):
        with pytest.raises(gmid.GmidError, match="even finger count"):
            switches.Gate(1.0, nmos, pmos)


def test_finger_width_without_column_fails(table):
    with pytest.raises(gmid.GmidError, match="0.7 um fingers"):
        table.resistance(switches.Gate(0.7, 4, 8), 0.6)


def test_node_voltage_above_vdd_fails():
    low_supply = switches.load("tt_low")
    assert low_supply.vdd == pytest.approx(1.08)
    for voltage in (1.09, -0.01):
        with pytest.raises(gmid.GmidError, match="outside 0 to 1.08 V"):
            low_supply.resistance(GATE, voltage)
    with pytest.raises(gmid.GmidError, match="outside"):
        low_supply.worst_resistance(GATE, 0.0, 1.2)
    assert low_supply.resistance(GATE, 1.08) > 0
    assert low_supply.resistance(GATE, 0.0) > 0


# table files

def real_table():
    return gmid.read_arrays(gmid.DATA / switches.file_name("tt"))


def without(name):
    def damage(data):
        del data[name]
    return damage


def short_row(data):
    data["PMOS_G"] = data["PMOS_G"][:, :-1]


def one_nan(data):
    data["NMOS_CDD_END"][1, 20] = np.nan


def falling_axis(data):
    data["V"] = data["V"][::-1].copy()


DAMAGE = {
    "no NMOS_G": (without("NMOS_G"), "no NMOS_G"),
    "no PMOS_CGG_END": (without("PMOS_CGG_END"), "no PMOS_CGG_END"),
    "no VDD": (without("VDD"), "no VDD"),
    "wrong shape": (short_row, "PMOS_G is not a finite"),
    "NaN": (one_nan, "NMOS_CDD_END is not a finite"),
    "falling axis": (falling_axis, "not increasing"),
}


def test_missing_switch_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no switch table .*python3 -m kelcap.switches"):
        switches.load("tt", folder=tmp_path)


def test_text_file_named_npz_fails():
    with pytest.raises(gmid.GmidError, match="cannot be read"):
        switches.load("tt", folder=CASES)


def test_untouched_copy_loads(tmp_path, table):
    path = gmid.save(real_table(), tmp_path / switches.file_name("tt"))
    assert path.read_bytes() == (gmid.DATA / switches.file_name("tt")).read_bytes()
    assert switches.load("tt", folder=tmp_path).resistance(GATE, 0.6) == table.resistance(GATE, 0.6)


@pytest.mark.parametrize("case", list(DAMAGE))
def test_incomplete_switch_table_fails(tmp_path, case):
    damage, message = DAMAGE[case]
    data = real_table()
    damage(data)
    gmid.save(data, tmp_path / switches.file_name("tt"))
    with pytest.raises(gmid.GmidError, match=message):
        switches.load("tt", folder=tmp_path)


def test_switch_table_under_another_name_fails(tmp_path):
    shutil.copy(gmid.DATA / switches.file_name("tt"), tmp_path / switches.file_name("slow_hot"))
    with pytest.raises(gmid.GmidError, match="holds the switch table of tt"):
        switches.load("slow_hot", tmp_path)
