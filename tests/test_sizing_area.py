import math
from pathlib import Path

import klayout.db as db
import pytest

import drcrun

from kelcap import cells, kit
from kelcap.layout import LayoutError, build, load
from kelcap.layout import rules
from kelcap.layout.array import PAD, metal5_space, pitch_nm, side_for, side_nm, unit_capacitance, unit_pitch
from kelcap.sizing import area

CASES = Path(__file__).parent / "cases" / "sizing"


def described(name):
    return cells.ccii() if name == "ccii" else load(CASES / f"{name}.toml")


@pytest.fixture(scope="module", params=["ccii", "area_long", "area_short", "area_bare"])
def drawn(request):
    cell = described(request.param)
    return cell, build(cell)


# whole cells and rows against the generator

def drawn_box(layout):
    box = layout.top_cell().bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def test_cell_area_matches_layout(drawn):
    cell, layout = drawn
    width, height = drawn_box(layout)
    model = area.cell_box(cell)
    print(f"{cell.name}: model {model.width:.3f} x {model.height:.3f} um = {model.area:.1f} um2, "
          f"drawn {width:.3f} x {height:.3f} um")
    assert (model.width, model.height) == pytest.approx((width, height), abs=1e-9)


def test_rows_match_drawn_cells(drawn):
    cell, _ = drawn
    for group in cell.groups:
        width, height = drawn_box(build(cells.Cell("row", (group.source,), (group,))))
        assert area.row(group) == pytest.approx((width, height), abs=1e-9), group.name


CCII_AREA = ("the second cut's CCII takes 1424 um2 with its 24-finger pair, 128-finger tail and 30-finger "
             "PMOS mirror, past the 1000 um2 the compact placement was sized for (open:test:ccii_area_target)")


@pytest.mark.xfail(strict=True, reason=CCII_AREA)
def test_ccii_within_its_target():
    assert area.cell(cells.ccii()) <= 1000


def test_garbled_row_refused():
    group = cells.ccii().groups[0]
    odd = cells.Group(group.name, group.device, group.finger_w, group.length, group.source,
                      (cells.Mos("MA", "A", "B", 3),))
    with pytest.raises(LayoutError, match="even finger count"):
        area.row(odd)


def test_garbled_cell_refused():
    cell = cells.ccii()
    thin = cells.Cap("CT", "GN", "GA", 1.0, 10.0)
    with pytest.raises(LayoutError, match="cap CT"):
        area.cell(cells.Cell(cell.name, cell.ports, cell.groups, (*cell.caps, thin)))


# unit pitch by hand

def test_pitch_set_by_metal5():
    # 5.00 MIM + 2 x 0.60 MIM.c + 0.24 Mn.e (6.20 um plates, 6.20 um run)
    assert unit_pitch(5.0) == pytest.approx(5.00 + 2 * 0.60 + 0.24)


def test_pitch_set_by_topmetal1():
    # pad 0.90 TV2.a + 2 x 0.50 TV2.c, then 1.64 TM1.b to the next pad
    assert PAD == 1900
    assert unit_pitch(1.145) == pytest.approx(0.90 + 2 * 0.50 + 1.64)


def test_pitch_limits_cross():
    assert unit_pitch(2.095) == pytest.approx(3.54)
    assert unit_pitch(2.10) == pytest.approx(3.54)
    assert unit_pitch(2.105) == pytest.approx(3.545)


def test_pitch_past_wide_metal_limit():
    # plates of exactly 10 um are not wider than Mn.f's 10 um
    assert unit_pitch(8.80) == pytest.approx(8.80 + 1.20 + 0.24)
    assert unit_pitch(8.805) == pytest.approx(8.805 + 1.20 + 0.60)


@pytest.mark.parametrize("plate, space", [(390, 210), (1000, 210), (1005, 240), (10000, 240), (10005, 600)])
def test_metal5_space_limits(plate, space):
    assert metal5_space(plate) == space


@pytest.mark.parametrize("side, message", [
    (1.14, "below the smallest"),
    (1.135, "below the smallest"),
    (75.005, "above the largest"),
    ("5", "number"),
    (math.nan, "number"),
    (True, "number"),
])
def test_bad_side_refused(side, message):
    with pytest.raises(LayoutError, match=message):
        unit_pitch(side)


def test_side_off_the_grid_gives_a_pitch_on_it():
    # 5.0012 + 1.20 + 0.24 = 6.4412, up to 6.445
    assert unit_pitch(5.0012) == pytest.approx(6.445)
    assert unit_capacitance(5.0012) == pytest.approx(1.5e-15 * 5.0012 ** 2 + 160e-18 * 5.0012)


def test_smallest_side_meets_area_rule():
    assert side_nm(1.145) == 1145
    assert 1.14 * 1.14 < rules.MIM_MIN_AREA / 1e6 <= 1.145 * 1.145


# unit capacitance and the side for a capacitance

def test_unit_capacitance_by_hand():
    # 1.5 fF/um2 x 25 um2 + 40 aF/um x 20 um, the area part scaled by the corner
    assert unit_capacitance(5.0) == pytest.approx(37.5e-15 + 0.8e-15)
    assert unit_capacitance(5.0, "bcs") == pytest.approx(0.9 * 37.5e-15 + 0.8e-15)
    assert unit_capacitance(5.0, "wcs") == pytest.approx(1.1 * 37.5e-15 + 0.8e-15)
    with pytest.raises(LayoutError, match="cap corner"):
        unit_capacitance(5.0, "nokit")


@pytest.mark.parametrize("capacitance", [3e-15, 10e-15, 38.3e-15, 100e-15, 1e-12, 5e-12])
def test_side_for_reaches_capacitance(capacitance):
    side = side_for(capacitance)
    assert side_nm(side) % rules.GRID == 0
    assert unit_capacitance(side) >= capacitance
    assert unit_capacitance(round(side - 0.005, 3)) < capacitance


def test_side_for_by_hand():
    # 1.5 s^2 + 0.16 s = 100 fF gives s = 8.1116 um, up to 8.115 on the grid
    assert side_for(100e-15) == pytest.approx(8.115)


def test_side_for_small_capacitance_is_the_smallest_unit():
    assert side_for(1e-18) == pytest.approx(1.145)


@pytest.mark.parametrize("capacitance", [0, -1e-15, math.inf, math.nan, "1p", 1e-11])
def test_bad_capacitance_refused(capacitance):
    with pytest.raises(LayoutError):
        side_for(capacitance)


# arrays

def test_array_by_hand():
    # least area is 2 x 5 (4 x 7 slots with the ring) against 28 slots for 5 x 2
    # and 30 for 3 x 4, at a pitch of 6.44 um with 6.20 um plates
    grid = area.array(10, 5.0)
    assert (grid.columns, grid.rows, grid.dummies) == (2, 5, 4 * 7 - 10)
    assert grid.pitch == pytest.approx(6.44)
    assert grid.width == pytest.approx(3 * 6.44 + 6.20)
    assert grid.height == pytest.approx(6 * 6.44 + 6.20)
    assert grid.area == pytest.approx(25.52 * 44.84)


def test_square_array_when_it_is_least():
    grid = area.array(9, 5.0)
    assert (grid.columns, grid.rows, grid.dummies) == (3, 3, 16)
    assert grid.area == pytest.approx((4 * 6.44 + 6.20) ** 2)


def test_single_unit_array():
    grid = area.array(1, 1.145)
    assert (grid.columns, grid.rows, grid.dummies) == (1, 1, 8)
    assert grid.width == pytest.approx(2 * 3.54 + 1.145 + 1.20)


@pytest.mark.parametrize("units", [0, -4, 2.5, 10.0, "10", True])
def test_bad_unit_count_refused(units):
    with pytest.raises(LayoutError, match="unit count"):
        area.array(units, 5.0)


def test_least_area_in_both_orders():
    small = area.Array(3, 4, 18, 6.44, 31.96, 38.40, 31.96 * 38.40)
    large = area.Array(1, 12, 30, 6.44, 19.08, 89.92, 19.08 * 89.92)
    assert area.least([small, large]) is small
    assert area.least([large, small]) is small


def test_equal_areas_go_to_fewer_columns():
    tall = area.Array(2, 5, 18, 6.44, 25.52, 44.84, 25.52 * 44.84)
    wide = area.Array(5, 2, 18, 6.44, 44.84, 25.52, 44.84 * 25.52)
    assert area.least([tall, wide]) is tall
    assert area.least([wide, tall]) is tall


# unit arrays at the pitch through the kit's DRC decks

OFFSET = 100000


def _trial_arrays(path):
    """Three 3 x 3 unit arrays side by side: 5 um units with TopVia2, 1.145 um units, and 1.145 um units 5 nm too close."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trial")

    layers = {name: layout.layer(*kit.LAYERS[name]) for name in ("MIM", "Metal5", "TopVia1", "TopMetal1")}
    # TopVia2 and TopMetal2 are not in kit.LAYERS
    layers["TopVia2"] = layout.layer(133, 0)
    layers["TopMetal2"] = layout.layer(134, 0)

    def shapes(name):
        return top.shapes(layers[name])

    for index, (side, tighter, upper) in enumerate([(5.0, 0, True), (1.145, 0, False), (1.145, rules.GRID, False)]):
        mim = side_nm(side)
        pitch = pitch_nm(side) - tighter
        for column in range(3):
            for row in range(3):
                x, y = index * OFFSET + column * pitch, row * pitch
                centre_x, centre_y = x + mim // 2 // rules.GRID * rules.GRID, y + mim // 2 // rules.GRID * rules.GRID
                shapes("MIM").insert(db.Box(x, y, x + mim, y + mim))
                shapes("Metal5").insert(db.Box(x, y, x + mim, y + mim).enlarged(rules.MIM_IN_M5, rules.MIM_IN_M5))
                shapes("TopMetal1").insert(db.Box(centre_x, centre_y, centre_x, centre_y).enlarged(PAD // 2, PAD // 2))
                shapes("TopVia1").insert(db.Box(centre_x, centre_y, centre_x, centre_y).enlarged(rules.TOPVIA // 2, rules.TOPVIA // 2))
                if upper:
                    shapes("TopVia2").insert(db.Box(centre_x, centre_y, centre_x, centre_y).enlarged(rules.TOPVIA2 // 2, rules.TOPVIA2 // 2))
                    shapes("TopMetal2").insert(db.Box(centre_x, centre_y, centre_x, centre_y).enlarged(1000, 1000))
    layout.write(str(path))


@pytest.fixture(scope="module")
def trial(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drc")
    gds = folder / "trial.gds"
    _trial_arrays(gds)
    markers = {}
    for name, (deck, options) in drcrun.DECKS.items():
        markers[name] = drcrun.markers(drcrun.run(gds, "trial", folder, name, deck, options), OFFSET)
    return markers


def test_arrays_at_pitch_are_clean(trial):
    for name, markers in trial.items():
        assert [marker for marker in markers if marker[1] != 2] == [], name


def test_array_one_step_tighter_fails(trial):
    assert {marker for marker in trial["main"] if marker[1] == 2} == {("TM1.b", 2)}
