import copy
import csv
import math
from collections import Counter
from pathlib import Path

import pytest

from kelcap import cells, design, fingers, kit, layout, netlist
from kelcap.sizing import circuit, deck, model, optimise, rows as rowmod, settling

from benchrun import run_on_cell
from kelcap.sizing.__main__ import largest, problem_for

CASES = Path(__file__).parent / "cases" / "sizing"
ROOT = Path(__file__).parent.parent


# rows and budgets

@pytest.fixture(scope="module")
def rows():
    return rowmod.load()


def test_rows_come_from_the_limits_file(rows):
    found = {row.name: row for row in rows}
    assert found["noise"].limit == 150 and found["noise"].budget == 130
    assert found["gain"].limit == 40 and not found["gain"].upper
    assert found["area"].budget == pytest.approx(25000 / 1.05)
    assert found["supply_current"].budget == 260
    assert "gain_stretch" not in found


def inside(rows):
    """Every figure a tenth inside its budget."""
    return {row.figure: row.budget * (0.9 if row.upper else 1.1) for row in rows}


def test_a_design_one_percent_past_each_limit_is_refused(rows):
    for row in rows:
        figures = inside(rows)
        figures[row.figure] = row.limit * (1.01 if row.upper else 0.99)
        assert rowmod.misses(rows, figures) == [row], row.name


def test_a_design_just_inside_every_budget_passes(rows):
    figures = {row.figure: row.budget * (0.999 if row.upper else 1.001) for row in rows}
    assert rowmod.misses(rows, figures) == []
    # between the budget and the limit still misses the budget
    figures["noise_uv"] = 140
    assert [row.name for row in rowmod.misses(rows, figures)] == ["noise"]


def test_misses_come_worst_first_in_both_orders(rows):
    figures = inside(rows)
    figures["noise_uv"], figures["idd_ua"] = 200, 270
    first = [row.name for row in rowmod.misses(rows, figures)]
    assert first == ["noise", "supply_current"]
    figures["noise_uv"], figures["idd_ua"] = 135, 400
    assert [row.name for row in rowmod.misses(rows, figures)] == ["supply_current", "noise"]


def test_a_missing_figure_fails(rows):
    figures = inside(rows)
    del figures["area_um2"]
    with pytest.raises(rowmod.RowError, match="area"):
        rowmod.misses(rows, figures)


@pytest.mark.parametrize("name, message", [
    ("limits_no_noise.toml", "no binding row"),
    ("limits_two_bounds.toml", "one numeric min or max"),
    ("design_garbled.toml", "no valid TOML"),
    ("nothing_here.toml", "no limits file"),
])
def test_bad_limits_files_fail(name, message):
    with pytest.raises(rowmod.RowError, match=message):
        rowmod.load(CASES / name)


# worst corner

def figures_of(values):
    return {corner: model.Figures(corner, {"noise_uv": value, "gain_db": 100 - value, "settle_pct": value / 1000})
            for corner, value in values.items()}


@pytest.mark.parametrize("order", [(120.0, 140.0, 130.0, 1.0), (140.0, 120.0, 130.0, 1.0)])
def test_worst_corner_in_both_orders(rows, order):
    figures = figures_of(dict(zip(model.SETTLING_CORNERS, order)))
    noise = next(row for row in rows if row.name == "noise")
    gain = next(row for row in rows if row.name == "gain")
    value, corner = optimise.worst(figures, noise)
    assert value == 140.0 and corner == model.SETTLING_CORNERS[order.index(140.0)]
    # the lower limit picks the least gain, which sits at the same corner
    value, corner = optimise.worst(figures, gain)
    assert value == 100 - 140.0


def test_settling_is_held_at_ss_cold_too(rows):
    figures = figures_of(dict(zip(model.SETTLING_CORNERS, (10.0, 10.0, 10.0, 500.0))))
    settle = next(row for row in rows if row.name == "settling")
    noise = next(row for row in rows if row.name == "noise")
    assert optimise.worst(figures, settle) == (0.5, "ss_cold")
    assert optimise.worst(figures, noise) == (10.0, "tt")


# design file

def test_the_committed_design_file_reads():
    found = design.load()
    assert found.built in found.designs
    design.check_ccii(found.ccii, "committed")


def test_the_cell_is_built_from_the_design_file():
    sizes = design.load().ccii
    cell = cells.ccii()
    for group in cell.groups:
        assert group.length == sizes[group.name]["length"]
        for mos in group.devices:
            assert mos.fingers == sizes[group.name]["fingers"][mos.name]
    expected = Counter()
    for group in cell.groups:
        for mos in group.devices:
            expected[group.device, group.finger_w, sizes[group.name]["length"]] += sizes[group.name]["fingers"][mos.name]
    # and the dummy fingers the layout places
    for placed in layout.plan(cell).rows:
        group = placed.row.group
        expected[group.device, group.finger_w, group.length] += len(placed.row.dummies())
    # and the caps at the design file's sides
    for name, (width, length) in sizes["caps"].items():
        expected[kit.CMIM, width, length] += 1
    assert fingers.from_netlist(netlist.subckt(cell)) == expected


def test_a_written_design_reads_back(tmp_path):
    entry = {"cin_units": 4, "note": "a \"quoted\" note", "switch": {"nmos": 8, "pmos": 16},
             "ccii": copy.deepcopy(cells.SECOND_CUT), "predicted": {"tt": {"noise_uv": 1.5}}}
    path = design.write("noise", False, {"noise": entry}, tmp_path / "design.toml", ["one line"])
    found = design.load(path)
    assert found.built == "noise" and found.meets_every_row is False
    assert found.design["note"] == 'a "quoted" note'
    assert found.ccii == cells.SECOND_CUT
    assert path.read_text().startswith(f"# {design.GENERATED}")


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes["mirror_n"]["fingers"].update(MN=7), "even finger count"),
    (lambda sizes: sizes["pair"].pop("length"), "positive length"),
    (lambda sizes: sizes.pop("hold"), "no ccii.hold"),
    (lambda sizes: sizes["caps"].update(CC=[10.0]), r"\[w, l\]"),
])
def test_garbled_sizes_fail(tmp_path, change, message):
    sizes = copy.deepcopy(cells.SECOND_CUT)
    change(sizes)
    path = tmp_path / "design.toml"
    path.write_text(design.text("noise", False, {"noise": {"ccii": sizes}}))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


@pytest.mark.parametrize("name, message", [
    ("design_garbled.toml", "no valid TOML"),
    ("design_unknown_built.toml", "names no design"),
    ("nothing_here.toml", "no design file"),
])
def test_bad_design_files_fail(name, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(CASES / name)


def test_a_cell_with_a_missing_device_fails():
    sizes = copy.deepcopy(cells.SECOND_CUT)
    del sizes["mirror_p"]["fingers"]["MPZ"]
    with pytest.raises(cells.CellError, match="mirror_p"):
        cells.ccii(sizes)


# headroom from the tables against the simulated table

HOLD = ("M3 carries M2's share of the tail in the cell's op but the forced 40 uA in the table, and the "
        "second cut's tail moves with its own VDS (about 66 uA at ss, -40 C): the hold stack's slack "
        "reads 0.219 against 0.203 V at ss_cold and 0.498 against 0.511 V at ff_hot_low "
        "(open:test:headroom_hold)")


@pytest.mark.parametrize("corner", ["tt", *(pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason=HOLD))
                                          for corner in ("ss_cold", "ff_hot_low"))])
def test_table_headroom_follows_the_simulated_table(corner):
    # the simulated table holds the second cut's sizes
    with (ROOT / "doc" / "headroom.csv").open() as handle:
        simulated = {(row["stack"], row["corner"]): float(row["slack"])
                     for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                     if row["candidate"] == model.CANDIDATE}
    for row in model.headroom_rows(cells.ccii(cells.SECOND_CUT), corner):
        # the pair and hold stacks read the whole cell's op, the table forces each device alone
        tolerance = 0.001 if row.stack in ("x", "z") else 0.012
        assert row.slack == pytest.approx(simulated[row.stack, corner], abs=tolerance), (row.stack, corner)


# the design point's figures, by hand

@pytest.fixture(scope="module")
def second_cut():
    return model.characterise(model.Family())


POINT = model.Point(cin=2e-12, alpha=0.5, tz=15e-9, output=0.5, switch=16.0, buffer=20e-6, side=4.0)


@pytest.fixture(scope="module")
def figures(second_cut, rows):
    problem = problem_for(rows)
    return optimise.corner_figures(second_cut, POINT, problem)


def test_supply_adds_up_by_hand(second_cut, figures):
    tt = figures["tt"]
    tables = model.switch_tables()["tt"]
    # a half: bias diode 10, tail 80, output 10/3 and Z 5/3 uA (MB 12, 8 reference fingers
    # at half scale, alpha 0.5), the buffer and its switches
    ccii = 10e-6 + 80e-6 + 10e-6 / 3 + 5e-6 / 3
    switches = 4 * tables.unit_current * 8 + 3 * tables.small_current
    total = 2 * (ccii + 20e-6 + switches) + 10e-6 + 4 * tables.small_current
    assert tt.values["idd_ua"] == pytest.approx(total * 1e6, rel=1e-9)
    assert tt.detail["output_current"] == pytest.approx(10e-6 / 3)
    assert tt.values["ccii_ua"] == pytest.approx(ccii * 1e6, rel=1e-9)


def test_settling_is_the_read_error_and_the_sampling_left(figures):
    item = figures["slow_hot"].detail
    read = settling.read_error(model.PHASE, POINT.tz, item["r_series"], POINT.cin, item["rx"], item["cx"],
                               item["tau_buffer"], model.SLEW_RESERVE)
    assert figures["slow_hot"].values["settle_pct"] == pytest.approx(100 * read + item["sampling_pct"], rel=1e-9)
    assert item["tau_buffer"] == pytest.approx(1e-12 / (10 * 20e-6))


def test_gain_leak_by_hand(figures):
    item = figures["tt"].detail
    cint = item["alpha0"] * POINT.cin / 0.25
    leak = POINT.tz / (item["rz"] * cint) + item["cz"] / (cint + item["cz"])
    assert figures["tt"].values["gain_db"] == pytest.approx(20 * math.log10(0.25 / leak), rel=1e-9)


def test_noise_grows_with_the_window_and_falls_with_cin(second_cut, rows):
    problem = problem_for(rows)
    base = optimise.corner_figures(second_cut, POINT, problem)["tt"].values["noise_uv"]
    longer = optimise.corner_figures(second_cut, model.Point(**{**POINT.__dict__, "tz": 19e-9}), problem)
    larger = optimise.corner_figures(second_cut, model.Point(**{**POINT.__dict__, "cin": 4e-12}), problem)
    assert longer["tt"].values["noise_uv"] > base > larger["tt"].values["noise_uv"]


def test_area_holds_both_halves_and_the_ring(second_cut, figures):
    layout = figures["tt"].detail["layout"]
    unit = model.unit_array.unit_capacitance(POINT.side)
    alpha0 = figures["tt"].detail["alpha0"]
    slots = 2 * (POINT.cin / unit + alpha0 * POINT.cin / 0.25 / unit + 1) + model.CMFB_UNITS
    assert layout["slots"] == pytest.approx(slots)
    transistors = 2 * (2 * layout["ccii_um2"] + layout["switches_um2"])
    assert figures["tt"].values["area_um2"] == pytest.approx(layout["array_um2"] + model.ROUTING * transistors)


# rounding

def test_counts_round_cin_and_split_cint():
    point = model.Point(cin=1.0e-12, alpha=0.5, tz=15e-9, output=1.0, switch=8.0, buffer=20e-6, side=5.0)
    counts = optimise.counts_for(point, 0.5, 0.25)
    unit = counts["unit"]
    assert counts["cin_units"] == round(1.0e-12 / unit)
    whole = counts["cint_units"] + counts["cint_fraction"]
    assert whole * unit == pytest.approx(0.5 * counts["cin_units"] * unit / 0.25, rel=1e-3)
    assert counts["cint_slots"] == counts["cint_units"] + (counts["cint_fraction"] > 0)


def test_small_cin_keeps_four_units():
    point = model.Point(cin=0.05e-12, alpha=1.0, tz=15e-9, output=1.0, switch=8.0, buffer=20e-6, side=5.0)
    assert optimise.counts_for(point, 1.0, 0.25)["cin_units"] == model.CIN_UNITS_MIN


@pytest.mark.parametrize("value, expected", [(0.5, 2), (2.0, 2), (2.01, 4), (5.9, 6), (7.0, 8)])
def test_even_rounds_up(value, expected):
    assert optimise.even(value) == expected


# targets

def test_largest_bisects_to_the_budget():
    found = largest(lambda value: value / 1000, 1.0, 1e6, 0.5)
    assert found == pytest.approx(500, rel=1e-6)
    assert largest(lambda value: value / 1000, 600.0, 1e6, 0.5) is None
    assert largest(lambda value: value / 1000, 1.0, 400.0, 0.5) == 400.0


# the transfer model against the cell's own transfer bench

TRANSFER = ("the two-pole model leaves out the X loop's GA pole and the GN hold: on the built cell at tt the "
            "schematic ccii_transfer bench reads 0.0121 % for the 2 mV transfer at 19.5 ns where the model "
            "gives 0.0011 % (open:test:settling_model_transfer)")


@pytest.mark.xfail(strict=True, reason=TRANSFER)
def test_transfer_model_against_the_transfer_bench(tmp_path):
    # the bench's own load, the design's Cin through the phase 1 path at tt; the 2 mV transfer
    # is the small-signal one, read 19.5 ns after the step against 100 ns
    built = design.load().design
    cin = built["cin_units"] * built["unit_ff"] * 1e-15
    r_series = deck.resistance(built["switch"]["nmos"], "tt")
    measured = run_on_cell("ccii_transfer.sp", cells.ccii(), tmp_path)["error_small_pct"]
    ports = circuit.port_figures(circuit.characterise(cells.ccii(), "tt"))
    predicted = 100 * (settling.charge_error(19.5e-9, r_series, cin, ports.rx, ports.cx)
                       - settling.charge_error(100e-9, r_series, cin, ports.rx, ports.cx))
    assert predicted == pytest.approx(measured, rel=0.5)
