"""Smallest-area search: SLSQP over the design point for each CCII family, then rounding."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import minimize

from .. import gmid
from ..layout import array as unit_array
from . import model

# bounds in the units of Point.vector(): pF, ratio, ns, output scale, path fingers, uA, um
BOUNDS = ((0.3, 8.0), (0.25, 1.0), (5.0, model.PHASE * 1e9), (0.25, 5.0), (2.0, 64.0), (2.0, 100.0), (2.6, 12.0))
STARTS = (
    model.Point(1e-12, 1.0, 19.5e-9, 1.0, 8.0, 20e-6, 4.0),
    model.Point(2.5e-12, 0.5, 12e-9, 0.5, 16.0, 20e-6, 5.0),
    model.Point(4e-12, 0.5, 8e-9, 0.3, 32.0, 40e-6, 7.0),
)
ITERATIONS = 40
# shortfall below which a point counts as meeting its rows, and the first pass's pull toward the objective
TOLERANCE = 1e-3
PULL = 1e-3

# CCII families: the search starts at the second cut and moves one step at a time.
# The tail ratio sets the X loop's pair current, 40 to 80 uA, against the supply row
# (doc/ccii.rst, "The second cut's X loop").
AXES = {
    "bias_fingers": (4, 8, 12, 16),
    "tail_ratio": (4, 6, 8),
    "length_n": (0.5, 1.0),
    "length_p": (0.3, 0.5),
}
START = {"bias_fingers": 12, "tail_ratio": 8, "length_n": 0.5, "length_p": 0.5}
WORKERS = 2
MOVES = 3
# steps the rounded design may take to hold its rows again
REPAIRS = 40

# rows the optimiser holds at every corner; output range and coefficient are properties of the family
POINT_ROWS = ("noise", "settling", "gain", "supply_current", "loop_margin", "ccii_supply")


def family_of(coordinates):
    return model.Family(coordinates["bias_fingers"], coordinates["bias_fingers"] * coordinates["tail_ratio"],
                        coordinates["length_n"], coordinates["length_p"])


@dataclass
class Problem:
    """One optimisation: the rows held, the figure minimised and the budgets moved for the trade-off."""
    rows: tuple
    coefficient: float
    objective: str = "area_um2"
    held: tuple = POINT_ROWS
    noise_target: float | None = None
    area_target: float | None = None

    def budget(self, row):
        if row.name == "noise" and self.noise_target is not None:
            return self.noise_target
        if row.name == "area" and self.area_target is not None:
            return self.area_target
        return row.budget

    def row(self, name):
        return next(row for row in self.rows if row.name == name)


def corner_figures(characterised, point, problem, rounded=None):
    figures = {corner: model.evaluate(characterised, point, corner, problem.coefficient, model.switch_tables(), rounded)
               for corner in model.SETTLING_CORNERS}
    area, layout = model.integrator_area(characterised, point, problem.coefficient,
                                         figures["tt"].detail["alpha0"], rounded)
    for item in figures.values():
        item.values["area_um2"] = area
        item.detail["layout"] = layout
    return figures


def corners_of(row):
    if row.name == "settling":
        return model.SETTLING_CORNERS
    if row.name == "area":
        return ("tt",)
    return model.CORNERS


def worst(figures, row):
    """The worst value of a row over the corners it is held at, and that corner; ties go to the earlier corner."""
    pick = max if row.upper else min
    corner = pick(corners_of(row), key=lambda name: figures[name].values[row.figure])
    return figures[corner].values[row.figure], corner


def margin(row, value, budget):
    """Relative distance inside a budget; negative misses."""
    if row.name == "settling":
        # the error spans decades, so the optimiser sees its logarithm
        return math.log10(budget / max(value, 1e-30))
    if row.upper:
        return (budget - value) / budget
    return (value - budget) / budget


def margins(figures, problem, held):
    """The margin of each held row at each of its corners."""
    return {(name, corner): margin(problem.row(name), figures[corner].values[problem.row(name).figure],
                                   problem.budget(problem.row(name)))
            for name in held for corner in corners_of(problem.row(name))}


def shortfall(figures, problem, held):
    return sum(max(0.0, -value) for value in margins(figures, problem, held).values())


def objective_value(figures, problem):
    current = worst(figures, problem.row("supply_current"))[0]
    if problem.objective == "noise_uv":
        # among equal noise the lower current wins, so a free buffer takes only what settling needs
        return worst(figures, problem.row("noise"))[0] + 1e-3 * current
    area = worst(figures, problem.row("area"))[0]
    # among equal areas the lower current wins
    return area + 1e-3 * current


def held_rows(problem):
    return tuple(problem.held) + (("area",) if problem.area_target is not None else ())


def solve_point(characterised, problem, starts=STARTS):
    """The best continuous point of one family, and whether it meets every held row.

    From each start a first pass minimises the squared shortfall of the held
    rows with a small pull toward the objective, and SLSQP goes on from there
    with the rows as constraints. The better of the two points stands: one
    that meets every row before one that does not, then the lower objective,
    and among points that miss, the smaller shortfall.
    """
    held = held_rows(problem)
    lower = np.array([low for low, _ in BOUNDS])
    upper = np.array([high for _, high in BOUNDS])
    cache = {}

    def figures_at(vector):
        vector = np.clip(vector, lower, upper)
        key = tuple(np.round(vector, 12))
        if key not in cache:
            try:
                cache[key] = corner_figures(characterised, model.Point.from_vector(vector), problem)
            except (ValueError, ArithmeticError):
                cache[key] = None
        return cache[key]

    def constraint_values(vector):
        figures = figures_at(vector)
        if figures is None:
            return None
        values = list(margins(figures, problem, held).values())
        point = model.Point.from_vector(vector)
        # both Z devices keep at least two fingers
        values.append(point.alpha * point.output * model.REFERENCE_FINGERS / 2 - 1)
        return np.array(values)

    first = corner_figures(characterised, starts[0], problem)
    count = len(margins(first, problem, held)) + 1
    reference = objective_value(first, problem)

    def cost(vector):
        figures = figures_at(vector)
        return 1e3 if figures is None else objective_value(figures, problem) / reference

    def constraints(vector):
        values = constraint_values(vector)
        return -np.ones(count) if values is None else values

    def phase_one(vector):
        values = constraint_values(vector)
        if values is None:
            return 1e3
        return float(np.sum(np.minimum(values, 0.0) ** 2)) + PULL * cost(vector)

    def judged(vector):
        figures = figures_at(vector)
        if figures is None:
            return None
        miss = shortfall(figures, problem, held)
        return (miss > TOLERANCE, round(miss, 6), objective_value(figures, problem), tuple(vector))

    best = None
    for start in starts:
        rough = minimize(phase_one, start.vector(), method="L-BFGS-B", bounds=BOUNDS,
                         options={"maxiter": ITERATIONS, "ftol": 1e-10})
        rough_vector = np.clip(rough.x, lower, upper)
        fine = minimize(cost, rough_vector, method="SLSQP", bounds=BOUNDS,
                        constraints=[{"type": "ineq", "fun": constraints}],
                        options={"maxiter": ITERATIONS, "ftol": 1e-6})
        for vector in (rough_vector, np.clip(fine.x, lower, upper)):
            candidate = judged(vector)
            if candidate is not None and (best is None or candidate < best):
                best = candidate
    if best is None:
        return None
    point = model.Point.from_vector(best[3])
    return point, corner_figures(characterised, point, problem), not best[0]


@dataclass
class Found:
    family: model.Family
    point: model.Point
    figures: dict
    feasible: bool
    characterised: object
    problem: object = None


def rank(found, problem):
    """Feasible before infeasible, then the objective; an infeasible one by how far it misses."""
    if found is None:
        return (2, math.inf, math.inf)
    if found.feasible:
        return (0, objective_value(found.figures, problem), 0.0)
    return (1, shortfall(found.figures, problem, held_rows(problem)), objective_value(found.figures, problem))


def study(family, problem, folder=gmid.DATA, starts=(STARTS[0],)):
    """Characterise one family and solve its best point; run in a worker process."""
    characterised = model.characterise(family, folder)
    if not characterised.fits:
        return characterised, None
    solved = solve_point(characterised, problem, starts)
    if solved is None:
        return characterised, None
    point, figures, feasible = solved
    return characterised, Found(family, point, figures, feasible, characterised, problem)


def search(problem, folder=gmid.DATA, workers=WORKERS, log=print, known=None):
    """Coordinate search over CCII families from the second cut, each family solved by SLSQP.

    known maps family coordinates to earlier characterisations, which are
    solved again for this problem without characterising them twice.
    """
    known = {} if known is None else known
    solved = {}

    def visit(coordinate_sets):
        fresh = [coordinates for coordinates in coordinate_sets if tuple(coordinates.items()) not in solved]
        if not fresh:
            return
        jobs = []
        for coordinates in fresh:
            key = tuple(coordinates.items())
            jobs.append(known[key] if key in known else family_of(coordinates))
        if workers <= 1 or len(jobs) == 1:
            results = [run_job(job, problem, folder) for job in jobs]
        else:
            with ProcessPoolExecutor(max_workers=workers) as pool:
                results = list(pool.map(run_job, jobs, [problem] * len(jobs), [folder] * len(jobs)))
        for coordinates, (characterised, found) in zip(fresh, results):
            key = tuple(coordinates.items())
            known[key] = characterised
            solved[key] = found
            if characterised.error:
                state = "refused: " + characterised.error
            elif not characterised.fits:
                state = f"headroom fails by {-characterised.headroom_slack * 1000:.0f} mV"
            elif found is None:
                state = "no point"
            else:
                state = f"{'meets' if found.feasible else 'misses'} its rows, {model_summary(found, problem)}"
            log(f"  {characterised.family.label()}: {state}")

    current = dict(START)
    visit([current])
    for _ in range(MOVES):
        neighbours = []
        for axis, values in AXES.items():
            position = values.index(current[axis])
            for step in (-1, 1):
                if 0 <= position + step < len(values):
                    neighbours.append(dict(current, **{axis: values[position + step]}))
        visit(neighbours)
        best = min(neighbours + [current], key=lambda c: (rank(solved[tuple(c.items())], problem), tuple(c.items())))
        if best == current:
            break
        current = best
    else:
        log(f"  stopped after {MOVES} moves")
    ordered = sorted(solved.values(), key=lambda item: rank(item, problem))
    return [found for found in ordered if found is not None], known


def run_job(job, problem, folder=gmid.DATA, start=STARTS[0]):
    if isinstance(job, model.Family):
        return study(job, problem, folder)
    if not job.fits:
        return job, None
    solved = solve_point(job, problem, (start,))
    if solved is None:
        return job, None
    point, figures, feasible = solved
    return job, Found(job.family, point, figures, feasible, job, problem)


def model_summary(found, problem):
    area = worst(found.figures, problem.row("area"))[0]
    noise = worst(found.figures, problem.row("noise"))[0]
    return f"{area:.0f} um2, {noise:.0f} uV"


# rounding

def even(value, least=2):
    return max(least, 2 * math.ceil(value / 2 - 1e-9))


def rounded_sizes(found):
    point = found.point
    mn = even(point.output * model.REFERENCE_FINGERS)
    mnz = even(point.alpha * mn)
    return found.family.sizes(mn, mn, mnz, mnz), mnz / mn


@dataclass
class Rounded:
    family: model.Family
    point: model.Point
    sizes: dict
    counts: dict
    figures: dict
    characterised: object


def counts_for(point, alpha0, coefficient):
    unit = unit_array.unit_capacitance(point.side)
    cin_units = max(model.CIN_UNITS_MIN, round(point.cin / unit))
    cint = alpha0 * cin_units * unit / coefficient
    whole = math.floor(cint / unit + 1e-9)
    fraction = cint / unit - whole
    return {"cin_units": cin_units, "cint_units": whole, "cint_fraction": round(fraction, 4),
            "cint_slots": whole + (1 if fraction > 1e-4 else 0), "cint": cint, "unit": unit}


def evaluate_rounded(characterised, point, problem):
    alpha0 = model.circuits.port_figures(characterised.circuits["tt"]).alpha0
    counts = counts_for(point, alpha0, problem.coefficient)
    exact = replace(point, cin=counts["cin_units"] * counts["unit"])
    return corner_figures(characterised, exact, problem, counts), counts


SIDE_STEP = 0.05


def best_side(point, characterised, problem):
    """The unit side, on a 50 nm scan, that gives the least exact array for this Cin."""
    alpha0 = model.circuits.port_figures(characterised.circuits["tt"]).alpha0
    sides = np.arange(BOUNDS[6][0], BOUNDS[6][1] + 1e-9, SIDE_STEP)

    def array_of(side):
        counts = counts_for(replace(point, side=float(side)), alpha0, problem.coefficient)
        slots = 2 * (counts["cin_units"] + counts["cint_slots"]) + model.CMFB_UNITS
        return model.areas.array(slots, round(float(side), 3)).area

    return round(float(min(sides, key=lambda side: (array_of(side), side))), 3)


def round_design(found, problem, folder=gmid.DATA, log=print):
    """Whole fingers, units, switch fingers and grid; then small steps until the held rows hold again."""
    sizes, alpha = rounded_sizes(found)
    characterised = model.characterise(found.family, folder, sizes)
    if characterised.error or not characterised.fits:
        log(f"  the rounded cell fails: {characterised.error or 'headroom'}")
    point = found.point
    point = replace(point, alpha=alpha, output=1.0, switch=float(even(point.switch)),
                    tz=math.ceil(point.tz * 1e10 - 1e-6) / 1e10, buffer=math.ceil(point.buffer * 1e6 - 1e-6) * 1e-6)
    point = replace(point, side=best_side(point, characterised, problem))
    held = held_rows(problem)

    def judged(candidate):
        figures, counts = evaluate_rounded(characterised, candidate, problem)
        return figures, counts, shortfall(figures, problem, held), objective_value(figures, problem)

    figures, counts, miss, value = judged(point)
    for _ in range(REPAIRS):
        if miss <= 0:
            break
        unit = counts["unit"]
        trials = [
            replace(point, cin=(counts["cin_units"] + 1) * unit),
            replace(point, cin=max(model.CIN_UNITS_MIN, counts["cin_units"] - 1) * unit),
            replace(point, switch=point.switch + 2),
            replace(point, switch=max(2.0, point.switch - 2)),
            replace(point, buffer=point.buffer + 1e-6),
            replace(point, buffer=max(BOUNDS[5][0] * 1e-6, point.buffer - 1e-6)),
            replace(point, tz=min(model.PHASE, point.tz + 1e-10)),
            replace(point, tz=max(BOUNDS[2][0] * 1e-9, point.tz - 1e-10)),
        ]
        scored = []
        for trial in trials:
            trial_figures, trial_counts, trial_miss, trial_value = judged(trial)
            scored.append(((trial_miss, trial_value), trial, trial_figures, trial_counts))
        (new_miss, new_value), trial, trial_figures, trial_counts = min(scored, key=lambda item: item[0])
        if new_miss >= miss:
            break
        point, figures, counts, miss, value = trial, trial_figures, trial_counts, new_miss, new_value
    return Rounded(found.family, point, sizes, counts, figures, characterised), miss
