import math
import shutil

import pytest

from kelcap import kit, persample, spice

from benchrun import run_on_stand_in, run_post

BOLTZMANN = 1.380649e-23


# loop bench: X on the capacitor of a series RLC, so every load adds damping;
# the largest load is the design's Cin, set here to 2 pF through a path of a milliohm
RING_L = 300e-9
RING_C = 2e-12
CIN = 2e-12
LOADS = {"open_pct": 0.0, "load_1p_pct": 1e-12, "load_cin_pct": CIN}


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


@pytest.mark.parametrize("zeta_open", [0.61, 0.575])
def test_loop_overshoot_of_second_order_stand_in(zeta_open, tmp_path):
    ring_r = 2 * zeta_open * math.sqrt(RING_L / RING_C)
    params = {"ring_r": ring_r, "ring_l": RING_L, "ring_c": RING_C,
              "cin": CIN, "rs": 1e-3, "rs_tc1": 0, "rs_tc2": 0}
    text, _ = run_on_stand_in("ccii_loop.sp", "ccii_second_order.spice", params, tmp_path)
    figures = spice.figures(text, [*LOADS, "overshoot_pct"])

    for name, load in LOADS.items():
        zeta = ring_r / 2 * math.sqrt((RING_C + load) / RING_L)
        assert figures[name] == pytest.approx(overshoot_pct(zeta), abs=1.0)
    assert figures["overshoot_pct"] == max(figures[name] for name in LOADS)

    # the two cases straddle the 10 % limit
    assert (figures["overshoot_pct"] <= 10) == (zeta_open > 0.6)


def test_loop_overshoot_is_read_against_the_step(tmp_path):
    # X follows half of the 5 mV step, so each overshoot reads half of the stand-in's own
    zeta_open = 0.3
    ring_r = 2 * zeta_open * math.sqrt(RING_L / RING_C)
    params = {"ring_r": ring_r, "ring_l": RING_L, "ring_c": RING_C, "gain": 0.5,
              "cin": CIN, "rs": 1e-3, "rs_tc1": 0, "rs_tc2": 0}
    text, _ = run_on_stand_in("ccii_loop.sp", "ccii_second_order.spice", params, tmp_path)
    figures = spice.figures(text, [*LOADS, "overshoot_pct"])
    for name, load in LOADS.items():
        zeta = ring_r / 2 * math.sqrt((RING_C + load) / RING_L)
        assert figures[name] == pytest.approx(overshoot_pct(zeta) / 2, abs=0.5)


# noise bench: a stand-in with known white and 1/f noise at Y and white noise into Z
RECORD = persample.RECORD_CYCLES
EULER = 0.5772156649
LINES = {"switch_uv": 30.0, "x_white_uv": 60.0, "flicker_uv": 40.0, "output_uv": 80.0}
# the switch larger than X's resistance, so one pole sets Cin's spectrum well below 5 GHz
SWITCH_R = 1000.0
X_R = 10.0
Y_CURRENT = 100e-6
COPY = 0.75
T_Z = 19.5e-9


def kt():
    return BOLTZMANN * (kit.corner("tt").temp + 273.15)


def hand(params):
    """The stand-in's figures from the plain formulas, in uV differential."""
    cin, tau = params["cin"], (params["rs"] + params["x_r"]) * params["cin"]
    coefficient = params["y_r"] ** 2 * params["y_kf"] * params["y_i"] ** 2
    halves = {
        "switch_uv": kt() / cin * params["rs"] / (params["rs"] + params["x_r"]),
        "x_white_uv": kt() * params["y_r"] / tau,
        "flicker_uv": coefficient * (math.log(RECORD * persample.PERIOD / tau) + EULER - 1.5),
        "output_uv": 4 * kt() / params["z_r"] * params["tz"] / 2 / (COPY * cin) ** 2,
    }
    figures = {name: 1e6 * math.sqrt(2 * value) for name, value in halves.items()}
    figures["white_nv"] = 1e9 * math.sqrt(4 * kt() * params["y_r"])
    figures["flicker_1hz_uv"] = 1e6 * math.sqrt(coefficient)
    return figures


def stand_in(switch, x_white, flicker, output, tz=T_Z):
    """Stand-in parameters that put each figure at the given uV."""
    cin = 2 * kt() * SWITCH_R / (SWITCH_R + X_R) / (switch * 1e-6) ** 2
    tau = (SWITCH_R + X_R) * cin
    y_r = (x_white * 1e-6) ** 2 * tau / (2 * kt())
    coefficient = (flicker * 1e-6) ** 2 / (2 * (math.log(RECORD * persample.PERIOD / tau) + EULER - 1.5))
    z_r = 2 * 4 * kt() * tz / 2 / ((COPY * cin) ** 2 * (output * 1e-6) ** 2)
    return {"cin": cin, "rs": SWITCH_R, "x_r": X_R, "tz": tz, "copy": COPY, "y_r": y_r, "y_i": Y_CURRENT,
            "y_kf": coefficient / (y_r * Y_CURRENT) ** 2, "z_r": z_r}


def run_noise(params, folder, corner="tt"):
    run_on_stand_in("ccii_noise.sp", "ccii_noise_stand_in.spice", params, folder, corner)
    return run_post("ccii_noise.py", folder)


@pytest.mark.parametrize("scale", [1.04, 0.96])
def test_noise_figures_against_the_plain_formulas(scale, tmp_path):
    params = stand_in(*(scale * LINES[name] for name in ("switch_uv", "x_white_uv", "flicker_uv", "output_uv")))
    figures = run_noise(params, tmp_path)
    expected = hand(params)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02), name
    for name, line in LINES.items():
        assert (figures[name] > line) == (scale > 1), name
    parts = ("switch_uv", "x_white_uv", "flicker_uv", "output_uv")
    assert figures["once_uv"] == pytest.approx(math.sqrt(sum(figures[name] ** 2 for name in parts)), rel=1e-3)
    # the X loop's part and the cell's part without the phase 1 path, against the hand figures
    x_loop = math.hypot(expected["x_white_uv"], expected["flicker_uv"])
    assert figures["x_loop_uv"] == pytest.approx(x_loop, rel=0.02)
    assert figures["ccii_uv"] == pytest.approx(math.hypot(x_loop, expected["output_uv"]), rel=0.02)
    assert figures["alpha_cin"] == pytest.approx(COPY, rel=1e-3)


def test_windowed_and_once_counted_differ_by_the_window(tmp_path):
    # white alone, Z's own noise negligible: the window sees Cin's voltage at both ends
    params = dict(stand_in(30.0, 60.0, 40.0, 80.0), y_kf=0.0, z_r=1e15)
    figures = run_noise(params, tmp_path)
    tau = (params["rs"] + params["x_r"]) * params["cin"]
    factor = 2 * (1 - math.exp(-params["tz"] / tau))
    assert (figures["sample_uv"] / figures["once_uv"]) ** 2 == pytest.approx(factor, rel=0.02)
    assert (figures["once_uv"] / figures["sample_uv"]) ** 2 != pytest.approx(factor, rel=0.1)
    assert figures["flicker_uv"] < 1e-3 * figures["x_white_uv"]


def test_phase1_resistance_follows_the_corner(tmp_path):
    from kelcap import design as designmod
    from kelcap.sizing import deck
    fingers = designmod.load().design["switch"]["nmos"]
    params = {name: value for name, value in stand_in(30.0, 60.0, 40.0, 80.0).items() if name != "rs"}
    for corner in ("slow_hot", "fast_cold"):
        folder = tmp_path / corner
        run_on_stand_in("ccii_noise.sp", "ccii_noise_stand_in.spice", params, folder, corner)
        written = (folder / "ccii_noise_cin.txt").read_text().split("\n")
        row = dict(zip(written[0].split(), map(float, written[1].split())))
        assert row["resistance"] == pytest.approx(deck.resistance(fingers, corner), rel=1e-3), corner
        assert row["kelvin"] == pytest.approx(kit.corner(corner).temp + 273.15), corner


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("written")
    run_noise(stand_in(30.0, 60.0, 40.0, 80.0), folder)
    return folder


@pytest.mark.parametrize("damage", ["missing", "garbled", "header", "short", "no_folder"])
def test_missing_or_garbled_noise_output_fails(damage, written, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(written, folder)
    target = folder / "ccii_noise_d_high.txt"
    lines = target.read_text().split("\n")
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
        target.write_text("\n".join(lines))
    elif damage == "header":
        lines[0] = lines[0].replace("density", "onoise")
        target.write_text("\n".join(lines))
    elif damage == "short":
        (folder / "ccii_noise_port.txt").write_text(" frequency alpha0\n")
    else:
        folder = tmp_path / "nothing"
    with pytest.raises(spice.SpiceError):
        run_post("ccii_noise.py", folder)


@pytest.mark.parametrize("damage", ["no_raw", "cut_raw", "no_netlist", "unswept_device"])
def test_missing_device_sweep_fails(damage, written, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(written, folder)
    raw = folder / "ccii_noise_devices_high.raw"
    deck = folder / "deck.sp"
    if damage == "no_raw":
        raw.unlink()
    elif damage == "cut_raw":
        raw.write_bytes(raw.read_bytes()[:-8])
    elif damage == "no_netlist":
        deck.unlink()
    else:
        # a transistor in the netlist that the sweep never saw
        text = deck.read_text().replace(".ends ccii", "xq X Y VSS VSS sg13_lv_nmos w=1u l=1u\n.ends ccii", 1)
        assert text != deck.read_text()
        deck.write_text(text)
    with pytest.raises(spice.SpiceError):
        run_post("ccii_noise.py", folder)


def test_stand_in_shares_hold_no_transistor(written):
    figures = run_post("ccii_noise.py", written)
    found = {group: figures[f"share_{group}_pct"] for group in ("pair", "mirror", "output", "z", "switches", "rest")}
    assert sum(found.values()) == pytest.approx(100, abs=1e-6)
    assert found["pair"] == found["mirror"] == found["output"] == found["z"] == 0
    assert 0 < found["switches"] < 100
