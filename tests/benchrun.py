"""Runs a bench file unchanged on a stand-in ccii from tests/cases."""

import re
import subprocess
import sys
from pathlib import Path

from kelcap import cells, kit, netlist, spice

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def bench_lines(bench):
    """The bench's lines after its title, with the project's own .include files read in as signoff does."""
    lines = []
    for line in (BENCHES / bench).read_text().splitlines()[1:]:
        match = INCLUDE.match(line.strip())
        lines += (BENCHES / match.group(1)).read_text().splitlines() if match else [line]
    return lines


def with_params(lines, params):
    """Puts .param lines for params before .control, so they win over the bench's own."""
    extra = [f".param {name}={value}" for name, value in params.items()]
    at = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    return lines[:at] + extra + lines[at:]


def title(bench):
    return (BENCHES / bench).read_text().splitlines()[0]


def run_on_stand_in(bench, stand_in, params, folder, corner_name="tt"):
    loaded = kit.load()
    corner = kit.corner(corner_name)
    deck = "\n".join([
        title(bench),
        spice.header(loaded, corner),
        (CASES / stand_in).read_text(),
        *with_params(bench_lines(bench), params),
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


def run_on_cell(bench, cell, folder, params=None):
    """Runs a bench file unchanged on a netlisted cell at tt and returns its figures."""
    loaded = kit.load()
    deck = "\n".join([title(bench), spice.header(loaded, kit.corner("tt")), netlist.subckt(cell),
                      *with_params(bench_lines(bench), params or {})])
    return spice.figures(spice.run(deck, loaded, folder=folder))


def run_post(script, folder):
    """Runs a bench's post script on a run folder, as signoff does, and returns its figures."""
    done = subprocess.run([sys.executable, str(BENCHES / script), str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    if done.returncode:
        raise spice.SpiceError(f"{script} failed (exit {done.returncode}): {done.stderr.strip()}")
    return spice.figures(done.stdout)
