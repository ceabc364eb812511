import shutil
import zipfile
from pathlib import Path

import numpy as np
import pytest

from kelcap import cells, gmid, kit, spice

from benchrun import ccii_at_rest

CASES = Path(__file__).parent / "cases" / "gmid"
TOLERANCE = 0.02
LOW_VDS = 0.01
MARGIN = 1e-3

CELL = cells.ccii()
DEVICES = [mos.name for group in CELL.groups for mos in group.devices]
# MR and MRP sit at a few microvolts of VDS, where the drain current and
# everything that follows it are numerical noise
ZERO_VDS = ("MR", "MRP")
DRAIN_TERMS = ("ID", "GM", "GMB", "SFL")
MISSES = {
    ("MR", "CDD"): "MR sits on the VDS = 0 plane with VGS and VSB between grid points, "
                   "where the interpolated CDD misses by about 7 %",
}
PARTS = sorted({part for parts in gmid.OPVARS.values() for part in parts} | {"vgs", "vds", "vsb"})


# ngspice helpers

def source_lines(label, device, vgs, vds, vsb, gate_ac=False, drain_ac=False):
    """One device with its own sources, the source terminal on ground; PMOS biases are reversed."""
    sign = -1 if device == kit.PMOS else 1
    return [
        f"vg{label} g{label} 0 dc {sign * vgs:.9g}" + (" ac 1" if gate_ac else ""),
        f"vd{label} d{label} 0 dc {sign * vds:.9g}" + (" ac 1" if drain_ac else ""),
        f"vb{label} b{label} 0 dc {-sign * vsb:.9g}",
    ]


def instance_line(label, device, finger_w, fingers, length, drain=None):
    return (f"x{label} {drain or 'd' + label} g{label} 0 b{label} {device} "
            f"w={finger_w * fingers:.4g}u l={length:.4g}u ng={fingers}")


def operating_points(body, probes, corner_name="tt"):
    """PSP values of the probed instances after one op, by label and operating-point name."""
    loaded = kit.load()
    lets, names = [], []
    for label, instance in probes.items():
        for part in PARTS:
            name = f"{label}_{part}".lower()
            lets.append(f"let {name} = @n.{instance}[{part}]")
            names.append(name)
    deck = "\n".join([
        "device operating points",
        spice.header(loaded, kit.corner(corner_name)),
        *body,
        ".control", "option numdgt=10", "op", *lets, "print " + " ".join(names), ".endc", ".end", "",
    ])
    found = spice.figures(spice.run(deck, loaded), names)
    return {label: {part: found[f"{label}_{part}".lower()] for part in PARTS} for label in probes}


def totals(values):
    return {quantity: sum(values[part] for part in parts) for quantity, parts in gmid.OPVARS.items()}


def misses(looked_up, direct, quantities):
    return {quantity: looked_up[quantity] / direct[quantity] - 1 for quantity in quantities}


def over(found, tolerance=TOLERANCE):
    return {quantity: f"{miss:+.2%}" for quantity, miss in found.items() if abs(miss) > tolerance}


# drawn CCII at tt, Y and Z at 0.6 V, 10 uA into IBIAS

@pytest.fixture(scope="module")
def ccii_op():
    corner = kit.corner("tt")
    body = ccii_at_rest(corner)
    probes = {}
    for group in CELL.groups:
        for mos in group.devices:
            probes[mos.name] = f"xd.x{mos.name.lower()}.n{group.device}"
    return operating_points(body, probes)


def device_case(name, ccii_op):
    group, mos = CELL.device(name)
    values = ccii_op[name]
    assert (values["vds"] < LOW_VDS) == (name in ZERO_VDS), f"{name} at VDS = {values['vds']:.3g} V"
    table = gmid.for_device(group, "tt")
    return group, mos, values, table


def compared(name):
    low = name in ZERO_VDS
    return [quantity for quantity in gmid.QUANTITIES
            if not (low and quantity in DRAIN_TERMS) and (name, quantity) not in MISSES]


@pytest.mark.parametrize("name", DEVICES)
def test_point_matches_op(name, ccii_op):
    group, mos, values, table = device_case(name, ccii_op)
    point = table.point(group.length, values["vgs"], values["vds"], values["vsb"]).scaled(mos.fingers)
    found = misses(point, totals(values), compared(name))
    assert not over(found), f"{name}: {over(found)}"


@pytest.mark.parametrize("name, quantity", [
    pytest.param(name, quantity, marks=pytest.mark.xfail(strict=True, reason=reason), id=f"{name}-{quantity}")
    for (name, quantity), reason in MISSES.items()
])
def test_point_misses(name, quantity, ccii_op):
    group, mos, values, table = device_case(name, ccii_op)
    point = table.point(group.length, values["vgs"], values["vds"], values["vsb"]).scaled(mos.fingers)
    found = misses(point, totals(values), [quantity])
    assert not over(found), f"{name}: {over(found)}"


DRIVEN = [name for name in DEVICES if name not in ZERO_VDS]


@pytest.mark.parametrize("name", DRIVEN)
def test_at_current_matches_op(name, ccii_op):
    group, mos, values, table = device_case(name, ccii_op)
    direct = totals(values)
    point = table.at_current(group.length, direct["ID"] / mos.fingers, values["vds"], values["vsb"])
    found = misses(point.scaled(mos.fingers), direct, ("GM", "GDS", "CGG"))
    assert not over(found), f"{name}: {over(found)}"


@pytest.mark.parametrize("name", DRIVEN)
def test_at_gm_id_matches_op(name, ccii_op):
    group, mos, values, table = device_case(name, ccii_op)
    direct = totals(values)
    point = table.at_gm_id(group.length, direct["GM"] / direct["ID"], values["vds"], values["vsb"])
    found = misses(point.scaled(mos.fingers), direct, ("GM", "GDS", "CGG"))
    assert not over(found), f"{name}: {over(found)}"


# other finger widths

def test_finger_width_without_table_fails():
    with pytest.raises(gmid.GmidError, match="1.0 um fingers"):
        gmid.load(kit.NMOS, 1.0, "tt")
    gmid.load(kit.NMOS, 0.5, "tt")


def test_device_without_tables_fails():
    with pytest.raises(gmid.GmidError, match="sg13_hv_nmos"):
        gmid.load("sg13_hv_nmos", 0.5, "tt")


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="nocorner"):
        gmid.load(kit.NMOS, 0.5, "nocorner")


# the same total width as the drawn device, cut into fewer and wider fingers
REFINGERED = {"M1": 2, "MN": 2}


@pytest.fixture(scope="module")
def refingered(ccii_op):
    body, probes = [], {}
    for name, fingers in REFINGERED.items():
        group, mos = CELL.device(name)
        values = ccii_op[name]
        label = name.lower()
        total = group.finger_w * mos.fingers
        body += source_lines(label, group.device, values["vgs"], values["vds"], values["vsb"])
        body.append(instance_line(label, group.device, total / fingers, fingers, group.length))
        probes[name] = f"x{label}.n{group.device}"
    return operating_points(body, probes)


@pytest.mark.parametrize("name", list(REFINGERED))
def test_other_fingers_miss_the_drawn_table(name, ccii_op, refingered):
    group, mos = CELL.device(name)
    values = refingered[name]
    table = gmid.for_device(group, "tt")
    point = table.point(group.length, values["vgs"], values["vds"], values["vsb"]).scaled(mos.fingers)
    found = misses(point, totals(values), gmid.QUANTITIES)
    shown = {quantity: f"{miss:+.1%}" for quantity, miss in found.items()}
    width = group.finger_w * mos.fingers / REFINGERED[name]
    assert abs(found["ID"]) > TOLERANCE and abs(found["GM"]) > TOLERANCE, (
        f"{name} as {REFINGERED[name]} fingers of {width:g} um against the {group.finger_w} um table: {shown}"
    )


# table limits

LENGTH = 0.5
BIAS = {"VGS": 0.6, "VDS": 0.6, "VSB": 0.2}


@pytest.fixture(scope="module")
def table():
    return gmid.load(kit.NMOS, 0.5, "tt")


@pytest.mark.parametrize("axis", ["VGS", "VDS", "VSB"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_point_just_outside_an_axis_fails(table, axis, side):
    edge = table.axis(axis)[0 if side == "low" else -1]
    step = -MARGIN if side == "low" else MARGIN

    outside = dict(BIAS, **{axis: edge + step})
    with pytest.raises(gmid.GmidError, match=axis):
        table.point(LENGTH, outside["VGS"], outside["VDS"], outside["VSB"])

    inside = dict(BIAS, **{axis: edge - step})
    point = table.point(LENGTH, inside["VGS"], inside["VDS"], inside["VSB"])
    assert np.isfinite(point["GDS"]) and point["CGG"] > 0


def test_length_not_in_table_fails(table):
    with pytest.raises(gmid.GmidError, match="length 0.25 um"):
        table.point(0.25, BIAS["VGS"], BIAS["VDS"], BIAS["VSB"])
    assert table.point(0.2, BIAS["VGS"], BIAS["VDS"], BIAS["VSB"])["ID"] > 0


def test_current_outside_the_table_fails(table):
    vds, vsb = BIAS["VDS"], BIAS["VSB"]
    bottom = table.point(LENGTH, table.axis("VGS")[0], vds, vsb)["ID"]
    top = table.point(LENGTH, table.axis("VGS")[-1], vds, vsb)["ID"]

    for current in (top * (1 + MARGIN), bottom * (1 - MARGIN), 0.0, -top):
        with pytest.raises(gmid.GmidError, match="outside the table"):
            table.at_current(LENGTH, current, vds, vsb)

    for current in (top * (1 - MARGIN), bottom * (1 + MARGIN)):
        point = table.at_current(LENGTH, current, vds, vsb)
        assert point["ID"] == pytest.approx(current, rel=1e-5)


def test_gm_id_outside_the_table_fails(table):
    vds, vsb = BIAS["VDS"], BIAS["VSB"]
    grid, ratio = table.gm_id_branch(LENGTH, vds, vsb)
    peak, least = ratio[0], ratio[-1]
    assert peak > least

    for gm_id in (peak * (1 + MARGIN), least * (1 - MARGIN)):
        with pytest.raises(gmid.GmidError, match="outside the table"):
            table.at_gm_id(LENGTH, gm_id, vds, vsb)

    for gm_id in (peak * (1 - MARGIN), least * (1 + MARGIN)):
        point = table.at_gm_id(LENGTH, gm_id, vds, vsb)
        assert point["GM"] / point["ID"] == pytest.approx(gm_id, rel=1e-5)
        assert point.vgs >= grid[0]


def test_odd_or_missing_fingers_fail(table):
    point = table.point(LENGTH, BIAS["VGS"], BIAS["VDS"], BIAS["VSB"])
    for fingers in (3, 1, 0):
        with pytest.raises(gmid.GmidError, match="even finger count"):
            point.scaled(fingers)
    two, four = point.scaled(2), point.scaled(4)
    assert four["ID"] == pytest.approx(2 * two["ID"])
    assert four["CGG"] - two["CGG"] == pytest.approx(2 * point["CGG"])


# table files

def real_table():
    return gmid.read(gmid.DATA / gmid.file_name(kit.NMOS, 0.5, "tt"))


def without(name):
    def damage(data):
        del data[name]
    return damage


def short_axis(data):
    data["GDS"] = data["GDS"][:, :-1]


def one_nan(data):
    data["GDS"][3, 10, 5, 1] = np.nan


def one_nan_at_an_end(data):
    data["CDD_END"][0, 0, 0, 0] = np.nan


def falling_axis(data):
    data["VDS"] = data["VDS"][::-1].copy()


DAMAGE = {
    "no GDS": (without("GDS"), "no GDS array"),
    "no CGG_END": (without("CGG_END"), "no CGG_END array"),
    "no VSB axis": (without("VSB"), "axis VSB"),
    "no W": (without("W"), "no W"),
    "wrong shape": (short_axis, "GDS has shape"),
    "NaN": (one_nan, "not finite"),
    "NaN at an end": (one_nan_at_an_end, "not finite"),
    "falling axis": (falling_axis, "axis VDS"),
}


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no table of sg13_lv_nmos"):
        gmid.load(kit.NMOS, 0.5, "tt", folder=tmp_path)
    with pytest.raises(gmid.GmidError, match="no device table .*python3 -m kelcap.gmid"):
        gmid.read(tmp_path / "absent.npz")


def test_text_file_named_npz_fails():
    with pytest.raises(gmid.GmidError, match="cannot be read"):
        gmid.load(kit.NMOS, 0.5, "tt", folder=CASES)


def test_truncated_table_file_fails(tmp_path):
    whole = (gmid.DATA / gmid.file_name(kit.NMOS, 0.5, "tt")).read_bytes()
    (tmp_path / gmid.file_name(kit.NMOS, 0.5, "tt")).write_bytes(whole[: len(whole) // 2])
    with pytest.raises(gmid.GmidError, match="cannot be read"):
        gmid.load(kit.NMOS, 0.5, "tt", folder=tmp_path)


def test_untouched_copy_loads(tmp_path):
    gmid.save(real_table(), tmp_path / gmid.file_name(kit.NMOS, 0.5, "tt"))
    copy = gmid.load(kit.NMOS, 0.5, "tt", folder=tmp_path)
    assert copy.point(LENGTH, 0.6, 0.6, 0.2).values == gmid.load(kit.NMOS, 0.5, "tt").point(LENGTH, 0.6, 0.6, 0.2).values


@pytest.mark.parametrize("case", list(DAMAGE))
def test_incomplete_table_fails(tmp_path, case):
    damage, message = DAMAGE[case]
    data = real_table()
    damage(data)
    gmid.save(data, tmp_path / gmid.file_name(kit.NMOS, 0.5, "tt"))
    with pytest.raises(gmid.GmidError, match=message):
        gmid.load(kit.NMOS, 0.5, "tt", folder=tmp_path)


def test_save_writes_the_same_bytes(tmp_path):
    data = real_table()
    first = gmid.save(data, tmp_path / "first.npz").read_bytes()
    second = gmid.save(data, tmp_path / "second.npz").read_bytes()
    assert first == second
    # the committed table came out of the same writer
    assert first == (gmid.DATA / gmid.file_name(kit.NMOS, 0.5, "tt")).read_bytes()
    with zipfile.ZipFile(tmp_path / "first.npz") as archive:
        assert {member.date_time for member in archive.infolist()} == {(1980, 1, 1, 0, 0, 0)}

    data["GDS"][0, 0, 0, 0] *= 2
    assert gmid.save(data, tmp_path / "third.npz").read_bytes() != first


# PMOS gds floor

@pytest.fixture(scope="module")
def floor_tables():
    pmos = gmid.load(kit.PMOS, 1.0, "tt")
    return pmos, gmid.floor_partner(pmos)


def nmos_floor(pmos_point, nmos, length):
    gm_id = pmos_point["GM"] / pmos_point["ID"]
    partner = nmos.at_gm_id(length, gm_id, pmos_point.vds, pmos_point.vsb)
    assert partner["GM"] / partner["ID"] == pytest.approx(gm_id, rel=1e-5)
    return pmos_point["ID"] * partner["GDS"] / partner["ID"]


def test_floor_partner_is_the_nearest_nmos_width(floor_tables):
    assert floor_tables[1].finger_w == 0.5
    assert gmid.floor_partner(gmid.load(kit.PMOS, 0.3, "tt")).finger_w == 0.3


def test_pmos_gds_above_the_floor_is_kept(floor_tables):
    pmos, nmos = floor_tables
    point = pmos.point(0.13, 0.8, 0.3, 0.0)
    floor = nmos_floor(point, nmos, 0.13)
    assert point["GDS"] > floor * 1.1
    assert gmid.floored_gds(pmos, nmos, 0.13, point) == point["GDS"]


def test_pmos_gds_below_the_floor_is_raised(floor_tables):
    pmos, nmos = floor_tables
    point = pmos.point(0.3, 0.6, 0.6, 0.0)
    floor = nmos_floor(point, nmos, 0.3)
    assert floor > point["GDS"] * 1.1
    assert gmid.floored_gds(pmos, nmos, 0.3, point) == pytest.approx(floor, rel=1e-9)


def test_floor_needs_a_pmos_and_an_nmos(floor_tables):
    pmos, nmos = floor_tables
    point = pmos.point(0.3, 0.6, 0.6, 0.0)
    with pytest.raises(gmid.GmidError, match="PMOS and an NMOS"):
        gmid.floored_gds(nmos, pmos, 0.3, point)
    with pytest.raises(gmid.GmidError, match="PMOS and an NMOS"):
        gmid.floored_gds(pmos, pmos, 0.3, point)


# capacitances and noise against ac and noise runs, off the grid in every voltage

SMALL_SIGNAL = {
    "nmos": (kit.NMOS, 0.5, 8, 0.5),
    "pmos": (kit.PMOS, 1.0, 8, 0.3),
}
SMALL_BIAS = (0.52, 0.45, 0.1)
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def ac_capacitances():
    body, lets, names = [], [], []
    omega = 2 * np.pi * FREQUENCY
    for kind, (device, finger_w, fingers, length) in SMALL_SIGNAL.items():
        gate, drain = f"{kind}g", f"{kind}d"
        body += source_lines(gate, device, *SMALL_BIAS, gate_ac=True)
        body.append(instance_line(gate, device, finger_w, fingers, length))
        body += source_lines(drain, device, *SMALL_BIAS, drain_ac=True)
        body.append(instance_line(drain, device, finger_w, fingers, length))
        # currents into the device are the negative source currents
        lets += [
            f"let {kind}_cgg = -imag(i(vg{gate})) / {omega:.12g}",
            f"let {kind}_cgd = imag(i(vg{drain})) / {omega:.12g}",
            f"let {kind}_cdd = -imag(i(vd{drain})) / {omega:.12g}",
        ]
        names += [f"{kind}_cgg", f"{kind}_cgd", f"{kind}_cdd"]
    loaded = kit.load()
    deck = "\n".join([
        "device capacitances", spice.header(loaded, kit.corner("tt")), *body,
        ".control", "option numdgt=10", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *lets,
        "print " + " ".join(names), ".endc", ".end", "",
    ])
    return spice.figures(spice.run(deck, loaded), names)


@pytest.mark.parametrize("kind", list(SMALL_SIGNAL))
def test_capacitances_match_ac(kind, ac_capacitances):
    device, finger_w, fingers, length = SMALL_SIGNAL[kind]
    point = gmid.load(device, finger_w, "tt").point(length, *SMALL_BIAS).scaled(fingers)
    direct = {quantity: ac_capacitances[f"{kind}_{quantity.lower()}"] for quantity in ("CGG", "CGD", "CDD")}
    found = misses(point, direct, direct)
    assert not over(found), f"{kind}: {over(found)}"


NOISE_POINTS = {"low": 0, "decade": 1, "high": 9}


def drain_noise(device, finger_w, fingers, length):
    """Drain current noise in A^2/Hz at 1 Hz, 10 Hz and 1 GHz, the drain held by a source."""
    body = source_lines("m", device, *SMALL_BIAS, gate_ac=True)
    body += [
        instance_line("m", device, finger_w, fingers, length, drain="dsense"),
        "vsense dsense dm 0",
        # a noiseless transresistance of one ohm turns the drain current into the output voltage
        "hsense out 0 vsense 1",
    ]
    lets = []
    for name, index in NOISE_POINTS.items():
        lets += [f"let f_{name} = frequency[{index}]",
                 f"let s_{name} = onoise_spectrum[{index}] * onoise_spectrum[{index}]"]
    names = [f"{prefix}_{name}" for name in NOISE_POINTS for prefix in ("f", "s")]
    loaded = kit.load()
    deck = "\n".join([
        "drain current noise", spice.header(loaded, kit.corner("tt")), *body,
        ".control", "option numdgt=10", "noise v(out) vgm dec 1 1 1e9", "setplot noise1", *lets,
        "print " + " ".join(names), ".endc", ".end", "",
    ])
    return spice.figures(spice.run(deck, loaded), names)


@pytest.fixture(scope="module")
def noise_runs():
    return {kind: drain_noise(*size) for kind, size in SMALL_SIGNAL.items()}


@pytest.mark.parametrize("kind", list(SMALL_SIGNAL))
def test_noise_matches_a_noise_run(kind, noise_runs):
    device, finger_w, fingers, length = SMALL_SIGNAL[kind]
    run = noise_runs[kind]
    assert (run["f_low"], run["f_decade"], run["f_high"]) == pytest.approx((1.0, 10.0, 1e9))

    # white plus flicker falling as 1/f, solved from the 1 Hz and 1 GHz readings
    flicker = (run["s_low"] - run["s_high"]) / (1 - 1 / run["f_high"])
    white = run["s_high"] - flicker / run["f_high"]
    assert run["s_decade"] - white == pytest.approx(flicker / 10, rel=TOLERANCE)

    point = gmid.load(device, finger_w, "tt").point(length, *SMALL_BIAS).scaled(fingers)
    found = misses(point, {"STH": white, "SFL": flicker}, ("STH", "SFL"))
    assert not over(found), f"{kind}: {over(found)}"


# pygmid

def test_lookup_gives_the_grid_values(table):
    lookup = table.lookup()
    data = table.data
    for at in ((0, 0, 0, 0), (3, 12, 9, 1), (5, 20, 4, 3), (8, 24, 12, 2)):
        bias = {axis: float(data[axis][index]) for axis, index in zip(gmid.AXES, at)}
        for quantity in gmid.QUANTITIES:
            assert float(lookup.look_up(quantity, **bias)) == pytest.approx(float(data[quantity][at]), rel=1e-6)
        if at[2] > 0:
            ratio = float(data["GM"][at] / data["ID"][at])
            assert float(lookup.look_up("GM_ID", **bias)) == pytest.approx(ratio, rel=1e-6)

    line = lookup.look_up("ID", L=LENGTH, VDS=0.6, VSB=0.2)
    assert np.allclose(line, data["ID"][3, :, 9, 1], rtol=1e-6, atol=0)


# why operating points use our interpolation and not pygmid's

def test_weak_inversion_between_grid_points(table):
    vgs, vds, length = 0.275, 0.6, 0.5
    body = source_lines("w", kit.NMOS, vgs, vds, 0.0) + [instance_line("w", kit.NMOS, 0.5, 2, length)]
    direct = totals(operating_points(body, {"w": f"xw.n{kit.NMOS}"})["w"])["ID"] / 2
    ours = table.point(length, vgs, vds, 0.0)["ID"]
    linear = float(table.lookup().look_up("ID", VGS=vgs, L=length, VDS=vds, VSB=0.0))
    assert ours == pytest.approx(direct, rel=0.01)
    assert abs(linear / direct - 1) > 0.1, f"pygmid's linear look-up misses by {linear / direct - 1:+.1%}"


def test_table_under_another_name_fails(tmp_path):
    shutil.copy(gmid.DATA / gmid.file_name(kit.NMOS, 0.5, "tt"), tmp_path / gmid.file_name(kit.NMOS, 2.0, "tt"))
    with pytest.raises(gmid.GmidError, match="holds sg13_lv_nmos with 0.5 um fingers at tt"):
        gmid.load(kit.NMOS, 2.0, "tt", tmp_path)
    shutil.copy(gmid.DATA / gmid.file_name(kit.NMOS, 0.5, "tt"), tmp_path / gmid.file_name(kit.NMOS, 0.5, "slow_hot"))
    with pytest.raises(gmid.GmidError, match="at tt, not"):
        gmid.load(kit.NMOS, 0.5, "slow_hot", tmp_path)


# sweep output

WRDATA_NAMES = ["@n.xm0.nsg13_lv_nmos[ids]", "@n.xm0.nsg13_lv_nmos[gm]"]


def wrdata(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


def test_wrdata_reads_scale_and_columns(tmp_path):
    path = wrdata(tmp_path / "a.txt", ["v-sweep", *WRDATA_NAMES], [["0", "1e-6", "2e-5"], ["0.05", "2e-6", "3e-5"]])
    scale, values = gmid.read_wrdata(path, WRDATA_NAMES, 2)
    assert list(scale) == [0.0, 0.05]
    assert values[1, 1] == pytest.approx(3e-5)


@pytest.mark.parametrize("header, rows", [
    (["v-sweep", WRDATA_NAMES[1], WRDATA_NAMES[0]], [["0", "1", "2"], ["1", "1", "2"]]),
    (["v-sweep", WRDATA_NAMES[0]], [["0", "1"], ["1", "1"]]),
    (["v-sweep", *WRDATA_NAMES], [["0", "1", "2"]]),
    (["v-sweep", *WRDATA_NAMES], [["0", "1", "2"], ["1", "1.2.3", "2"]]),
    (["v-sweep", *WRDATA_NAMES], [["0", "1", "2"], ["1", "1"]]),
], ids=["swapped", "missing", "short", "garbled", "ragged"])
def test_bad_wrdata_fails(tmp_path, header, rows):
    path = wrdata(tmp_path / "a.txt", header, rows)
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(path, WRDATA_NAMES, 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_wrdata(tmp_path / "none.txt", WRDATA_NAMES, 2)
