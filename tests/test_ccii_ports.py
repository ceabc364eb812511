import math

import numpy as np
import pytest

from kelcap import ccii, cells, kit, ports, spice

from benchrun import ccii_at_rest


@pytest.fixture(scope="module")
def cell():
    return cells.ccii()


@pytest.fixture(scope="module")
def bench(cell):
    return ports.bench(cell, "tt")


@pytest.fixture(scope="module")
def model(cell):
    return ccii.ports(cell, "tt").figures()


# Tolerances of the table model against the schematic bench at tt. beta0 and alpha0
# are compared by their distance from 1, which is what a wrong gm or gds moves.
# CX misses because the model holds reciprocal capacitances and leaves out the
# dummy fingers on X.
CLOSE = {"rx": 0.02, "rz": 0.02, "cz_ff": 0.05, "cy_ff": 0.05, "f_alpha_mhz": 0.1, "f_beta_mhz": 0.1}
FROM_ONE = {"beta0": 0.1, "alpha0": 0.05}
CX_TOLERANCE = 0.2


CZ_DUMMIES = ("the two-dimensional copy pairs end each row with a dummy on the Z drain, four in all, which the "
              "table model leaves out: 5.5 against 6.8 fF at tt (open:test:ccii_cz_dummies)")
MISSES = {"cz_ff": CZ_DUMMIES}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in CLOSE])
def test_port_figure_against_bench(name, model, bench):
    assert model[name] == pytest.approx(bench[name], rel=CLOSE[name])


@pytest.mark.parametrize("name", list(FROM_ONE))
def test_gain_error_against_bench(name, model, bench):
    assert 1 - model[name] == pytest.approx(1 - bench[name], rel=FROM_ONE[name])


def test_cx_against_bench(model, bench):
    assert model["cx_ff"] == pytest.approx(bench["cx_ff"], rel=CX_TOLERANCE)
    assert model["cx_ff"] < bench["cx_ff"]


def test_tolerances_catch_a_factor_of_two(model, bench):
    for name, tolerance in CLOSE.items():
        for factor in (0.5, 2.0):
            assert abs(model[name] * factor / bench[name] - 1) > tolerance, name
    for name, tolerance in FROM_ONE.items():
        for factor in (0.5, 2.0):
            assert abs((1 - model[name]) * factor / (1 - bench[name]) - 1) > tolerance, name
    assert abs(2 * model["cx_ff"] / bench["cx_ff"] - 1) > CX_TOLERANCE


# operating point against a direct op of the netlisted cell

@pytest.fixture(scope="module")
def direct_op():
    loaded = kit.load()
    probes = ["x", "ibias", "xd.ga", "xd.d2", "xd.tail", "xd.vr"]
    deck = "\n".join([
        "ccii operating point",
        spice.header(loaded, kit.corner("tt")),
        *ccii_at_rest(kit.corner("tt"), x_load=None),
        ".control", "op",
        *(f'echo "{name} = $&v({name})"' for name in probes),
        ".endc", ".end",
    ])
    return spice.figures(spice.run(deck, loaded), probes)


def test_operating_point_against_direct_op(cell, direct_op):
    nodes, devices = ccii.operating_point(cell, "tt")
    for node, probe in (("X", "x"), ("IBIAS", "ibias"), ("GA", "xd.ga"), ("D2", "xd.d2"),
                        ("TAIL", "xd.tail"), ("VR", "xd.vr")):
        assert nodes[node] == pytest.approx(direct_op[probe], abs=2e-3), node
    assert devices["MN"]["ID"] == pytest.approx(devices["MP"]["ID"], rel=1e-6)


def test_operating_point_without_tables_fails(cell, tmp_path):
    with pytest.raises(ccii.PortError, match="no table of sg13_lv_nmos"):
        ccii.operating_point(cell, "tt", folder=tmp_path)


# buffer gain at DC against a DC sweep of the same path

def test_buffer_gain_against_dc_slope(cell):
    loaded = kit.load()
    deck = "\n".join([
        "ccii as a buffer",
        spice.header(loaded, kit.corner("tt")),
        *ccii_at_rest(kit.corner("tt"), x_load=None),
        ".control",
        "dc vy 0.599 0.601 0.002",
        "let slope = (v(x)[1] - v(x)[0]) / 0.002",
        'echo "slope = $&slope"',
        ".endc", ".end",
    ])
    slope = spice.figures(spice.run(deck, loaded), ["slope"])["slope"]
    kappa, cbuf = ccii.buffer_gain(cell, "tt")
    assert 1 - kappa == pytest.approx(1 - slope, rel=0.1)
    assert cbuf == pytest.approx(ccii.ports(cell, "tt").cy, rel=1e-9)


# macromodel

def test_macromodel_at_dc_and_at_its_poles():
    model = ccii.Ports(beta0=0.99, alpha0=0.98, rx=200.0, cx=50e-15, rz=1e5, cz=10e-15, cy=20e-15,
                       f_beta=3e8, f_alpha=1e9, ry=1e6)
    dc = model.matrix(0)
    assert np.allclose(dc, [[1e-6, 0, 0], [0.99, 200.0, 0], [0, 0.98, 1e-5]])
    assert model.omega_beta == pytest.approx(1e11)
    assert abs(model.beta(1j * model.omega_beta)) == pytest.approx(0.99 / math.sqrt(2))
    assert abs(model.alpha(2j * math.pi * 1e9)) == pytest.approx(0.98 / math.sqrt(2))
    corner = model.matrix(1j / (model.rz * model.cz))
    assert abs(corner[2, 2]) == pytest.approx(math.sqrt(2) / model.rz)


def test_drawn_cell_has_no_y_conductance(cell):
    found = ccii.ports(cell, "tt")
    assert found.matrix(0)[0, 0] == 0
    assert found.matrix(0)[1, 1].real == pytest.approx(found.rx)


# the -3 dB reader

def test_first_fall_reads_between_samples():
    frequencies = np.array([1e6, 1e7, 1e8, 1e9])
    assert ccii.first_fall(frequencies, np.array([1.0, 1.0, 0.8, 0.6]), 0.7) == pytest.approx(10 ** 8.5)


def test_first_fall_takes_the_fall_after_a_peak():
    frequencies = np.array([1e6, 1e7, 1e8, 1e9])
    assert ccii.first_fall(frequencies, np.array([1.0, 1.5, 0.8, 0.6]), 0.7) == pytest.approx(10 ** 8.5)


def test_first_fall_is_the_earlier_of_two():
    # as ngspice's fall=1, a dip that recovers counts
    frequencies = np.array([1e6, 1e7, 1e8, 1e9, 1e10])
    magnitudes = np.array([1.0, 0.6, 1.5, 0.6, 0.2])
    assert ccii.first_fall(frequencies, magnitudes, 0.7) == pytest.approx(10 ** 6.75)
    assert ccii.first_fall(frequencies[2:], magnitudes[2:], 0.7) == pytest.approx(10 ** (8 + 0.8 / 0.9))


def test_response_that_never_falls_fails():
    with pytest.raises(ccii.PortError):
        ccii.first_fall(np.array([1e6, 1e7]), np.array([1.0, 0.9]), 0.5)


# cap_cmim against the kit's model at every cap corner

@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_cap_cmim_against_kit_model(corner_name):
    loaded = kit.load()
    corner = kit.corner(corner_name)
    deck = "\n".join([
        "cap_cmim", spice.header(loaded, corner),
        "vt top 0 dc 0 ac 1", "xc top 0 cap_cmim w=10u l=7u",
        ".control", "ac lin 1 1meg 1meg", "let c = imag(-i(vt)) / (2 * pi * 1e6)", 'echo "c = $&c"',
        ".endc", ".end",
    ])
    simulated = spice.figures(spice.run(deck, loaded), ["c"])["c"]
    assert ccii.cap_cmim(10, 7, corner.cap) == pytest.approx(simulated, rel=1e-3)
