"""Runs a bench file unchanged on a stand-in ccii from tests/cases."""

from pathlib import Path

from kelcap import kit, spice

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
