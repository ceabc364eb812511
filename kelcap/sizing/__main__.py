"""kelcap size: the smallest-area design, its predicted rows, the noise-area trade-off and the CCII's targets."""

import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import gmid, stacks
from ..docs import list_table, text_table, write as write_docs
from .. import design as designmod
from . import model, optimise, rows as rowmod
from . import settling

DOC = Path(__file__).resolve().parent.parent.parent / "doc" / "sizing"
# No CCII so far reaches the noise targets of the plan, so the table goes on
# past 300 uV to where its area can be read.
NOISE_TARGETS = (100.0, 130.0, 150.0, 200.0, 250.0, 300.0, 400.0, 600.0, 800.0)
# families the trade-off table re-solves, best first
TRADE_FAMILIES = 1
# Rows the fallback designs hold when no design meets every row. The gain and
# coefficient rows rest on the CCII's RZ and copy error, which the targets give.
# The integrator's supply row is left out for the CCII's own share: with the
# buffer's placeholder current, no X loop that settles in the window with its
# margin fits under it (doc/ccii.rst, "The second cut's X loop"), and the row
# stands open until the buffer is drawn.
FALLBACK_ROWS = ("settling", "loop_margin", "ccii_supply")


def problem_for(rows, **options):
    return optimise.Problem(rows, model.chosen_coefficient(), **options)


# targets of the CCII at the chosen point

def largest(settle, low, high, budget):
    """Largest value up to high for which settle(value) stays within budget, by bisection on a log scale."""
    if settle(low) > budget:
        return None
    if settle(high) <= budget:
        return high
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if settle(middle) <= budget else (low, middle)
    return low


def targets(rounded, problem):
    """The figures the CCII must reach at this design point, at the worst corner of each."""
    rows = {row.name: row for row in problem.rows}
    found = {}
    noise_budget = problem.budget(rows["noise"]) * 1e-6
    noise_corner = max(model.CORNERS, key=lambda name: rounded.figures[name].values["noise_uv"])
    detail = rounded.figures[noise_corner].detail
    cin = rounded.counts["cin_units"] * rounded.counts["unit"]
    allowed = noise_budget ** 2 - 2 * model.noises.sampling_noise(cin, detail["temperature"])
    found["ccii_noise"] = (math.sqrt(max(allowed, 0.0)), math.sqrt(2 * detail["counted"].once), noise_corner)

    gain = 10 ** (rows["gain"].budget / 20)
    rz = {}
    for corner in model.CORNERS:
        item = rounded.figures[corner].detail
        left = problem.coefficient / gain - item["cz"] / (item["cint"] + item["cz"])
        rz[corner] = (rounded.point.tz / (item["cint"] * left) if left > 0 else math.inf, item["rz"])
    corner = max(rz, key=lambda name: rz[name][0])
    found["rz"] = (*rz[corner], corner)
    # the capacitance Z may share with Cint if RZ leaked nothing, switches included
    cz = {corner: (problem.coefficient / gain * rounded.figures[corner].detail["cint"] / (1 - problem.coefficient / gain),
                   rounded.figures[corner].detail["cz"]) for corner in model.CORNERS}
    corner = min(cz, key=lambda name: cz[name][0])
    found["cz"] = (*cz[corner], corner)

    budget = rows["settling"].budget / 100
    rx, cx = {}, {}
    for corner in model.SETTLING_CORNERS:
        item = rounded.figures[corner].detail
        sampling = item["sampling_pct"] / 100

        def settle(rx_value, cx_value):
            return settling.read_error(model.PHASE, rounded.point.tz, item["r_series"], cin, rx_value, cx_value,
                                       item["tau_buffer"], model.SLEW_RESERVE) + sampling

        rx[corner] = (largest(lambda value: settle(value, item["cx"]), 1.0, 1e5, budget), item["rx"])
        cx[corner] = (largest(lambda value: settle(item["rx"], value), 1e-16, 1e-10, budget), item["cx"])
    corner = min(rx, key=lambda name: rx[name][0] or 0.0)
    found["rx"] = (*rx[corner], corner)
    corner = min(cx, key=lambda name: cx[name][0] or 0.0)
    found["cx"] = (*cx[corner], corner)

    corner = max(model.SETTLING_CORNERS, key=lambda name: rounded.figures[name].detail["window_error_pct"])
    item = rounded.figures[corner].detail
    found["window_error"] = (rows["settling"].budget - item["sampling_pct"], item["window_error_pct"], corner)
    corner = max(model.CORNERS, key=lambda name: rounded.figures[name].values["coefficient_pct"])
    found["copy_error"] = (rows["coefficient"].budget, rounded.figures[corner].values["coefficient_pct"], corner)
    return found


# tables

def number(value, digits=3):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none"
    return f"{value:.{digits}g}"


def design_rows(rounded, coefficient):
    counts = rounded.counts
    point = rounded.point
    fingers = {mos.name: mos.fingers for group in rounded.characterised.cell.groups for mos in group.devices}
    tt = rounded.figures["tt"].detail
    gate = model.path_gate(point.switch)
    headroom = stacks.worst(rounded.characterised.headroom)
    return [
        ("Cin", f"{counts['cin_units'] * counts['unit'] * 1e12:.3f} pF", f"{counts['cin_units']} units"),
        ("Cint", f"{counts['cint'] * 1e12:.3f} pF", f"{counts['cint_units']} units + {counts['cint_fraction']:.3f}"),
        ("unit capacitor", f"{counts['unit'] * 1e15:.2f} fF", f"{point.side:.3f} um side"),
        ("coefficient", f"{coefficient:g}", "alpha0 Cin / Cint"),
        ("alpha0", f"{fingers['MNZ'] / fingers['MN']:.3f}", f"MNZ {fingers['MNZ']} / MN {fingers['MN']} fingers"),
        ("Z window", f"{point.tz * 1e9:.1f} ns", "from the start of phase 1"),
        ("output devices", f"{tt['output_current'] * 1e6:.2f} uA", "MN and MP, at tt"),
        ("Z devices", f"{tt['z_current'] * 1e6:.2f} uA", "MNZ and MPZ"),
        ("pair tail", f"{rounded.family.tail * 1e6:.2f} uA", f"MT {rounded.family.tail_fingers} fingers"),
        ("lengths", f"{rounded.family.length_n:g} / {rounded.family.length_p:g} um", "mirror_n / mirror_p"),
        ("path switches", f"{gate}", "sampling, DAC and X switches"),
        ("buffer", f"{point.buffer * 1e6:.0f} uA", "placeholder until the buffer is drawn"),
        ("headroom", f"{headroom.slack * 1000:+.0f} mV", f"least slack, stack {headroom.stack} at {headroom.corner}"),
    ]


def figure_rows(rounded, rows):
    body = []
    for row in rows:
        corners = model.SETTLING_CORNERS if row.name == "settling" else model.CORNERS
        cells = []
        for corner in model.SETTLING_CORNERS:
            value = rounded.figures[corner].values.get(row.figure)
            cells.append(number(value, 4) if corner in corners else "")
        sense = "max" if row.upper else "min"
        value, _ = optimise.worst(rounded.figures, row)
        body.append((row.name, row.unit, *cells, f"{sense} {number(row.budget, 5)}", f"{sense} {number(row.limit, 5)}",
                     "meets" if row.meets(value) else "MISSES"))
    return body


def target_rows(found):
    labels = {
        "ccii_noise": ("CCII noise per sample after kT/Cin, counted once", 1e6, "uV", "max"),
        "rz": ("RZ with CZ as now", 1e-6, "Mohm", "min"),
        "cz": ("CZ with switches, RZ infinite", 1e15, "fF", "max"),
        "rx": ("RX", 1.0, "ohm", "max"),
        "cx": ("CX with switches", 1e15, "fF", "max"),
        "window_error": ("charge-transfer error at the window end", 1.0, "%", "max"),
        "copy_error": ("copy error over the Z range", 1.0, "%", "max"),
    }
    body = []
    for key, (label, scale, unit, sense) in labels.items():
        target, now, corner = found[key]
        body.append((label, unit, f"{sense} {number(None if target is None else target * scale)}",
                     number(now * scale), corner))
    return body


def trade_rows(trade):
    body = []
    for target, found in trade:
        if found is None:
            body.append((f"{target:.0f}", "none", "", "", "", "", ""))
            continue
        area, _ = optimise.worst(found.figures, found.problem.row("area"))
        noise, _ = optimise.worst(found.figures, found.problem.row("noise"))
        missed = [name for (name, _), value in
                  optimise.margins(found.figures, found.problem, optimise.held_rows(found.problem)).items()
                  if value < -optimise.TOLERANCE]
        if not found.feasible:
            body.append((f"{target:.0f}", "not reached", "", "", "", "", "misses " + ", ".join(dict.fromkeys(missed))))
            continue
        body.append((f"{target:.0f}", f"{area:.0f}", f"{noise:.0f}", f"{found.point.cin * 1e12:.2f}",
                     f"{found.point.alpha:.2f}", f"{found.point.tz * 1e9:.1f}", "held"))
    return body


def split_rows(rounded):
    """The noise per sample of both halves by part, at the corners of the noise row, against the plan's lines."""
    cin = rounded.counts["cin_units"] * rounded.counts["unit"]
    parts = {}
    for corner in model.CORNERS:
        detail = rounded.figures[corner].detail
        counted = detail["counted"]
        parts[corner] = {
            "ktc": 2 * model.noises.sampling_noise(cin, detail["temperature"]),
            "switch": 2 * counted.switch, "x_white": 2 * counted.x_white, "flicker": 2 * counted.flicker,
            "output": 2 * counted.output,
        }
        parts[corner]["once"] = sum(parts[corner].values())
        parts[corner]["windowed"] = (detail["windowed_uv"] * 1e-6) ** 2
    body = []
    for key, label, budget in SPLIT_LINES:
        body.append((label, *(f"{math.sqrt(parts[corner][key]) * 1e6:.1f}" for corner in model.CORNERS), budget))
    return body


SPLIT_LINES = (
    ("ktc", "kT/Cin of the sampling phase", "as sized"),
    ("switch", "phase 1 path, switches in series with Cin", "30"),
    ("x_white", "X loop, white, counted once", "60"),
    ("flicker", f"X loop, flicker, over {model.noises.persample.RECORD_CYCLES} cycles", "40"),
    ("output", "output and Z devices, windowed", "80"),
    ("once", "all, counted once (sized against)", "130 design target, 150 row"),
    ("windowed", "all, X path windowed as before", ""),
)
SPLIT_HEADER = ("Part (uV, differential)", *model.CORNERS, "Budget")
DESIGN_HEADER = ("Quantity", "Value", "Note")
FIGURE_HEADER = ("Row", "Unit", *model.SETTLING_CORNERS, "Budget", "Limit", "Worst")
TARGET_HEADER = ("CCII figure", "Unit", "Target", "Model now", "Corner")
TRADE_HEADER = ("Noise target (uV)", "Area (um2)", "Noise (uV)", "Cin (pF)", "alpha0", "T_Z (ns)", "Other rows")


def design_entry(rounded, meets, coefficient):
    counts = rounded.counts
    point = rounded.point
    gate = model.path_gate(point.switch)
    predicted = {corner: {key: float(f"{value:.4g}") for key, value in rounded.figures[corner].values.items()}
                 for corner in model.SETTLING_CORNERS}
    return {
        "meets_every_row": meets,
        "cin_units": counts["cin_units"],
        "cint_units": counts["cint_units"],
        "cint_fraction": counts["cint_fraction"],
        "unit_side_um": round(point.side, 3),
        "unit_ff": round(counts["unit"] * 1e15, 4),
        "coefficient": coefficient,
        "tz_ns": round(point.tz * 1e9, 2),
        "buffer_ua": round(point.buffer * 1e6, 1),
        "switch": {"finger_w": gate.finger_w, "nmos": gate.nmos, "pmos": gate.pmos},
        "ccii": rounded.sizes,
        "predicted": predicted,
    }


def rst(results):
    lines = [f".. {designmod.GENERATED}", ""]
    for title, header, body in results:
        lines += list_table(title, header, body) + [""]
    return "\n".join(lines)


def trade_off(rows, leading, workers, held):
    """Least area at each noise target, re-solved on the leading families from their own points.

    The leading family is that of the built design, whose point holds the
    other rows, so every target above its noise starts from a point that
    meets them.
    """
    problems = [problem_for(rows, noise_target=target, held=held) for target in NOISE_TARGETS]
    jobs = [(problem, found) for problem in problems for found in leading]
    arguments = ([found.characterised for _, found in jobs], [problem for problem, _ in jobs],
                 [gmid.DATA] * len(jobs), [found.point for _, found in jobs])
    if workers <= 1:
        results = list(map(optimise.run_job, *arguments))
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(optimise.run_job, *arguments))
    trade = []
    tighter = []
    for target, problem in sorted(zip(NOISE_TARGETS, problems), key=lambda pair: pair[0]):
        candidates = [found for (job_problem, _), (_, found) in zip(jobs, results)
                      if job_problem is problem and found is not None]
        # a point that met a tighter target meets this one too
        candidates += [optimise.Found(found.family, found.point, found.figures, True, found.characterised, problem)
                       for found in tighter]
        chosen = min(candidates, key=lambda entry: optimise.rank(entry, problem)) if candidates else None
        if chosen is not None and chosen.feasible:
            tighter.append(chosen)
        trade.append((target, chosen))
    return trade


def rounded_design(problem, workers, known, log):
    found, known = optimise.search(problem, workers=workers, log=log, known=known)
    if not found:
        return None, known
    rounded, _ = optimise.round_design(found[0], problem, log=log)
    return (rounded, found), known


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelcap size")
    parser.add_argument("--out", type=Path, default=designmod.PATH, help="design file")
    parser.add_argument("--doc", type=Path, default=None, help="folder for the generated tables")
    parser.add_argument("--workers", type=int, default=optimise.WORKERS)
    args = parser.parse_args(argv)

    start = time.monotonic()
    rows = rowmod.load()
    full = problem_for(rows)
    print("search 1: least area with the noise, settling, gain, supply, loop margin and CCII supply rows held")
    result, known = rounded_design(full, args.workers, None, print)
    if result is None:
        print("no CCII family gives a design point; nothing written")
        return 1
    rounded, found = result
    leading = found
    missed = rowmod.misses(rows, worst_figures(rounded, rows))
    designs = {}
    if not missed:
        print("\nthe design meets every row")
        built = "chosen"
        designs["chosen"] = rounded
    else:
        print("\nNO DESIGN MEETS EVERY ROW. The rounded least-area design misses: "
              + ", ".join(row.name for row in missed))
        built = "noise"
        if found[0].feasible:
            designs["noise"] = rounded
        else:
            print("search 2: least noise with the settling, loop margin and CCII supply rows held, area free")
            noise_problem = problem_for(rows, objective="noise_uv", held=FALLBACK_ROWS)
            result, known = rounded_design(noise_problem, args.workers, known, print)
            if result:
                designs["noise"], leading = result
            else:
                designs["noise"] = rounded
        print("search 3: least noise with the area, settling, loop margin and CCII supply rows held")
        area_problem = problem_for(rows, objective="noise_uv", held=FALLBACK_ROWS,
                                   area_target=full.row("area").budget)
        result, known = rounded_design(area_problem, args.workers, known, print)
        if result:
            designs["area"] = result[0]

    coefficient = full.coefficient
    results = []
    titles = {"chosen": "Chosen design", "noise": "Noise design", "area": "Area design"}
    for name, item in designs.items():
        results.append((f"{titles[name]}: {item.family.label()}", DESIGN_HEADER, design_rows(item, coefficient)))
        results.append((f"{titles[name]}: predicted rows", FIGURE_HEADER, figure_rows(item, rows)))
        results.append((f"{titles[name]}: noise per sample by part", SPLIT_HEADER, split_rows(item)))
    results.append(("Targets of the CCII at the built design", TARGET_HEADER,
                    target_rows(targets(designs[built], full))))
    held = optimise.POINT_ROWS if not missed else ("noise", *FALLBACK_ROWS)
    print(f"trade-off: least area at each noise target with {', '.join(held[1:])} held")
    trade = trade_off(rows, leading[:TRADE_FAMILIES], args.workers, held)
    results.append((f"Noise-area trade-off with {', '.join(held[1:])} held, continuous optimum before rounding",
                    TRADE_HEADER, trade_rows(trade)))

    for title, header, body in results:
        print()
        print(title)
        print("\n".join(text_table(header, body)))

    comments = ["The integrator's sizes from the smallest-area search, with their predicted figures.",
                "The cells read the design named by status.built."]
    entries = {name: design_entry(item, not rowmod.misses(rows, worst_figures(item, rows)), coefficient)
               for name, item in designs.items()}
    path = designmod.write(built, not missed, entries, args.out, comments)
    print(f"\nwrote {path}")
    if args.doc:
        write_docs({"tables.rst": rst(results).encode()}, args.doc)
        print(f"wrote {args.doc}")
    print(f"sizing took {time.monotonic() - start:.1f} s")
    return 0


def worst_figures(rounded, rows):
    return {row.figure: optimise.worst(rounded.figures, row)[0] for row in rows}


if __name__ == "__main__":
    sys.exit(main())
