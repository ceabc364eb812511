"""Open-loop gain of the buffer, broken at the pair gates, with its crossover and phase margin."""

import argparse
import math
import sys

from . import cells, kit, netlist, spice
from .sizing import model

STATES = {"class_ab": 0.0, "refresh": 1.0}
FIGURES = ("a0_db", "fu_mhz", "margin_deg", "phase_low_deg")


def deck(corner, state, cell_text, level=0.6, cload=model.LOAD):
    """A loop probe: FB is tied to OUT through 1 TH and driven through 1 TF."""
    if state not in STATES:
        raise ValueError(f"unknown state {state!r}; known: {', '.join(STATES)}")
    p1 = STATES[state] * corner.vdd
    # With P1 low the refresh switch is off and no .op can find the level CB
    # holds GN at, so 1 Gohm to the replica stands in for it.
    hold = "rhold x1.gn x1.vq 1G" if state == "class_ab" else ""
    return "\n".join([
        "buffer loop probe",
        cell_text,
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        "ib vdd ibias 5u",
        f"vp1 p1 0 {p1}",
        f"vin in 0 {level}",
        "x1 in fb out p1 ibias vdd vss buffer_open",
        "lbreak out fb 1T",
        "cbreak fb drive 1T",
        "vdrive drive 0 dc 0 ac 1",
        hold,
        f"cload out 0 {cload}",
        ".control",
        "set num_threads=1",
        "ac dec 40 1k 10G",
        "let loop = -v(out)/v(fb)",
        "let magnitude = db(loop)",
        "let phase = 180/pi*cph(loop)",
        "meas ac a0_db find magnitude at=1k",
        "meas ac phase_low_deg find phase at=1k",
        "meas ac fu when magnitude=0",
        "meas ac phase_u find phase when magnitude=0",
        "let fu_mhz = fu/1e6",
        "let margin_deg = 180 + phase_u",
        'echo "a0_db = $&a0_db"',
        'echo "fu_mhz = $&fu_mhz"',
        'echo "margin_deg = $&margin_deg"',
        'echo "phase_low_deg = $&phase_low_deg"',
        ".endc",
        ".end",
    ])


def probe(corner_name, state, cell_text=None, level=0.6, cload=model.LOAD):
    loaded = kit.load()
    corner = kit.corner(corner_name)
    text = cell_text if cell_text is not None else netlist.subckt(cells.buffer(open_loop=True))
    body = deck(corner, state, text, level, cload)
    title, rest = body.split("\n", 1)
    found = spice.figures(spice.run(f"{title}\n{spice.header(loaded, corner)}{rest}", loaded), FIGURES)
    for name in FIGURES:
        if not math.isfinite(found[name]):
            raise spice.SpiceError(f"loop probe at {corner_name}: {name} is {found[name]}")
    # a loop that starts near 180 degrees feeds back positively, and its margin means nothing
    if abs(found["phase_low_deg"]) > 90:
        raise spice.SpiceError(f"loop probe at {corner_name}: the loop's phase at 1 kHz is "
                               f"{found['phase_low_deg']:.0f} deg, so its feedback is positive")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelcap.bufferloop")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    args = parser.parse_args(argv)
    print("| corner | state | A0 (dB) | crossover (MHz) | phase margin (deg) |")
    print("|---|---|---|---|---|")
    for corner in args.corners:
        for state in STATES:
            found = probe(corner, state)
            print(f"| {corner} | {state} | {found['a0_db']:.1f} | {found['fu_mhz']:.1f} | {found['margin_deg']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
