"""SPICE netlists of the drawn cells, written from the same description as the layout."""

import argparse
from pathlib import Path

from . import cells
from .layout import tiler
from .layout.place import plan


def um(value):
    return f"{value:.4g}u"


def device_lines(group):
    lines = []
    for mos in group.devices:
        width = group.finger_w * mos.fingers
        lines.append(
            f"X{mos.name} {mos.drain} {mos.gate} {group.source} {group.bulk} {group.device} "
            f"w={um(width)} l={um(group.length)} ng={mos.fingers}"
        )
    return lines


def dummy_lines(cell):
    """The layout's dummy fingers, each off with its gate and outer side on the source net."""
    lines = []
    count = {}
    for placed in plan(cell).rows:
        group = placed.row.group
        for _, inner in placed.row.dummies():
            number = count[group.name] = count.get(group.name, 0) + 1
            lines.append(
                f"XDUM_{group.name}_{number} {inner} {group.dummy_gate} {group.source} "
                f"{group.bulk} {group.device} w={um(group.finger_w)} l={um(group.length)} ng=1"
            )
    return lines


def subckt(cell):
    lines = [f"* {cell.name}, written by kelcap.netlist", f".subckt {cell.name} {' '.join(cell.ports)}"]
    for group in cell.groups:
        lines.extend(device_lines(group))
    lines.extend(dummy_lines(cell))
    for cap in cell.caps:
        # top plate first, as the extraction reports it
        lines.append(f"X{cap.name} {cap.plus} {cap.minus} cap_cmim w={um(cap.w)} l={um(cap.l)}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def array_subckt(array):
    """One cap_cmim a unit of a cap array, dummies included, as the tiler draws them."""
    lines = [f"* {array.name}, written by kelcap.netlist", f".subckt {array.name} {' '.join(array.ports)}"]
    for name, plus, minus, width, length in tiler.units(array):
        lines.append(f"X{name} {plus} {minus} cap_cmim w={width:.3f}u l={length:.3f}u")
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def write(cell, folder):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(array_subckt(cell) if isinstance(cell, cells.CapArray) else subckt(cell))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelcap netlist")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)
    for name in args.cells:
        print(write(cells.get(name), args.out))


if __name__ == "__main__":
    main()
