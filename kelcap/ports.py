"""CCII port parameters from the device tables, printed beside the ccii_ports bench."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ccii, cells, gmid, netlist, spice
from . import kit as kitmod

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ccii_ports.sp"
CORNERS = tuple(kitmod.CORNERS)
FIGURES = {
    "beta0": ("beta0", "{:.5f}"),
    "alpha0": ("alpha0", "{:.5f}"),
    "rx": ("RX (ohm)", "{:.1f}"),
    "cx_ff": ("CX (fF)", "{:.1f}"),
    "rz": ("RZ (kohm)", "{:.1f}"),
    "cz_ff": ("CZ (fF)", "{:.2f}"),
    "cy_ff": ("CY (fF)", "{:.2f}"),
    "f_beta_mhz": ("beta -3 dB (MHz)", "{:.0f}"),
    "f_alpha_mhz": ("alpha -3 dB (MHz)", "{:.0f}"),
}


def bench(cell, corner_name, kit=None, deck=BENCH):
    """Figures of the port bench on the schematic netlist at one corner."""
    kit = kit or kitmod.load()
    lines = Path(deck).read_text().splitlines()
    text = "\n".join([lines[0], spice.header(kit, kitmod.corner(corner_name)), netlist.subckt(cell), *lines[1:]])
    return spice.figures(spice.run(text, kit), list(FIGURES))


def scaled(name, value):
    return value / 1e3 if name == "rz" else value


def table(cell, corner_names, folder=gmid.DATA, workers=gmid.WORKERS):
    """Rows of (figure, model and bench value at each corner)."""
    kit = kitmod.load()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        benched = list(pool.map(lambda name: bench(cell, name, kit), corner_names))
    modelled = [ccii.ports(cell, name, folder).figures() for name in corner_names]
    rows = []
    for name, (label, form) in FIGURES.items():
        cells_ = []
        for model, measured in zip(modelled, benched):
            cells_ += [form.format(scaled(name, model[name])), form.format(scaled(name, measured[name]))]
        rows.append((label, *cells_))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelcap ports")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--data", type=Path, default=gmid.DATA, help="folder of the device tables")
    args = parser.parse_args(argv)
    try:
        rows = table(cells.ccii(), args.corners, args.data)
    except (gmid.GmidError, ccii.PortError, spice.SpiceError, kitmod.KitError) as error:
        sys.exit(f"kelcap ports: {error}")
    header = ["figure"] + [f"{corner} {source}" for corner in args.corners for source in ("tables", "bench")]
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    print("ccii port parameters: device tables beside the schematic ccii_ports bench")
    for row in [header, *rows]:
        print("  ".join(str(value).rjust(width) for value, width in zip(row, widths)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
