"""Post script of buffer_dc: local gain along the two walks of IN and the span where it stays within 1 %."""

import os
import sys
from pathlib import Path

import numpy as np

PREFIX = "buffer_dc_"
COLUMNS = ["time", "walk_in", "walk_out", "centre"]
# each local gain is the slope of a line fitted over 10 mV of IN, read every 1 mV
WINDOW = 10e-3
GRID = 1e-3
TOLERANCE = 0.01
MIN_SAMPLES = 20


class ReadError(RuntimeError):
    pass


def read(folder, name):
    """Time, IN, OUT and VCM of one walk's file."""
    path = Path(folder) / f"{PREFIX}{name}.txt"
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != COLUMNS:
        raise ReadError(f"{path}: columns {header}, expected {COLUMNS}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise ReadError(f"{path}: {error}") from None
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise ReadError(f"{path}: no rows, or rows of other lengths")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise ReadError(f"{path}: values that are not numbers")
    time, walk_in, walk_out, centre = values.T
    if np.any(np.diff(time) <= 0):
        raise ReadError(f"{path}: time does not rise")
    if np.ptp(centre) > 0:
        raise ReadError(f"{path}: VCM is not one value")
    return walk_in, walk_out, float(centre[0])


def walk(walk_in, walk_out, direction):
    """IN and OUT over the last stretch in which IN moves steadily in the given direction (+1 up, -1 down)."""
    steps = direction * np.diff(walk_in)
    if len(steps) == 0 or steps[-1] <= 0:
        raise ReadError(f"IN does not end walking {'up' if direction > 0 else 'down'}")
    still = np.flatnonzero(steps <= 0)
    start = still[-1] + 1 if len(still) else 0
    return walk_in[start:], walk_out[start:]


def local_gain(walk_in, walk_out, level):
    inside = np.abs(walk_in - level) <= WINDOW / 2
    if np.count_nonzero(inside) < MIN_SAMPLES:
        raise ReadError(f"{np.count_nonzero(inside)} samples of IN within {WINDOW / 2 * 1e3:g} mV of "
                        f"{level:.4f} V, fewer than {MIN_SAMPLES}")
    slope, _ = np.polyfit(walk_in[inside], walk_out[inside], 1)
    return float(slope)


def edge(walk_in, walk_out, vcm, direction):
    """Gain at VCM and the level, on the walk's side of VCM, where the gain first leaves it by 1 %.

    A walk that keeps within 1 % to its end gives the last level a whole
    window fits in, so the span reads no wider than the walk.
    """
    low, high = walk_in.min() + WINDOW / 2, walk_in.max() - WINDOW / 2
    if not low <= vcm <= high:
        raise ReadError(f"the walk from {walk_in[0]:.4f} to {walk_in[-1]:.4f} V does not pass VCM "
                        f"with {WINDOW / 2 * 1e3:g} mV to spare")
    centre = local_gain(walk_in, walk_out, vcm)
    if centre <= 0:
        raise ReadError(f"the gain at VCM is {centre:.4g}")
    level, deviation = vcm, 0.0
    while True:
        following = vcm + direction * (round(abs(level - vcm) / GRID) + 1) * GRID
        if not low <= following <= high:
            return centre, level
        moved = abs(local_gain(walk_in, walk_out, following) / centre - 1)
        if moved > TOLERANCE:
            return centre, level + (following - level) * (TOLERANCE - deviation) / (moved - deviation)
        level, deviation = following, moved


def measure(folder):
    found = {}
    vcms = set()
    for name, direction in (("down", -1), ("up", 1)):
        walk_in, walk_out, vcm = read(folder, name)
        vcms.add(vcm)
        found[name] = edge(*walk(walk_in, walk_out, direction), vcm, direction)
    if len(vcms) != 1:
        raise ReadError(f"the walks were written with VCM of {sorted(vcms)}")
    (vcm,) = vcms
    (gain_down, low), (gain_up, high) = found["down"], found["up"]
    gain = (gain_down + gain_up) / 2
    return {
        "span_lo_v": low,
        "span_hi_v": high,
        "span_vpp": 4 * min(high - vcm, vcm - low),
        "gain_vcm": gain,
        "gain_split_pct": 100 * (gain_down - gain_up) / gain,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("buffer_dc.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except ReadError as error:
        print(f"buffer_dc.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
