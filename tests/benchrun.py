"""Runs a bench file unchanged on a stand-in ccii from tests/cases."""

from pathlib import Path

from kelcap import cells, kit, netlist, spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run_on_stand_in(bench, stand_in, params, folder):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    loaded = kit.load()
    corner = kit.corner("tt")
    deck = "\n".join([
        lines[0],
        spice.header(loaded, corner),
        *(f".param {name}={value}" for name, value in params.items()),
        (CASES / stand_in).read_text(),
        *lines[1:],
    ])
    return spice.run(deck, loaded, folder=folder), corner


def ccii_at_rest(corner, x_load="1p"):
    """The netlisted ccii biased as in the integrator: 10 uA into IBIAS, Y and Z at 0.6 V."""
    lines = [
        netlist.subckt(cells.ccii()),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        "ib vdd ibias 10u",
        "vy y 0 0.6",
        "vz z 0 0.6",
        "xd x y z ibias vdd vss ccii",
    ]
    if x_load:
        lines.append(f"cx x 0 {x_load}")
    return lines


def run_on_cell(bench, cell, folder):
    """Runs a bench file unchanged on a netlisted cell at tt and returns its figures."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    loaded = kit.load()
    deck = "\n".join([lines[0], spice.header(loaded, kit.corner("tt")), netlist.subckt(cell), *lines[1:]])
    return spice.figures(spice.run(deck, loaded, folder=folder))
