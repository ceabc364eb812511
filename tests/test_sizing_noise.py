import math
import pytest

from kelcap import ccii, cells
from kelcap.sizing import circuit, noise

from benchrun import run_on_cell

# the ccii_noise bench's own X load and window
BENCH_CIN = 1e-12
BENCH_RS = 400.0
BENCH_TZ = 19.5e-9
TOLERANCE = 0.15


def bench(name, cell, folder):
    return run_on_cell(f"{name}.sp", cell, folder)


def half_alpha(sizes):
    """The same cell with the Z copies at half the output fingers, so alpha0 is near 0.5."""
    sizes = {name: dict(value) for name, value in sizes.items()}
    for row, (output, copy) in (("mirror_n", ("MN", "MNZ")), ("mirror_p", ("MP", "MPZ"))):
        fingers = dict(sizes[row]["fingers"])
        fingers[copy] = max(2, fingers[output] // 4 * 2)
        sizes[row] = dict(sizes[row], fingers=fingers)
    return sizes


CELLS = {"built": lambda: cells.ccii(), "half_alpha": lambda: cells.ccii(half_alpha(cells.FIRST_CUT))}


@pytest.fixture(scope="module", params=sorted(CELLS))
def measured(request, tmp_path_factory):
    cell = CELLS[request.param]()
    folder = tmp_path_factory.mktemp(request.param)
    figures = bench("ccii_noise", cell, folder)
    figures.update(bench("ccii_ports", cell, folder))
    found = circuit.characterise(cell, "tt")
    variance, _ = noise.z_charge(found, BENCH_CIN, BENCH_RS, BENCH_TZ)
    alpha0 = circuit.port_figures(found).alpha0
    return request.param, figures, variance, alpha0


def referred(variance, alpha0):
    """The Z term of the differential noise per sample, in uV."""
    return 1e6 * math.sqrt(2 * variance) / (alpha0 * BENCH_CIN)


def test_z_term_matches_the_noise_bench(measured):
    name, figures, variance, alpha0 = measured
    # the bench refers its charge through Cin alone, so its alpha0 comes from the port bench of the same cell
    from_bench = figures["sample_uv"] / figures["alpha0"]
    assert referred(variance, alpha0) == pytest.approx(from_bench, rel=TOLERANCE), name


def test_a_doubled_density_or_a_missing_alpha0_fails(measured):
    name, figures, variance, alpha0 = measured
    from_bench = figures["sample_uv"] / figures["alpha0"]
    assert referred(2 * variance, alpha0) != pytest.approx(from_bench, rel=TOLERANCE)
    if name == "half_alpha":
        assert alpha0 < 0.6
        assert referred(variance, 1.0) != pytest.approx(from_bench, rel=TOLERANCE)


def test_white_floor_alone_falls_short():
    # the first cut's window-weighted spectrum holds flicker and the loop's peak besides the white floor
    found = circuit.characterise(cells.ccii(cells.FIRST_CUT), "tt")
    variance, _ = noise.z_charge(found, BENCH_CIN, BENCH_RS, BENCH_TZ)
    spectrum, _ = noise.z_spectrum(found, [10e6], BENCH_CIN, BENCH_RS)
    white = spectrum.sum() * BENCH_TZ / 2
    assert 0.4 < white / variance < 0.6


def test_ktc_of_both_halves_by_hand():
    # 1 pF at 27 C: kT/C = 1.380649e-23 * 300.15 / 1e-12 = 4.1440e-9 V^2 a half, times two halves
    assert noise.input_noise(1e-12, 1.0, 0.0, 300.15) == pytest.approx(91.04e-6, rel=1e-3)
    assert noise.input_noise(1e-12, 1.0, 0.0, 300.15) != pytest.approx(64.37e-6, rel=0.05)


def test_z_term_refers_through_alpha0():
    half = noise.input_noise(1e-12, 0.5, 1e-30, 300.15) ** 2
    whole = noise.input_noise(1e-12, 1.0, 1e-30, 300.15) ** 2
    ktc = 2 * 1.380649e-23 * 300.15 / 1e-12
    assert (half - ktc) == pytest.approx(4 * (whole - ktc), rel=1e-9)


def test_coarse_spectrum_agrees_with_the_fine_grid():
    found = circuit.characterise(cells.ccii(), "tt")
    coarse, _ = noise.z_charge(found, 2e-12, 300.0, 12e-9)
    fine, _ = noise.z_charge(found, 2e-12, 300.0, 12e-9, solved_points=None)
    assert coarse == pytest.approx(fine, rel=0.01)


@pytest.mark.parametrize("cin, alpha0", [(0.0, 1.0), (1e-12, 0.0), (-1e-12, 1.0)])
def test_bad_inputs_fail(cin, alpha0):
    with pytest.raises(ValueError):
        noise.input_noise(cin, alpha0, 0.0, 300.0)


def test_port_figures_follow_the_port_equations():
    # the sizer's batched solve against kelcap.ccii's own, on the first cut at tt
    cell = cells.ccii(cells.FIRST_CUT)
    fast = circuit.port_figures(circuit.characterise(cell, "tt"))
    slow = ccii.ports(cell, "tt")
    for name in ("alpha0", "rx", "cx", "rz"):
        assert getattr(fast, name) == pytest.approx(getattr(slow, name), rel=1e-6), name
