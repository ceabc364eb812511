"""One bench of the sign-off configuration on the schematic netlists, at each crossing."""

import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit as kitmod
from . import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "integrator.toml"
NETLISTS = ROOT / "build" / "netlist"
RUNS = ROOT / "build" / "crossings"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
KIT_DEVICES = {kitmod.NMOS, kitmod.PMOS, kitmod.CMIM}


class CrossingError(RuntimeError):
    pass


def bench_entry(name, config=CONFIG):
    """The [[bench]] entry of that name, which must run a deck."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {config}: {error}") from None
    found = [entry for entry in entries if entry.get("name") == name]
    if not found:
        raise CrossingError(f"{config} has no bench {name!r}")
    entry = found[0]
    if "deck" not in entry:
        raise CrossingError(f"bench {name!r} runs a command, not a deck")
    return entry


def body(deck):
    """The deck's lines after its title, its own .include files read in."""
    deck = ROOT / deck
    if not deck.is_file():
        raise CrossingError(f"{deck} is missing")
    lines = []
    for line in deck.read_text().splitlines()[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            included = deck.parent / match.group(1)
            if not included.is_file():
                raise CrossingError(f"{deck} includes {included}, which is missing")
            lines += included.read_text().splitlines()
        else:
            lines.append(line)
    return lines


def joined(lines):
    """Lines with their '+' continuations joined and comments dropped."""
    whole = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and whole:
            whole[-1] += " " + text[1:]
        else:
            whole.append(text)
    return whole


def subcircuits_used(lines):
    """Names of the subcircuits the lines instantiate but do not define, kit devices aside."""
    defined, used = set(), set()
    control = False
    for line in joined(lines):
        words = line.split()
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif head == ".subckt" and len(words) > 1:
            defined.add(words[1].lower())
        elif head.startswith("x") and not control:
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise CrossingError(f"cannot read the instance {line!r}")
            used.add(names[-1].lower())
    return used - defined - {device.lower() for device in KIT_DEVICES}


def cell_netlists(lines, folder=NETLISTS):
    """The netlist of every cell the lines need, and of the cells those need in turn."""
    folder = Path(folder)
    texts, wanted = {}, sorted(subcircuits_used(lines))
    while wanted:
        name = wanted.pop()
        if name in texts:
            continue
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise CrossingError(f"the bench instantiates {name}, but {path} is missing")
        texts[name] = path.read_text()
        wanted += sorted(subcircuits_used(texts[name].splitlines()) - set(texts))
    return [texts[name] for name in sorted(texts)]


def deck_text(entry, corner, kit, folder=NETLISTS):
    lines = body(entry["deck"])
    title = (ROOT / entry["deck"]).read_text().splitlines()[0]
    return "\n".join([title, spice.header(kit, corner), *cell_netlists(lines, folder), *lines, ""])


def post(entry, corner, folder):
    """Runs the bench's post script on a finished run's folder, as sign-off does, and returns its output."""
    env = dict(os.environ)
    env.update({
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner.name,
        "SIGNOFF_PROCESS": corner.process,
        "SIGNOFF_VDD": str(corner.vdd),
        "SIGNOFF_TEMP": str(corner.temp),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")])),
    })
    done = subprocess.run(shlex.split(entry["post"]), cwd=ROOT, env=env, capture_output=True, text=True)
    (Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise CrossingError(f"{entry['post']} failed (exit {done.returncode}) in {folder}: {done.stderr.strip()}")
    return done.stdout


def run(name, corner_name, config=CONFIG, netlists=NETLISTS, runs=RUNS):
    """The figures of one bench at one corner or crossing."""
    entry = bench_entry(name, config)
    corner = kitmod.corner(corner_name)
    kit = kitmod.load()
    folder = Path(runs) / name / corner.name
    text = deck_text(entry, corner, kit, netlists)
    try:
        output = spice.run(text, kit, folder=folder)
    except spice.SpiceError as error:
        raise CrossingError(str(error)) from None
    if "post" in entry:
        output += "\n" + post(entry, corner, folder)
    figures = spice.figures(output)
    if not figures:
        raise CrossingError(f"{name} printed no figures at {corner.name} (see {folder}/run.log)")
    return figures


def table(results):
    """Figures down, crossings across; a failed run shows as 'failed' in its column."""
    names = list(results)
    figures = []
    for found in results.values():
        if isinstance(found, dict):
            figures += [figure for figure in found if figure not in figures]
    width = max([len("figure"), *map(len, figures)])
    columns = [max(12, len(name)) for name in names]
    lines = ["figure".ljust(width) + "".join(f"  {name:>{column}}" for name, column in zip(names, columns))]
    for figure in figures:
        cells = []
        for name, column in zip(names, columns):
            found = results[name]
            value = "failed" if not isinstance(found, dict) else (
                f"{found[figure]:.5g}" if figure in found else "-")
            cells.append(f"  {value:>{column}}")
        lines.append(figure.ljust(width) + "".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelcap.crossings")
    parser.add_argument("bench")
    parser.add_argument("--crossings", nargs="+", default=list(kitmod.CROSSINGS))
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        bench_entry(args.bench, args.config)
        for name in args.crossings:
            kitmod.corner(name)
    except (CrossingError, kitmod.KitError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    def one(name):
        try:
            return run(args.bench, name, args.config, args.netlists, args.out)
        except (CrossingError, kitmod.KitError, spice.SpiceError) as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip(args.crossings, pool.map(one, args.crossings)))
    print(f"{args.bench} on the schematic netlists of {args.netlists}")
    print(table(results))
    failed = {name: error for name, error in results.items() if not isinstance(error, dict)}
    for name, error in failed.items():
        print(f"{name}: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
