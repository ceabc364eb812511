import math

import numpy as np
import pytest

from kelcap import ccii, cells, kit, netlist, spice
from kelcap.sizing import deck
from kelcap import design as designmod


FREQUENCIES = np.logspace(3, 10, 701)


def two_pole(dc, first, second):
    s = 2j * np.pi * FREQUENCIES
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_margin_of_two_poles_by_hand():
    # dc 1000, poles at 10 kHz and 100 MHz: crossover where 1000 / (f/10k * |1 + j f/100M|) = 1
    found = ccii.margin(FREQUENCIES, two_pole(1000.0, 1e4, 1e8))
    crossover = 1e8 * math.sqrt((math.sqrt(1 + 4 * (1e7 / 1e8) ** 2) - 1) / 2)
    assert found.crossover == pytest.approx(crossover, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 1e8))
    assert found.phase_margin == pytest.approx(expected, abs=0.5)
    # read at the sweep's first point, 1 kHz, a tenth of the first pole
    assert found.dc_gain == pytest.approx(1000.0 / math.sqrt(1.01), rel=1e-3)


@pytest.mark.parametrize("second, wider", [(1e8, True), (5e6, False)])
def test_margin_follows_the_second_pole(second, wider):
    # the second pole well above the crossover gives more than 60 deg, one below it less
    found = ccii.margin(FREQUENCIES, two_pole(1000.0, 1e4, second))
    assert (found.phase_margin > 60) == wider


def test_loop_below_one_fails():
    with pytest.raises(ccii.PortError):
        ccii.margin(FREQUENCIES, two_pole(0.5, 1e4, 1e8))


def test_loop_that_never_falls_fails():
    with pytest.raises(ccii.PortError):
        ccii.margin(FREQUENCIES, np.full(len(FREQUENCIES), 10.0 + 0j))


def test_bad_load_fails():
    with pytest.raises(ccii.PortError):
        ccii.loop_gain(cells.ccii(), "tt", [1e6], cin=1e-12)


# the table model against the schematic, loop broken at the gate of M2 in both

LOOP_DECK = """
.param vcm = 0.6
vdd vdd 0 {vdd}
vss vss 0 0
vy y 0 {vcm}
vz z 0 {vcm}
ib vdd ibias 10u
xd x y z ibias vdd vss ccii
rs x plate {r_series}
cin plate 0 {cin}
.control
set num_threads=1
set wr_singlescale
ac dec 40 1k 5g
let ratio = -v(x) / v(xd.xg)
wrdata loop.txt ratio
.endc
.end
"""


def broken_subckt(cell):
    """The netlisted cell with M2's gate on XG, fed from X through an ac source."""
    lines = []
    for line in netlist.subckt(cell).splitlines():
        words = line.split()
        if words and words[0] == "XM2":
            words[2] = "XG"
            line = " ".join(words)
        lines.append(line)
        if line.startswith(".subckt"):
            lines.append("vbreak XG X dc 0 ac 1")
    return "\n".join(lines) + "\n"


def test_model_margin_against_the_schematic(tmp_path):
    cell = cells.ccii()
    cin = designmod.load().design["cin_units"] * designmod.load().design["unit_ff"] * 1e-15
    r_series = deck.resistance(designmod.load().design["switch"]["nmos"], "tt")
    loaded = kit.load()
    text = "\n".join(["ccii loop", spice.header(loaded, kit.corner("tt")), broken_subckt(cell),
                      LOOP_DECK.replace("{r_series}", f"{r_series:.6g}").replace("{cin}", f"{cin:.6g}")])
    spice.run(text, loaded, folder=tmp_path)
    rows = np.loadtxt(tmp_path / "loop.txt")
    simulated = ccii.margin(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    predicted = ccii.loop_margin(cell, "tt", cin, r_series)
    assert predicted.crossover == pytest.approx(simulated.crossover, rel=0.1)
    assert predicted.phase_margin == pytest.approx(simulated.phase_margin, abs=5)


# the sizer's batched return ratio against the port equations' own

def test_sizer_margin_follows_the_port_equations():
    from kelcap.sizing import circuit
    cell = cells.ccii(cells.SECOND_CUT)
    found = circuit.loop_margin(circuit.characterise(cell, "slow_hot"), 2.4e-12, 150.0)
    direct = ccii.loop_margin(cell, "slow_hot", 2.4e-12, 150.0)
    assert found.crossover == pytest.approx(direct.crossover, rel=0.01)
    assert found.phase_margin == pytest.approx(direct.phase_margin, abs=0.5)


def test_sizer_margin_falls_with_a_lighter_load():
    # the loop is compensated by its load, so a tenth of the capacitor leaves less margin
    from kelcap.sizing import circuit
    found = circuit.characterise(cells.ccii(cells.SECOND_CUT), "tt")
    heavy = circuit.loop_margin(found, 2.4e-12, 150.0)
    light = circuit.loop_margin(found, 0.24e-12, 150.0)
    assert light.crossover > 2 * heavy.crossover
    assert light.phase_margin < heavy.phase_margin - 20


@pytest.mark.parametrize("cin, r_series", [(0.0, 150.0), (1e-12, 0.0)])
def test_sizer_margin_refuses_a_bad_load(cin, r_series):
    from kelcap.sizing import circuit
    found = circuit.characterise(cells.ccii(cells.SECOND_CUT), "tt")
    with pytest.raises(circuit.CircuitError):
        circuit.return_ratio(found, cin, r_series)


def test_margin_and_ccii_supply_are_rows_of_the_design():
    from kelcap.sizing import rows
    found = {item.name: item for item in rows.load()}
    margin_row, supply_row = found["loop_margin"], found["ccii_supply"]
    assert (margin_row.figure, margin_row.budget, margin_row.upper) == ("margin_deg", 60.0, False)
    assert margin_row.meets(60.5) and not margin_row.meets(59.5)
    assert (supply_row.figure, supply_row.budget, supply_row.upper) == ("ccii_ua", 100.0, True)
    assert supply_row.meets(99.5) and not supply_row.meets(100.5)
