import dataclasses
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from scipy.optimize import brentq

from kelcap import cells, crossings, kit, netlist, spice

from benchrun import CASES, bench_lines, run_on_cell, run_on_stand_in, run_post, title

ROOT = Path(__file__).parent.parent
VCM = 0.6
BIAS_UA = 5.0
DC_FIGURES = ("span_lo_v", "span_hi_v", "span_vpp", "gain_vcm", "gain_split_pct")
STEP_CASES = ("error_rise_pct", "error_fall_pct", "error_top_pct", "error_bottom_pct")


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    assert row["cell"] == "buffer" and row["stretch"]
    return row


def passes(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def deck_parameter(name):
    for line in (ROOT / "benches" / "design.sp").read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] == [".param"] and name in words:
            return spice.value(words[words.index(name) + 2])
    raise AssertionError(f"design.sp has no {name}")


# span bench on a cubic stand-in

def cubic(tmp_path, **params):
    text, _ = run_on_stand_in("buffer_dc.sp", "buffer_cubic.spice", params, tmp_path)
    figures = spice.figures(text, ["offset_mv", "idd_ua"])
    figures.update(run_post("buffer_dc.py", tmp_path))
    return figures


def strength_for(edge, gain=1.0):
    """Cubic strength whose local gain, gain + 3 a x^2, leaves gain by 1 % at edge volts from VCM."""
    return 0.01 * gain / (3 * edge**2)


@pytest.mark.parametrize("edge", [0.202, 0.198])
def test_the_span_edge_of_a_cubic(edge, tmp_path):
    gain = 0.98
    strength = strength_for(edge, gain)
    figures = cubic(tmp_path, gain=gain, a_lo=strength, a_hi=strength)
    assert figures["span_lo_v"] == pytest.approx(VCM - edge, abs=2e-4)
    assert figures["span_hi_v"] == pytest.approx(VCM + edge, abs=2e-4)
    assert figures["span_vpp"] == pytest.approx(4 * edge, abs=8e-4)
    assert figures["gain_vcm"] == pytest.approx(gain, rel=1e-5)
    assert passes(spec_row("buffer_span"), figures["span_vpp"]) == (edge > 0.2)


@pytest.mark.parametrize("low, high", [(0.15, 0.25), (0.25, 0.15)])
def test_the_span_takes_the_narrower_side(low, high, tmp_path):
    figures = cubic(tmp_path, a_lo=strength_for(low), a_hi=strength_for(high))
    assert figures["span_lo_v"] == pytest.approx(VCM - low, abs=2e-4)
    assert figures["span_hi_v"] == pytest.approx(VCM + high, abs=2e-4)
    assert figures["span_vpp"] == pytest.approx(4 * min(low, high), abs=8e-4)


def test_a_straight_buffer_spans_the_whole_walk(tmp_path):
    figures = cubic(tmp_path)
    # the last levels a 10 mV window fits in, at the walks' ends of 0.3 and 0.9 V
    assert figures["span_lo_v"] == pytest.approx(0.305, abs=1e-6)
    assert figures["span_hi_v"] == pytest.approx(0.895, abs=1e-6)
    assert figures["span_vpp"] == pytest.approx(1.18, abs=4e-6)
    assert figures["gain_vcm"] == pytest.approx(1, abs=1e-6)
    assert figures["gain_split_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("shift_mv", [4.9, 5.1, -4.9, -5.1])
def test_offset_keeps_its_sign_either_side_of_the_row(shift_mv, tmp_path):
    figures = cubic(tmp_path, gain=0.97, shift=shift_mv * 1e-3)
    assert figures["offset_mv"] == pytest.approx(shift_mv, abs=1e-3)
    assert passes(spec_row("buffer_offset"), figures["offset_mv"]) == (abs(shift_mv) < 5)


@pytest.mark.parametrize("current_ua", [29.9, 30.1])
def test_supply_either_side_of_the_row(current_ua, tmp_path):
    # the bench's own 5 uA bias comes from the same supply
    resistance = kit.corner("tt").vdd / ((current_ua - BIAS_UA) * 1e-6)
    figures = cubic(tmp_path, r_supply=resistance)
    assert figures["idd_ua"] == pytest.approx(current_ua, rel=1e-4)
    assert passes(spec_row("buffer_supply"), figures["idd_ua"]) == (current_ua < 30)


# span post script on missing or garbled walks

@pytest.fixture(scope="module")
def walked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("walked")
    strength = strength_for(0.2)
    run_on_stand_in("buffer_dc.sp", "buffer_cubic.spice", {"a_lo": strength, "a_hi": strength}, folder)
    return folder


def copy_of(walked, tmp_path):
    folder = tmp_path / "walks"
    shutil.copytree(walked, folder)
    return folder


def rewrite(path, change):
    lines = path.read_text().split("\n")
    path.write_text("\n".join(change(lines)))


def test_signoff_dir_is_read(walked):
    script = ROOT / "benches" / "buffer_dc.py"
    env = {**os.environ, "SIGNOFF_DIR": str(walked), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert spice.figures(done.stdout, DC_FIGURES)["span_vpp"] == pytest.approx(0.8, abs=8e-4)


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "buffer_dc.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("walk, change, message", [
    ("down", None, "missing"),
    ("up", lambda lines: [lines[0].replace("walk_out", "out")] + lines[1:], "columns"),
    ("down", lambda lines: lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:], "could not convert"),
    ("up", lambda lines: lines[:40] + [" ".join(lines[40].split()[:3])] + lines[41:], "rows of other lengths"),
    ("down", lambda lines: lines[:1], "no rows"),
    ("up", lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[1], "nan")] + lines[41:],
     "not numbers"),
    ("down", lambda lines: lines[:1] + lines[1:][::-1], "time does not rise"),
    ("up", lambda lines: [line for line in lines if not line.strip() or line.startswith(" time")
                          or float(line.split()[1]) < 0.602], "does not pass VCM"),
])
def test_a_missing_or_garbled_walk_fails(walk, change, message, walked, tmp_path):
    folder = copy_of(walked, tmp_path)
    path = folder / f"buffer_dc_{walk}.txt"
    if change is None:
        path.unlink()
    else:
        rewrite(path, change)
    with pytest.raises(spice.SpiceError, match=message):
        run_post("buffer_dc.py", folder)


def test_walks_swapped_fail(walked, tmp_path):
    folder = copy_of(walked, tmp_path)
    down, up = folder / "buffer_dc_down.txt", folder / "buffer_dc_up.txt"
    text = down.read_text()
    down.write_text(up.read_text())
    up.write_text(text)
    with pytest.raises(spice.SpiceError, match="does not end walking"):
        run_post("buffer_dc.py", folder)


def test_walks_at_other_levels_of_vcm_fail(walked, tmp_path):
    folder = copy_of(walked, tmp_path)

    def moved(lines):
        return [lines[0]] + [" ".join([*line.split()[:3], "6.1e-01"]) for line in lines[1:] if line.strip()]
    rewrite(folder / "buffer_dc_up.txt", moved)
    with pytest.raises(spice.SpiceError, match="VCM of"):
        run_post("buffer_dc.py", folder)


def test_a_coarse_walk_fails(walked, tmp_path):
    folder = copy_of(walked, tmp_path)
    rewrite(folder / "buffer_dc_down.txt", lambda lines: lines[:1] + lines[1::40])
    with pytest.raises(spice.SpiceError, match="fewer than"):
        run_post("buffer_dc.py", folder)


# step bench on a single-pole stand-in

TPHASE = 19.5e-9
EDGE = 0.2e-9


def hand_error_pct(tau):
    """A single pole after an input ramp of one edge, read one phase after the ramp starts."""
    return 100 * tau / EDGE * math.expm1(EDGE / tau) * math.exp(-TPHASE / tau)


def tau_for(error_pct):
    return brentq(lambda tau: hand_error_pct(tau) - error_pct, 0.5e-9, 10e-9, xtol=1e-16)


def single_pole(tmp_path, tau_rise, tau_fall):
    text, _ = run_on_stand_in("buffer_step.sp", "buffer_single_pole.spice",
                              {"tau_rise": tau_rise, "tau_fall": tau_fall}, tmp_path)
    return spice.figures(text, [*STEP_CASES, "settle_error_pct"])


def test_the_bench_uses_the_sizers_phase_and_load():
    assert deck_parameter("tphase") == pytest.approx(TPHASE)
    assert "{tphase}" in "".join(bench_lines("buffer_step.sp"))
    assert "{cload}" in "".join(bench_lines("buffer_step.sp"))


@pytest.mark.parametrize("error_pct", [0.099, 0.101])
def test_settling_either_side_of_the_row(error_pct, tmp_path):
    tau = tau_for(error_pct)
    figures = single_pole(tmp_path, tau, tau)
    for name in STEP_CASES:
        assert figures[name] == pytest.approx(error_pct, rel=2e-3), name
    assert passes(spec_row("buffer_settling"), figures["settle_error_pct"]) == (error_pct < 0.1)


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_the_worst_step_is_the_slower_direction(slow, tmp_path):
    taus = {"rise": tau_for(0.1), "fall": tau_for(0.1)}
    taus[slow] = tau_for(0.5)
    figures = single_pole(tmp_path, taus["rise"], taus["fall"])
    upward, downward = hand_error_pct(taus["rise"]), hand_error_pct(taus["fall"])
    for name, expected in (("error_rise_pct", upward), ("error_top_pct", upward),
                           ("error_fall_pct", downward), ("error_bottom_pct", downward)):
        assert figures[name] == pytest.approx(expected, rel=2e-3), name
    assert figures["settle_error_pct"] == pytest.approx(0.5, rel=2e-3)


def test_the_step_bench_without_a_cell_fails(tmp_path):
    loaded = kit.load()
    deck = "\n".join([title("buffer_step.sp"), spice.header(loaded, kit.corner("tt")),
                      *bench_lines("buffer_step.sp")])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, loaded, folder=tmp_path)


@pytest.mark.parametrize("bench", ["buffer_step.sp", "buffer_dc.sp"])
def test_a_cell_with_a_port_missing_fails(bench, tmp_path):
    cell = cells.buffer()
    short = dataclasses.replace(cell, ports=cell.ports[:-1])
    with pytest.raises(spice.SpiceError):
        run_on_cell(bench, short, tmp_path)


# the span bench on the schematic, at the bench's rate and at half of it

@pytest.fixture(scope="module")
def schematic_walks(tmp_path_factory):
    found = {}
    for name, rate in (("bench", None), ("half", 12.5e3)):
        folder = tmp_path_factory.mktemp(f"buffer_dc_{name}")
        figures = run_on_cell("buffer_dc.sp", cells.buffer(), folder, {"rate": rate} if rate else None)
        figures.update(run_post("buffer_dc.py", folder))
        found[name] = figures
    return found


def test_the_ramp_rate_does_not_move_the_span(schematic_walks):
    bench, half = schematic_walks["bench"], schematic_walks["half"]
    assert bench["gain_vcm"] == pytest.approx(half["gain_vcm"], abs=1e-5)
    for name in ("span_lo_v", "span_hi_v"):
        assert bench[name] == pytest.approx(half[name], abs=1e-3), name
    # the two walks pass VCM with opposite lags and still read one gain there
    assert abs(bench["gain_split_pct"]) < 0.01


# crossing runner

def stand_in_netlists(tmp_path, stand_in):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(CASES / stand_in, folder / "buffer.spice")
    return folder


def test_crossings_run_a_bench_and_its_post_script(tmp_path):
    folder = stand_in_netlists(tmp_path, "buffer_cubic.spice")
    figures = crossings.run("buffer_dc", "tt_low", netlists=folder, runs=tmp_path / "runs")
    # straight stand-in: the walks' ends, and the bias with 1.08 V across 100 kohm
    assert figures["span_vpp"] == pytest.approx(1.18, abs=4e-6)
    assert figures["idd_ua"] == pytest.approx(BIAS_UA + 10.8, rel=1e-4)
    deck = (tmp_path / "runs" / "buffer_dc" / "tt_low" / "deck.sp").read_text()
    assert deck.splitlines()[0] == title("buffer_dc.sp")
    assert ".param vdd=1.08" in deck and ".include" not in deck


def test_crossings_read_each_step_figure(tmp_path):
    folder = stand_in_netlists(tmp_path, "buffer_single_pole.spice")
    figures = crossings.run("buffer_step", "ss_cold", netlists=folder, runs=tmp_path / "runs")
    for name in STEP_CASES:
        assert figures[name] == pytest.approx(hand_error_pct(2e-9), rel=0.01), name


def test_crossings_without_the_bench_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no bench"):
        crossings.run("buffer_nothing", "tt_low", runs=tmp_path)
    assert crossings.main(["buffer_nothing"]) == 2


def test_crossings_without_the_cells_netlist_fail(tmp_path):
    empty = tmp_path / "netlists"
    empty.mkdir()
    with pytest.raises(crossings.CrossingError, match="instantiates buffer"):
        crossings.run("buffer_step", "tt_low", netlists=empty, runs=tmp_path / "runs")


def test_crossings_refuse_an_unknown_crossing():
    assert crossings.main(["buffer_step", "--crossings", "nokit_cold"]) == 2


def test_crossings_find_the_cells_a_deck_needs():
    lines = [
        "* xcomment a b ccii",
        "xa in out p1 ibias vdd vss buffer",
        "xb a b",
        "+ ck vdd vss tgate",
        "xm d g s b sg13_lv_nmos w=1u l=0.13u",
        ".subckt local a b",
        "xc a b cap_cmim w=5u l=5u",
        ".ends local",
        "xl a b local",
        ".control",
        "let x = 1",
        ".endc",
    ]
    assert crossings.subcircuits_used(lines) == {"buffer", "tgate"}
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.subcircuits_used(["xa buffer"])


def test_a_cells_own_cells_are_read(tmp_path):
    (tmp_path / "outer.spice").write_text(".subckt outer a b\nxi a b inner\n.ends outer\n")
    (tmp_path / "inner.spice").write_text(".subckt inner a b\nr1 a b 1k\n.ends inner\n")
    texts = crossings.cell_netlists(["x1 a b outer"], tmp_path)
    assert [text.split()[1] for text in texts] == ["inner", "outer"]
    (tmp_path / "inner.spice").unlink()
    with pytest.raises(crossings.CrossingError, match="instantiates inner"):
        crossings.cell_netlists(["x1 a b outer"], tmp_path)


def test_the_table_shows_a_failed_crossing():
    text = crossings.table({"ss_cold": {"span_vpp": 0.41834}, "tt_low": crossings.CrossingError("no")})
    header, row = text.splitlines()
    assert header.split() == ["figure", "ss_cold", "tt_low"]
    assert row.split() == ["span_vpp", "0.41834", "failed"]


def test_the_netlist_of_the_cell_is_what_the_runner_reads(tmp_path):
    path = netlist.write(cells.buffer(), tmp_path)
    assert crossings.cell_netlists(["x1 in out p1 ibias vdd vss buffer"], tmp_path) == [path.read_text()]
