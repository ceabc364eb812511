"""Finger census: every netlisted finger against the gates drawn in the GDS, and every cap_cmim against the MIMs.

The kit's models do not scale with finger width, and LVS merges parallel
fingers, so a netlist written with other fingers than the layout still matches
while it simulates tens of millivolts off. We count fingers by device kind,
finger width and length on both sides and require the same counts. LVS adds
the areas of parallel MIMs too, so the cap units are counted by width and
length the same way.
"""

import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from . import kit, spice


class CensusError(RuntimeError):
    pass


def microns(text):
    try:
        return round(spice.value(text) / 1e-6, 3)
    except spice.SpiceError:
        raise CensusError(f"cannot read the size {text!r}") from None


def from_netlist(text):
    """Counter of (device, finger width, length) over the MOS and cap_cmim instances of a netlist."""
    census = Counter()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if kit.CMIM in words:
            try:
                census[(kit.CMIM, microns(params["w"]), microns(params["l"]))] += 1
            except (KeyError, CensusError) as error:
                raise CensusError(f"line {number}: cannot read w and l of {words[0]}: {error}") from None
            if "m" in params:
                raise CensusError(f"line {number}: {words[0]} has m=, which hides units")
            continue
        models = [word for word in words if word in (kit.NMOS, kit.PMOS)]
        if not models:
            continue
        try:
            width, length = microns(params["w"]), microns(params["l"])
            fingers = int(params.get("ng", "1"))
        except (KeyError, ValueError, CensusError) as error:
            raise CensusError(f"line {number}: cannot read w, l and ng of {words[0]}: {error}") from None
        if "m" in params:
            raise CensusError(f"line {number}: {words[0]} has m=, which hides fingers")
        if fingers < 1:
            raise CensusError(f"line {number}: {words[0]} has ng={fingers}")
        census[(models[0], round(width / fingers, 3), length)] += fingers
    if not census:
        raise CensusError("the netlist has no MOS or cap_cmim instance")
    return census


def _region(top, name):
    layer = top.layout().layer(*kit.LAYERS[name])
    return db.Region(top.begin_shapes_rec(layer))


def from_gds(path, cell_name=None):
    """Counter of (device, finger width, length) over the gates drawn in a GDS."""
    path = Path(path)
    if not path.is_file():
        raise CensusError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell_name) if cell_name else layout.top_cell()
    if top is None:
        raise CensusError(f"no cell {cell_name} in {path}")
    activ = _region(top, "Activ")
    poly = _region(top, "GatPoly").merged()
    pmos_area = _region(top, "NWell") & _region(top, "pSD")
    gates = (activ & poly).merged()
    census = Counter()
    dbu = layout.dbu
    for gate in gates.each():
        box = gate.bbox()
        if not gate.is_box():
            raise CensusError(f"gate at {box} is not a rectangle")
        stripe = next(poly.interacting(db.Region(box)).each()).bbox()
        # the width runs along the poly stripe
        vertical = stripe.height() > box.height()
        width, length = (box.height(), box.width()) if vertical else (box.width(), box.height())
        device = kit.PMOS if not (pmos_area & db.Region(box)).is_empty() else kit.NMOS
        census[(device, round(width * dbu, 3), round(length * dbu, 3))] += 1
    for mim in _region(top, "MIM").merged().each():
        if not mim.is_box():
            raise CensusError(f"MIM at {mim.bbox()} is not a rectangle")
        box = mim.bbox()
        census[(kit.CMIM, round(box.width() * dbu, 3), round(box.height() * dbu, 3))] += 1
    if not census:
        raise CensusError(f"{path} has no gate and no MIM")
    return census


def compare(netlisted, drawn):
    """Lines naming every (device, finger width, length) whose counts differ."""
    misses = []
    for key in sorted(set(netlisted) | set(drawn)):
        if netlisted[key] != drawn[key]:
            device, width, length = key
            what = "units" if device == kit.CMIM else "fingers"
            misses.append(f"{device} W={width} um L={length} um: "
                          f"{netlisted[key]} {what} netlisted, {drawn[key]} drawn")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelcap fingers")
    parser.add_argument("netlist")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        misses = compare(from_netlist(Path(args.netlist).read_text()), from_gds(args.gds))
    except (CensusError, OSError) as error:
        sys.exit(f"kelcap fingers: {error}")
    for line in misses:
        print(line)
    print("finger census: " + ("differs" if misses else "equal"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
