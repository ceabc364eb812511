"""Wiring capacitance per net of a netlist extracted by Magic, and its total beside signoff's."""

import argparse
import json
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import spice

SUBSTRATE = "VSS"
TOLERANCE = 0.005
PARTNERS = 3


class WiringError(RuntimeError):
    pass


def net_of(node):
    """Schematic net of an extracted node: the part before '__', upper case."""
    return node.split("__", 1)[0].upper()


@dataclass(frozen=True)
class Row:
    net: str
    ground: float
    coupling: float
    partners: tuple
    own: float

    @property
    def total(self):
        return self.ground + self.coupling


@dataclass
class Wiring:
    path: Path
    pairs: Counter
    count: int

    @property
    def total(self):
        return sum(self.pairs.values())

    def nets(self):
        return sorted({net for pair in self.pairs for net in pair})

    def row(self, net):
        net = net.upper()
        if net not in self.nets():
            raise WiringError(f"{self.path}: no Cw node is on the net {net}")
        partners = Counter()
        for (first, second), femtofarads in self.pairs.items():
            if first != second and net in (first, second):
                partners[second if first == net else first] += femtofarads
        ground = partners.pop(SUBSTRATE, 0.0) if net != SUBSTRATE else 0.0
        # rounded, so that equal partners stay in name order whatever the float noise
        ranked = sorted(partners.items(), key=lambda item: (-round(item[1], 6), item[0]))
        return Row(net, ground, sum(partners.values()), tuple(ranked), self.pairs[(net, net)])


# reading

def logical_lines(text):
    """Numbered lines with '+' continuations joined to the line they continue."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read(path):
    """Every Cw capacitor of a netlist, in fF, summed per pair of nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read it ({error.strerror})") from None
    if not text.strip():
        raise WiringError(f"{path}: the file is empty")

    pairs = Counter()
    count = 0
    subckts = 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"

        # Nodes of two cells can carry the same name, so a hierarchical netlist is refused.
        if words[0].lower() == ".subckt":
            subckts += 1
            if subckts > 1:
                raise WiringError(f"{where}: a second .subckt, the nets of two cells would be merged")
            continue
        if words[0][0] not in "cC":
            continue
        if not words[0].lower().startswith("cw"):
            raise WiringError(f"{where}: {words[0]} is a capacitor that is not wiring (Cw...)")

        if len(words) != 4:
            raise WiringError(f"{where}: cannot read the Cw line {line.strip()!r}")
        name, first, second, text_value = words
        try:
            farads = spice.value(text_value)
        except spice.SpiceError:
            raise WiringError(f"{where}: cannot read the value {text_value!r} of {name}") from None
        if farads < 0:
            raise WiringError(f"{where}: {name} is negative ({text_value})")
        pairs[tuple(sorted((net_of(first), net_of(second))))] += farads / 1e-15
        count += 1

    if not count:
        raise WiringError(f"{path}: no Cw line")
    return Wiring(path, pairs, count)


# signoff's figure

def compare(wiring, report, cell):
    """Signoff's wiring figure of a cell and its relative distance from our sum."""
    report = Path(report)
    key = f"{cell}.wiring_fF"
    try:
        content = json.loads(report.read_text())
    except OSError as error:
        raise WiringError(f"{report}: cannot read it ({error.strerror})") from None
    except ValueError:
        raise WiringError(f"{report}: not JSON") from None
    figures = content.get("figures") if isinstance(content, dict) else None
    figure = figures.get(key) if isinstance(figures, dict) else None
    if not isinstance(figure, (int, float)) or isinstance(figure, bool):
        raise WiringError(f"{report}: no figure {key}")
    apart = abs(wiring.total - figure) / abs(figure) if figure else float("inf")
    if apart > TOLERANCE:
        raise WiringError(f"{report}: {key} is {figure:.3f} fF, the Cw lines of {wiring.path} "
                          f"add up to {wiring.total:.3f} fF ({100 * apart:.2f} % apart, "
                          f"{100 * TOLERANCE:g} % allowed)")
    return figure, apart


# table

def table(wiring, nets):
    rows = [wiring.row(net) for net in nets]
    header = ["net", f"to {SUBSTRATE} fF", "coupling fF", "total fF", "largest partners fF"]
    body = [[row.net, f"{row.ground:.3f}", f"{row.coupling:.3f}", f"{row.total:.3f}",
             ", ".join(f"{partner} {femtofarads:.3f}" for partner, femtofarads in row.partners[:PARTNERS])]
            for row in rows]
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(4)]
    lines = ["  ".join([line[0].ljust(widths[0])]
                       + [value.rjust(width) for value, width in zip(line[1:4], widths[1:])]
                       + [line[4]]).rstrip()
             for line in [header, *body]]
    lines += [f"{row.net}: {row.own:.3f} fF between nodes of its own, left out of its total"
              for row in rows if row.own]
    lines.append(f"all wiring: {wiring.total:.3f} fF in {wiring.count} Cw capacitors")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelcap wiring")
    parser.add_argument("netlist")
    parser.add_argument("--nets", nargs="+", help="nets to list (default: every net, largest total first)")
    parser.add_argument("--report", help="signoff's report.json to hold the total against")
    parser.add_argument("--cell", help="cell of the figure CELL.wiring_fF (default: the netlist's file name)")
    args = parser.parse_args(argv)
    try:
        wiring = read(args.netlist)
        nets = args.nets or sorted(wiring.nets(), key=lambda net: -wiring.row(net).total)
        print(table(wiring, nets))
        if args.report:
            cell = args.cell or Path(args.netlist).stem
            figure, apart = compare(wiring, args.report, cell)
            print(f"signoff's {cell}.wiring_fF: {figure:.3f} fF, {100 * apart:.3f} % apart")
    except WiringError as error:
        sys.exit(f"kelcap wiring: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
