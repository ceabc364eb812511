import math
import pytest

from kelcap import ccii, cells, kit, persample, spice
from kelcap import design as designmod
from kelcap.sizing import circuit, deck, noise
from kelcap.sizing.model import LOAD, PHASE

from benchrun import ROOT, run_on_cell, run_post

TOLERANCE = 0.15


def bench_load():
    """The X load and window of the ccii_noise bench at tt, from the design file."""
    entry = designmod.load().design
    return (entry["cin_units"] * entry["unit_ff"] * 1e-15, deck.resistance(entry["switch"]["nmos"], "tt"),
            entry["tz_ns"] * 1e-9)


def half_alpha(sizes):
    """The same cell with the Z copies at half the output fingers, so alpha0 is near 0.5."""
    sizes = {name: dict(value) for name, value in sizes.items()}
    for row, (output, copy) in (("mirror_n", ("MN", "MNZ")), ("mirror_p", ("MP", "MPZ"))):
        fingers = dict(sizes[row]["fingers"])
        fingers[copy] = max(2, fingers[output] // 4 * 2)
        sizes[row] = dict(sizes[row], fingers=fingers)
    return sizes


CELLS = {"built": lambda: cells.ccii(), "half_alpha": lambda: cells.ccii(half_alpha(cells.SECOND_CUT))}
PARTS = ("sample_uv", "once_uv", "switch_uv", "x_white_uv", "flicker_uv", "output_uv")


def figures_of(counted):
    uv = persample.differential_uv
    return dict(zip(PARTS, (uv(counted.windowed), uv(counted.once), uv(counted.switch), uv(counted.x_white),
                            uv(counted.flicker), uv(counted.output))))


@pytest.fixture(scope="module", params=sorted(CELLS))
def measured(request, tmp_path_factory):
    cell = CELLS[request.param]()
    folder = tmp_path_factory.mktemp(request.param)
    run_on_cell("ccii_noise.sp", cell, folder)
    figures = run_post("ccii_noise.py", folder)
    found = circuit.characterise(cell, "tt")
    alpha0 = circuit.port_figures(found).alpha0
    cin, resistance, tz = bench_load()
    return request.param, figures, found, alpha0, (cin, resistance, tz)


def test_sizer_holds_both_counts_against_the_noise_bench(measured):
    name, figures, found, alpha0, (cin, resistance, tz) = measured
    model = figures_of(noise.counted(found, cin, resistance, tz, alpha0))
    for part in PARTS:
        assert model[part] == pytest.approx(figures[part], rel=TOLERANCE), (name, part)


def test_a_doubled_density_or_a_missing_alpha0_fails(measured):
    name, figures, found, alpha0, (cin, resistance, tz) = measured
    counted = noise.counted(found, cin, resistance, tz, alpha0)
    assert persample.differential_uv(2 * counted.once) != pytest.approx(figures["once_uv"], rel=TOLERANCE)
    assert persample.differential_uv(2 * counted.windowed) != pytest.approx(figures["sample_uv"], rel=TOLERANCE)
    if name == "half_alpha":
        assert alpha0 < 0.6
        unreferred = noise.counted(found, cin, resistance, tz, 1.0)
        assert persample.differential_uv(unreferred.windowed) != pytest.approx(figures["sample_uv"], rel=TOLERANCE)
        assert persample.differential_uv(unreferred.output) != pytest.approx(figures["output_uv"], rel=TOLERANCE)


def test_white_floor_alone_falls_short():
    # the window-weighted spectrum holds flicker and the loop's peak besides the white floor;
    # the white floor is about half of it on the first cut and 0.62 on the second
    found = circuit.characterise(cells.ccii(cells.SECOND_CUT), "tt")
    windowed = noise.counted(found, 1e-12, 400.0, 19.5e-9, 1.0).windowed
    parts, _, _ = noise.spectra(found, [10e6], 1e-12, 400.0)
    white = parts["z"].sum() * 19.5e-9 / 2 / 1e-12 ** 2
    assert 0.4 < white / windowed < 0.75


def test_ktc_of_both_halves_by_hand():
    # 1 pF at 27 C: kT/C = 1.380649e-23 * 300.15 / 1e-12 = 4.1440e-9 V^2 a half, times two halves
    assert noise.total_noise(1e-12, 0.0, 300.15) == pytest.approx(91.04e-6, rel=1e-3)
    assert noise.total_noise(1e-12, 0.0, 300.15) != pytest.approx(64.37e-6, rel=0.05)


def test_windowed_and_direct_parts_refer_through_alpha0():
    found = circuit.characterise(cells.ccii(), "tt")
    half = noise.counted(found, 2e-12, 300.0, 12e-9, 0.5)
    whole = noise.counted(found, 2e-12, 300.0, 12e-9, 1.0)
    assert half.windowed == pytest.approx(4 * whole.windowed, rel=1e-9)
    assert half.output == pytest.approx(4 * whole.output, rel=1e-9)
    assert half.switch == pytest.approx(whole.switch, rel=1e-9)


def test_coarse_spectrum_agrees_with_the_fine_grid():
    found = circuit.characterise(cells.ccii(), "tt")
    once = noise.counted(found, 2e-12, 300.0, 12e-9, 0.75)
    exact = noise.counted(found, 2e-12, 300.0, 12e-9, 0.75, solved_points=None)
    for part in ("windowed", "switch", "x_loop", "flicker", "output"):
        assert getattr(once, part) == pytest.approx(getattr(exact, part), rel=0.01), part


@pytest.mark.parametrize("cin, alpha0", [(0.0, 1.0), (1e-12, 0.0), (-1e-12, 1.0)])
def test_bad_inputs_fail(cin, alpha0):
    found = circuit.characterise(cells.ccii(), "tt")
    with pytest.raises(ValueError):
        noise.counted(found, cin, 300.0, 12e-9, alpha0)
    with pytest.raises(ValueError):
        noise.total_noise(cin if cin <= 0 else -cin, 0.0, 300.0)


def test_total_adds_ktc_and_the_ccii_in_both_halves():
    ktc = 1.380649e-23 * 300.15 / 1e-12
    assert noise.total_noise(1e-12, 3 * ktc, 300.15) == pytest.approx(math.sqrt(8 * ktc), rel=1e-9)


def test_port_figures_follow_the_port_equations():
    # the sizer's batched solve against kelcap.ccii's own, on the first cut at tt
    cell = cells.ccii(cells.SECOND_CUT)
    fast = circuit.port_figures(circuit.characterise(cell, "tt"))
    slow = ccii.ports(cell, "tt")
    for name in ("alpha0", "rx", "cx", "rz"):
        assert getattr(fast, name) == pytest.approx(getattr(slow, name), rel=1e-6), name


def test_bench_parameters_follow_the_design_file():
    assert (ROOT / "benches" / "design.sp").read_text() == deck.text(designmod.load())


def test_bench_parameters_carry_the_sizers_load_and_phase():
    found = {}
    for line in deck.text(designmod.load()).splitlines():
        words = line.split()
        if words[:1] == [".param"] and words[2:3] == ["="]:
            found[words[1]] = spice.value(words[3])
    assert found["cload"] == pytest.approx(LOAD, rel=1e-9)
    assert found["tphase"] == pytest.approx(PHASE, rel=1e-9)


def test_resistance_fit_passes_through_each_corner():
    values = {"tt": 138.0, "slow_hot": 163.0, "fast_cold": 99.0}
    r0, tc1, tc2 = deck.temperature_fit(values)
    for corner, value in values.items():
        warmer = kit.corner(corner).temp - 27
        assert r0 * (1 + tc1 * warmer + tc2 * warmer ** 2) == pytest.approx(value, rel=1e-9), corner
    with pytest.raises(ValueError):
        deck.temperature_fit({"fast_cold": 99.0, "ss_cold": 300.0, "tt": 138.0})
