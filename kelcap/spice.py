"""Batch ngspice runs with the kit's models, one folder and one thread a run."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]#@:()]*)\s*=\s*({NUMBER})\s*$")

# Scale factors are case-insensitive as in SPICE, so "1M" is a milli. Units after
# the factor (1pF) are refused, where ngspice would drop them.
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(rf"^({NUMBER})(meg|[tgkmunpfa]?)$", re.I)


class SpiceError(RuntimeError):
    pass


def value(text):
    """A SPICE number with an optional scale factor, as a float."""
    match = VALUE.match(text.strip())
    if not match:
        raise SpiceError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def header(kit, corner):
    lines = [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += kit.lib_lines(corner)
    return "\n".join(lines) + "\n"


def run(deck, kit, folder=None, timeout=300):
    """Runs one deck in batch mode and returns its standard output.

    The kit's .spiceinit is copied beside the deck, because ngspice reads it
    from the working folder. Any ngspice error fails the run.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    owned = folder is None
    work = Path(tempfile.mkdtemp(prefix="kelcap-spice-")) if owned else Path(folder)
    work.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, so the
    # copy beside the deck asks for one
    (work / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (work / "deck.sp").write_text(deck)
    try:
        proc = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=work,
            env=kit.env(),
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {timeout} s in {work}") from None
    output = proc.stdout + proc.stderr
    (work / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if proc.returncode != 0 or errors:
        tail = "\n".join((errors or output.splitlines())[-15:])
        raise SpiceError(f"ngspice failed (exit {proc.returncode}) in {work}:\n{tail}")
    if owned:
        shutil.rmtree(work, ignore_errors=True)
    return proc.stdout


def figures(text, names=None):
    """Reads 'name = number' lines; a wanted name that is missing fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if names is not None:
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise SpiceError(f"ngspice output lacks {', '.join(missing)}")
    return found


def read_raw(path):
    """Names and values [point, variable] of a real binary rawfile that ngspice's write made."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise SpiceError(f"{path}: no binary section")
    header = data[:at].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1])
            continue
        key, _, text = line.partition(":")
        fields[key.strip()] = text.strip()
        listing = key.strip() == "Variables"
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise SpiceError(f"{path}: expected {count} real variables, the header lists {len(names)} "
                         f"with flags {fields.get('Flags')!r}")
    body = data[at + len(marker):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)
