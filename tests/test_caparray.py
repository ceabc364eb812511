import itertools
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

import drcrun

from kelcap import cells, design, fingers, netlist
from kelcap.ccii import cap_cmim
from kelcap.layout import LayoutError, tiler
from kelcap.layout import check as layout_check
from kelcap.sizing import area

ROOT = Path(__file__).parent.parent

# a small array of the least side the row tracks allow: three Cin units a half and five and a half of Cint
SMALL = cells.CapArray("small", ("XP", "XN", "SP", "SN", "INTP", "INTN", "VCM", "VSS"), 6.6, (
    (cells.ArrayCap("CinP", "XP", "SP", 3), cells.ArrayCap("CinN", "XN", "SN", 3)),
    (cells.ArrayCap("CintP", "INTP", "VCM", 5, 0.5), cells.ArrayCap("CintN", "INTN", "VCM", 5, 0.5)),
))


def write(array, folder, tiling=None, name=None):
    path = Path(folder) / f"{name or array.name}.gds"
    tiler.build(array, tiling).write(str(path))
    return path


def checked(array, path, name=None):
    layout, cell = layout_check.read(path, name or array.name)
    return layout_check.array_errors(layout_check.units(layout, cell), layout_check.slot_labels(layout, cell), array)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    path = write(SMALL, tmp_path_factory.mktemp("small"))
    layout, cell = layout_check.read(path, "small")
    return path, layout_check.units(layout, cell), layout_check.slot_labels(layout, cell)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    array = cells.caparray()
    folder = tmp_path_factory.mktemp("caparray")
    return array, write(array, folder), netlist.write(array, folder)


# slots

def test_small_tiling_by_hand():
    tiling = tiler.assign(SMALL)
    # Cin needs 6 slots, Cint 12: three columns, two Cin rows in the middle and two Cint rows above and below
    assert (tiling.rows, tiling.columns) == (6, 3)
    assert tiling.band_of_row == (1, 1, 0, 0, 1, 1)
    assert tiling.slots[(3, 1)] == tiler.Slot("CinP", "odd")
    assert tiling.slots[(2, 1)] == tiler.Slot("CinN", "odd")


def test_every_capacitor_turns_onto_itself():
    for array in (SMALL, cells.caparray()):
        tiling = tiler.assign(array)
        for cap in array.caps:
            whole = {slot for slot, part in tiling.slots.items() if part == tiler.Slot(cap.name, "unit")}
            assert len(whole) == cap.units - cap.units % 2
            assert {tiling.turned(slot) for slot in whole} == whole
            for kind in ("odd", "fraction"):
                special = [slot for slot, part in tiling.slots.items() if part == tiler.Slot(cap.name, kind)]
                wanted = cap.units % 2 if kind == "odd" else int(cap.fraction > 0)
                assert len(special) == wanted
                assert all(tiling.distance2(slot) <= min(map(tiling.distance2, whole)) for slot in special)


def test_halves_that_cannot_turn_onto_each_other_are_refused():
    odd = replace(SMALL, bands=((SMALL.bands[0][0], replace(SMALL.bands[0][1], units=4)), SMALL.bands[1]))
    with pytest.raises(LayoutError, match="turn onto each other"):
        tiler.assign(odd)


def test_a_fraction_too_narrow_for_the_slot_is_refused():
    # 0.15 of a 6.6 um unit is 0.96 um wide at the unit's height, below the 1.14 um MIM
    thin = replace(SMALL, bands=(SMALL.bands[0], tuple(replace(cap, fraction=0.15) for cap in SMALL.bands[1])))
    with pytest.raises(LayoutError, match="narrowest MIM"):
        tiler.assign(thin)


def test_a_shared_top_plate_is_refused():
    shared = replace(SMALL, bands=(SMALL.bands[0], tuple(replace(cap, plus="XP") for cap in SMALL.bands[1])))
    with pytest.raises(LayoutError, match="top-plate net of its own"):
        tiler.assign(shared)


def test_fraction_width_by_hand():
    # 1.5 fF/um2 6.6 w + 40 aF/um 2 (w + 6.6) = 0.5 (65.34 + 1.056) fF gives 9.98 w = 32.67, w = 3.2735 um,
    # 3.275 on the grid
    cap = SMALL.bands[1][0]
    assert tiler.fraction_width(cap, 6.6) == 3275
    assert cap_cmim(3.275, 6.6) / cap_cmim(6.6, 6.6) == pytest.approx(0.5, abs=5e-4)


def test_pitch_below_two_tracks_a_row_is_refused():
    # 6.55 + 1.20 + 0.24 = 7.99 um, one step short of the 8 um that two 2 um tracks at 2 um spaces need
    assert tiler.pitch_nm(6.56) == 8000
    tiler.assign(replace(SMALL, side=6.56))
    with pytest.raises(LayoutError, match="two TopMetal2 tracks"):
        tiler.assign(replace(SMALL, side=6.555))


def test_caparray_from_a_garbled_design_fails():
    entry = dict(design.load().design)
    for key, value in (("cin_units", 0), ("cint_units", 2.5), ("cint_fraction", 1.0), ("unit_side_um", "8")):
        with pytest.raises(cells.CellError, match=key):
            cells.caparray({**entry, key: value})
    with pytest.raises(cells.CellError, match="cin_units"):
        cells.caparray({key: value for key, value in entry.items() if key != "cin_units"})


# the check on the drawn small array

def test_small_array_passes(small):
    _, found, labels = small
    errors, figures = layout_check.array_errors(found, labels, SMALL)
    assert errors == []
    assert figures["ring_dummies"] == figures["ring_slots"] == 2 * (6 + 2) + 2 * 3
    assert (figures["cinp_units"], figures["cintp_units"]) == (3, 5)


def _moved(found, first, second):
    """The unit list with two units' places exchanged."""
    moved = list(found)
    one, other = moved[first], moved[second]
    moved[first] = replace(one, x=other.x, y=other.y)
    moved[second] = replace(other, x=one.x, y=one.y)
    return moved


def test_every_swap_of_two_capacitors_fails(small):
    _, found, labels = small
    left, bottom = min(unit.x for unit in found), min(unit.y for unit in found)
    right, top = max(unit.x for unit in found), max(unit.y for unit in found)
    inner = [index for index, unit in enumerate(found) if left < unit.x < right and bottom < unit.y < top]
    swaps = 0
    for first, second in itertools.combinations(inner, 2):
        one, other = found[first], found[second]
        if (one.top, one.bottom) == (other.top, other.bottom):
            continue
        errors, _ = layout_check.array_errors(_moved(found, first, second), labels, SMALL)
        assert errors, (one, other)
        swaps += 1
    # 6 Cin and 12 Cint slots: 3 x 3 Cin pairs, 6 x 6 Cint pairs and 6 x 12 across
    assert swaps == 9 + 36 + 72


def test_swaps_drawn_in_a_band_fail(tmp_path):
    """Swaps inside a band, drawn and read back from the GDS; a swap across bands cannot be wired."""
    tiling = tiler.assign(SMALL)
    for first, second in itertools.combinations(sorted(tiling.slots), 2):
        one, other = tiling.slots[first], tiling.slots[second]
        if one.cap == other.cap or tiling.band_of_row[first[0]] != tiling.band_of_row[second[0]]:
            continue
        slots = {**tiling.slots, first: other, second: one}
        path = write(SMALL, tmp_path, replace(tiling, slots=slots), "small")
        errors, _ = checked(SMALL, path, "small")
        assert errors, (first, second)


def test_a_swap_across_bands_cannot_be_wired():
    tiling = tiler.assign(SMALL)
    slots = {**tiling.slots, (0, 0): tiling.slots[(2, 0)], (2, 0): tiling.slots[(0, 0)]}
    with pytest.raises(LayoutError, match="outside its band"):
        tiler.build(SMALL, replace(tiling, slots=slots))


def test_unchanged_tiling_passes_when_drawn(small):
    path, _, _ = small
    assert checked(SMALL, path, "small")[0] == []


def _without(path, folder, box):
    """A copy of the small array with every shape inside box (nm) removed."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("small")
    cut = db.Region(box)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        kept = db.Region(shapes) - cut
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    out = Path(folder) / "cut.gds"
    layout.write(str(out))
    return out


def test_ring_with_one_dummy_missing_fails(small, tmp_path):
    path, found, _ = small
    pitch = tiler.pitch_nm(SMALL.side)
    # the second dummy of the bottom ring row, centred on (pitch, 0)
    half = tiler.plate_nm(SMALL.side) // 2
    errors, _ = checked(SMALL, _without(path, tmp_path, db.Box(pitch - half, -half, pitch + half, half)), "small")
    assert any("dummy ring: slot (0, 1) is empty" in error for error in errors)


@pytest.mark.parametrize("change", [1, -1])
def test_unit_count_off_by_one_fails(small, change):
    _, found, labels = small
    cap = SMALL.bands[1][0]
    wanted = replace(SMALL, bands=(SMALL.bands[0], (replace(cap, units=cap.units + change), SMALL.bands[1][1])))
    errors, _ = layout_check.array_errors(found, labels, wanted)
    assert f"CintP has 5 whole units, the design {5 + change}" in errors


def test_an_inner_unit_missing_fails(small, tmp_path):
    path, _, _ = small
    pitch = tiler.pitch_nm(SMALL.side)
    half = tiler.plate_nm(SMALL.side) // 2
    errors, _ = checked(SMALL, _without(path, tmp_path, db.Box(pitch - half, pitch - half, pitch + half, pitch + half)),
                        "small")
    assert "slot (1, 1) is empty" in errors


def test_fraction_off_its_design_fails(small):
    _, found, labels = small
    # the drawn part, 3.275 x 6.6 um, holds 0.50022 of a unit; the check allows 0.005 either way
    drawn = cap_cmim(3.275, 6.6) / cap_cmim(6.6, 6.6)

    def errors_at(fraction):
        wanted = replace(SMALL, bands=(SMALL.bands[0], tuple(replace(cap, fraction=fraction) for cap in SMALL.bands[1])))
        errors, _ = layout_check.array_errors(found, labels, wanted)
        return [error for error in errors if "fractional part" in error]

    for offset in (0.0051, -0.0051):
        assert errors_at(drawn + offset), offset
    for offset in (0.0049, -0.0049):
        assert errors_at(drawn + offset) == [], offset


def test_special_slot_farther_than_paired_units_fails(small, monkeypatch):
    _, found, labels = small
    tiling = tiler.assign(SMALL)
    odd = next(slot for slot, part in tiling.slots.items() if part == tiler.Slot("CinP", "odd"))
    corner = next(slot for slot, part in tiling.slots.items() if part == tiler.Slot("CinP", "unit"))
    far = replace(tiling, slots={**tiling.slots, odd: tiling.slots[corner], corner: tiling.slots[odd]})
    monkeypatch.setattr(layout_check.tiler, "assign", lambda array: far)
    errors, _ = layout_check.array_errors(found, labels, SMALL)
    assert any("CinP's odd slot" in error and "farther from the centre" in error for error in errors)


def test_label_off_the_assignment_fails(small):
    _, found, labels = small
    moved = [(text, x, y + tiler.pitch_nm(SMALL.side)) if text == "CinP odd" else (text, x, y)
             for text, x, y in labels]
    errors, _ = layout_check.array_errors(found, moved, SMALL)
    assert any("differ from the tiler's assignment" in error for error in errors)


def test_odd_unit_out_of_its_slot_fails(small):
    _, found, labels = small
    odd = next(index for index, unit in enumerate(found) if unit.top == "XP" and (unit.x, unit.y) ==
               next((x, y) for text, x, y in labels if text == "CinP odd"))
    other = next(index for index, unit in enumerate(found) if unit.top == "XN")
    errors, _ = layout_check.array_errors(_moved(found, odd, other), labels, SMALL)
    assert any("CinP's odd unit is not in its assigned slot" in error for error in errors)


@pytest.mark.parametrize("text, message", [
    ("CinP odd", "two odd slots"),
    ("CinP middle", "names no odd or fractional part"),
    ("nokit", "names no slot and part"),
])
def test_bad_slot_labels_fail(small, text, message):
    _, found, labels = small
    _, x, y = labels[0]
    errors, _ = layout_check.array_errors(found, [*labels, (text, x, y)], SMALL)
    assert any(message in error for error in errors)


def test_units_off_the_pitch_fail(small):
    _, found, labels = small
    moved = [replace(found[0], x=found[0].x + 5), *found[1:]]
    with pytest.raises(layout_check.CheckError, match="one pitch"):
        layout_check.array_errors(moved, labels, SMALL)


def test_missing_garbled_and_wrong_cell_fail(tmp_path, small):
    path, _, _ = small
    with pytest.raises(layout_check.CheckError, match="no layout"):
        layout_check.read(tmp_path / "none.gds", "small")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 4)
    with pytest.raises(layout_check.CheckError, match="no readable GDS"):
        layout_check.read(garbled, "small")
    with pytest.raises(layout_check.CheckError, match="no cell nokit"):
        layout_check.read(path, "nokit")


def test_command_fails_without_a_layout(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kelcap.layout.check", "caparray", "--gds", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no layout" in done.stderr
    assert "caparray_errors" not in done.stdout


# the built array

def test_built_array_passes_the_check(built):
    array, gds, _ = built
    errors, figures = checked(array, gds)
    assert errors == []
    assert figures["cinp_units"] == array.bands[0][0].units
    assert figures["inner_dummies"] == 0


def test_unit_census_of_netlist_and_layout_agree(built):
    _, gds, spice = built
    netlisted = fingers.from_netlist(spice.read_text())
    assert fingers.compare(netlisted, fingers.from_gds(gds)) == []
    assert sum(netlisted.values()) == 228


def test_unit_census_finds_a_unit_of_another_size(built, tmp_path):
    _, gds, spice = built
    text = spice.read_text().replace("w=8.300u l=8.300u", "w=8.400u l=8.300u", 1)
    assert fingers.compare(fingers.from_netlist(text), fingers.from_gds(gds)) != []


def test_drawn_outline_is_the_sizer_area_model(built):
    array, gds, _ = built
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    drawn = box.width() * box.height() / 1e6
    slots = sum(cap.units + (1 if cap.fraction > 0 else 0) for cap in array.caps)
    model = area.array(slots, array.side)
    assert drawn == pytest.approx(model.area, rel=1e-9)
    assert drawn == pytest.approx(tiler.area_um2(array), rel=1e-9)


def test_sizer_array_area_within_five_percent(built):
    """The design file's array, which also counts the CMFB's units, against the drawn array."""
    from kelcap.sizing import model
    array, gds, _ = built
    entry = design.load().design
    slots = 2 * (entry["cin_units"] + entry["cint_units"] + (1 if entry["cint_fraction"] > 0 else 0)) + model.CMFB_UNITS
    predicted = area.array(slots, entry["unit_side_um"]).area
    drawn = tiler.area_um2(array)
    print(f"model {predicted:.1f} um2 with {model.CMFB_UNITS} CMFB units, drawn {drawn:.1f} um2")
    assert abs(predicted / drawn - 1) <= 0.05


@pytest.mark.parametrize("name", sorted(design.load().designs))
def test_every_design_tiles_within_five_percent_of_the_model(name):
    """The tiler's bands may need more rows than the model's least grid; the area design's needs 1.6 % more."""
    array = cells.caparray(design.load().designs[name])
    slots = sum(cap.units + (1 if cap.fraction > 0 else 0) for cap in array.caps)
    drawn, model = tiler.area_um2(array), area.array(slots, array.side).area
    print(f"{name}: tiled {drawn:.1f} um2, model {model:.1f} um2")
    assert model <= drawn <= 1.05 * model


def test_a_side_whose_half_plate_is_off_the_grid_draws_on_it(tmp_path):
    # a 6.605 um unit has a 7.805 um plate, half of which is 3.9025 um
    odd = replace(SMALL, side=6.605)
    path = write(odd, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), box
    assert checked(odd, path)[0] == []
    for name, (deck, options) in drcrun.DECKS.items():
        assert drcrun.markers(drcrun.run(path, "small", tmp_path, name, deck, options)) == [], name


def test_small_array_is_clean_in_the_kit_decks(small, tmp_path):
    path, _, _ = small
    for name, (deck, options) in drcrun.DECKS.items():
        assert drcrun.markers(drcrun.run(path, "small", tmp_path, name, deck, options)) == [], name
