"""The binding rows the sizer designs for: limits from the limits file, and the budgets under them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent.parent / "signoff" / "integrator.limits.toml"

# figure the sizer predicts for each binding row, and its unit
FIGURES = {
    "gain": ("gain_db", "dB"),
    "settling": ("settle_pct", "%"),
    "output_range": ("range_v", "V"),
    "coefficient": ("coefficient_pct", "%"),
    "noise": ("noise_uv", "uV"),
    "supply_current": ("idd_ua", "uA"),
    "area": ("area_um2", "um2"),
}

# Design targets inside the limits. The noise target leaves room for the
# bench's 5 % standard error at 200 cycles, the area target for the area
# model's 5 % tolerance against the drawn GDS.
BUDGETS = {
    "noise": 130.0,
    "supply_current": 260.0,
}
AREA_MODEL_TOLERANCE = 1.05

# Rows of the design itself, held beside the limits: the X loop's phase margin
# with the design's Cin on X through the phase 1 path, and the current of one
# CCII with its bias, the share the second cut gives it (doc/ccii.rst).
DESIGN_ROWS = {"loop_margin": ("margin_deg", "deg", 60.0, False), "ccii_supply": ("ccii_ua", "uA", 100.0, True)}


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    limit: float
    budget: float
    upper: bool

    def slack(self, value):
        """How far a predicted figure sits inside the budget, as a fraction of it; negative misses."""
        if self.upper:
            return (self.budget - value) / abs(self.budget)
        return (value - self.budget) / abs(self.budget)

    def meets(self, value):
        return self.slack(value) >= 0


def load(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RowError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path} is no valid TOML: {error}") from None
    found = {}
    for entry in data.get("spec", []):
        if entry.get("stretch") or entry.get("name") not in FIGURES:
            continue
        name = entry["name"]
        bounds = [key for key in ("min", "max") if key in entry]
        if len(bounds) != 1 or not isinstance(entry[bounds[0]], (int, float)):
            raise RowError(f"{path}: row {name} needs one numeric min or max")
        limit = float(entry[bounds[0]])
        upper = bounds[0] == "max"
        budget = limit / AREA_MODEL_TOLERANCE if name == "area" else BUDGETS.get(name, limit)
        if (upper and budget > limit) or (not upper and budget < limit):
            raise RowError(f"{path}: the budget of {name} lies outside its limit")
        figure, unit = FIGURES[name]
        found[name] = Row(name, figure, unit, limit, budget, upper)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RowError(f"{path}: no binding row for {', '.join(missing)}")
    design = tuple(Row(name, figure, unit, bound, bound, upper) for name, (figure, unit, bound, upper) in DESIGN_ROWS.items())
    return tuple(found[name] for name in FIGURES) + design


def misses(rows, figures):
    """Rows whose predicted figure misses its budget, worst first, from {figure: value}."""
    missed = []
    for row in rows:
        if row.figure not in figures:
            raise RowError(f"no predicted {row.figure} for the {row.name} row")
        value = figures[row.figure]
        if not row.meets(value):
            missed.append((row.slack(value), row))
    return [row for _, row in sorted(missed, key=lambda item: item[0])]
