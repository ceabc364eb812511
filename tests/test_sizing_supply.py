import math
from pathlib import Path

import pytest

from kelcap import gmid, kit, spice, switches
from kelcap.sizing import supply

DECK = Path(__file__).parent / "cases" / "sizing" / "supply_tgate.spice"
FREQUENCY = 25e6
GATE = switches.Gate(1.0, 4, 8)
FIGURES = ("supply", "clock", "period", "gate_rise", "gate_fall")

# The model read 1.5 to 4.5 % low against this bench for four sizes at tt,
# slow_hot, fast_cold and ss_cold. At 4/8 x 1 um and tt the on-state CGG at
# mid-rail reads 26 % high and leaving out the inverter a third low, so both fail.
TOLERANCE = 0.10
# the clock pin only drives gates, so its mean current shows the integration error
CLOCK_SHARE = 0.01
GATE_EDGE = 0.5e-9


@pytest.fixture(scope="module")
def table():
    return switches.load("tt")


def bench(gate, inverter, corner_name):
    """The deck in tests/cases with the device sizes and the corner's models filled in."""
    lines = DECK.read_text().splitlines()
    loaded = kit.load()
    params = []
    for prefix, item in (("switch", gate), ("inverter", inverter)):
        for kind in ("nmos", "pmos"):
            fingers = getattr(item, kind)
            params += [f".param {prefix}_{kind}_w={item.finger_w * fingers:.4g}u",
                       f".param {prefix}_{kind}_fingers={fingers}"]
    deck = "\n".join([lines[0], spice.header(loaded, kit.corner(corner_name)), *params, *lines[1:], ""])
    return spice.figures(spice.run(deck, loaded), FIGURES)


# hand calculation at 4/8 x 1 um, tt, channel at 0.6 V

# PMOS CGG of 8 fingers and the end in fF, 0 to 0.6 V by 25 mV, from data/gmid/switch_tt.npz
SWITCH_PMOS_CGG = (
    6.9420, 6.9720, 7.0015, 7.0304, 7.0586, 7.0862, 7.1131, 7.1394, 7.1650, 7.1901,
    7.2148, 7.2394, 7.2648, 7.2927, 7.3268, 7.3745, 7.4513, 7.5845, 7.8152, 8.1800,
    8.6692, 9.2091, 9.7114, 10.1293, 10.4580,
)
# inverter 2/2 x 1 um drains in fF: NMOS at 0 and 1.2 V, PMOS at 1.2 and 0 V
INVERTER_CDD = (2.0693, 1.3506, 1.8133, 1.1543)


def test_hand_calculation(table):
    inverter = supply.inverter_for(GATE)
    assert inverter == supply.Inverter(1.0, 2, 2)
    for index, capacitance in enumerate(SWITCH_PMOS_CGG):
        voltage = 0.025 * index
        assert supply.device_capacitance(table, "PMOS_CGG", 8, 1.0, voltage) * 1e15 == pytest.approx(
            capacitance, abs=1e-4), voltage
    looked_up = (
        supply.device_capacitance(table, "NMOS_CDD", 2, 1.0, 0.0),
        supply.device_capacitance(table, "NMOS_CDD", 2, 1.0, 1.2),
        supply.device_capacitance(table, "PMOS_CDD", 2, 1.0, 1.2),
        supply.device_capacitance(table, "PMOS_CDD", 2, 1.0, 0.0),
    )
    assert [value * 1e15 for value in looked_up] == pytest.approx(INVERTER_CDD, abs=1e-4)

    # trapezoids up to the channel, then the off value up to VDD: 4.623 + 4.165 = 8.788 fC
    on_part = 0.025 * (sum(SWITCH_PMOS_CGG) - (SWITCH_PMOS_CGG[0] + SWITCH_PMOS_CGG[-1]) / 2)
    gate_charge = on_part + SWITCH_PMOS_CGG[0] * (1.2 - 0.6)
    # mean of on and off drains: 1.2 V x 6.3875 fF / 2 = 3.833 fC
    inverter_charge = 1.2 * sum(INVERTER_CDD) / 2
    # 12.621 fC x 25 MHz = 315.5 nA
    hand = (gate_charge + inverter_charge) * 1e-15 * FREQUENCY

    assert gate_charge == pytest.approx(8.788, abs=1e-3)
    assert inverter_charge == pytest.approx(3.833, abs=1e-3)
    assert supply.switch_current(GATE, inverter, table, FREQUENCY) == pytest.approx(hand, rel=1e-3)
    assert supply.switch_current(GATE, inverter, table, FREQUENCY, node=0.6) == pytest.approx(hand, rel=1e-3)


def test_gate_charge_lies_between_off_and_on(table):
    vdd = table.vdd
    off = supply.device_capacitance(table, "PMOS_CGG", GATE.pmos, GATE.finger_w, 0.0) * vdd
    on = table.gate_capacitance(GATE, "PMOS") * vdd
    charge = supply.switch_gate_charge(GATE, table, 0.6)
    assert off < charge < on
    assert supply.switch_gate_charge(GATE, table, 0.0) == pytest.approx(off)
    assert supply.switch_gate_charge(GATE, table, 0.4) < charge < supply.switch_gate_charge(GATE, table, 0.8)


# transient bench: 4/8 x 1 um between two 0.6 V sources, eight cycles after two

@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_bench_matches_model(corner_name):
    inverter = supply.inverter_for(GATE)
    found = bench(GATE, inverter, corner_name)
    assert found["period"] == pytest.approx(1 / FREQUENCY)
    measured = found["supply"]
    assert abs(found["clock"]) < CLOCK_SHARE * measured, found

    modelled = supply.switch_current(GATE, inverter, switches.load(corner_name), FREQUENCY)
    assert modelled == pytest.approx(measured, rel=TOLERANCE), (
        f"{GATE} at {corner_name}: model {modelled * 1e9:.1f} nA, bench {measured * 1e9:.1f} nA"
    )


# inverter sizes

@pytest.mark.parametrize("size", [(0.5, 16, 32), (1.0, 16, 32)])
def test_inverter_switches_the_largest_gates_in_time(size):
    gate = switches.Gate(*size)
    inverter = supply.inverter_for(gate)
    found = bench(gate, inverter, "ss_cold")
    for edge in ("gate_rise", "gate_fall"):
        assert 0 < found[edge] < GATE_EDGE, f"{gate} with {inverter} at ss_cold: {edge} {found[edge] * 1e12:.0f} ps"


@pytest.mark.parametrize("size, fingers", [
    ((0.5, 2, 4), (2, 2)),
    ((1.0, 16, 32), (2, 2)),
    ((1.0, 16, 34), (2, 4)),
    ((1.0, 32, 64), (2, 4)),
    ((1.0, 32, 66), (4, 6)),
    ((2.0, 64, 128), (4, 8)),
])
def test_inverter_for(size, fingers):
    gate = switches.Gate(*size)
    assert supply.inverter_for(gate) == supply.Inverter(gate.finger_w, *fingers)


# garbled inputs

def test_odd_finger_counts_fail():
    with pytest.raises(gmid.GmidError, match="even finger count"):
        switches.Gate(1.0, 3, 8)
    for nmos, pmos in ((3, 2), (2, 5), (0, 2)):
        with pytest.raises(gmid.GmidError, match="inverter device needs an even finger count"):
            supply.Inverter(1.0, nmos, pmos)


def test_wrong_kinds_fail(table):
    inverter = supply.inverter_for(GATE)
    with pytest.raises(gmid.GmidError, match="a switch is a switches.Gate, not tuple"):
        supply.inverter_for((1.0, 4, 8))
    with pytest.raises(gmid.GmidError, match="a switch is a switches.Gate, not Inverter"):
        supply.switch_charge(inverter, GATE, table)
    with pytest.raises(gmid.GmidError, match="a clock inverter is a supply.Inverter, not Gate"):
        supply.switch_charge(GATE, switches.Gate(1.0, 2, 2), table)


def test_unknown_finger_width_fails(table):
    with pytest.raises(gmid.GmidError, match="no switch table column for 0.7 um fingers"):
        supply.switch_current(switches.Gate(0.7, 4, 8), supply.inverter_for(GATE), table, FREQUENCY)
    with pytest.raises(gmid.GmidError, match="no switch table column for 0.7 um fingers"):
        supply.switch_current(GATE, supply.Inverter(0.7, 2, 2), table, FREQUENCY)


def test_bad_frequency_fails(table):
    inverter = supply.inverter_for(GATE)
    for frequency in (0, -FREQUENCY, math.nan, math.inf, "25 MHz"):
        with pytest.raises(gmid.GmidError, match="clock frequency"):
            supply.switch_current(GATE, inverter, table, frequency)


def test_channel_outside_the_supply_fails(table):
    inverter = supply.inverter_for(GATE)
    for node in (1.21, -0.01):
        with pytest.raises(gmid.GmidError, match="outside 0 to 1.2 V"):
            supply.switch_charge(GATE, inverter, table, node)
    for node in (0.0, 1.2):
        assert supply.switch_charge(GATE, inverter, table, node) > 0
