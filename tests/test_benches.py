import math

import pytest

from kelcap import spice

from benchrun import run_on_stand_in

BOLTZMANN = 1.380649e-23


# loop bench: X on the capacitor of a series RLC, so every load adds damping
RING_L = 300e-9
RING_C = 2e-12
LOADS = {"open_pct": 0.0, "load_1p_pct": 1e-12, "load_2p_pct": 2e-12}


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


@pytest.mark.parametrize("zeta_open", [0.61, 0.575])
def test_loop_overshoot_of_second_order_stand_in(zeta_open, tmp_path):
    ring_r = 2 * zeta_open * math.sqrt(RING_L / RING_C)
    params = {"ring_r": ring_r, "ring_l": RING_L, "ring_c": RING_C}
    text, _ = run_on_stand_in("ccii_loop.sp", "ccii_second_order.spice", params, tmp_path)
    figures = spice.figures(text, [*LOADS, "overshoot_pct"])

    for name, load in LOADS.items():
        zeta = ring_r / 2 * math.sqrt((RING_C + load) / RING_L)
        assert figures[name] == pytest.approx(overshoot_pct(zeta), abs=1.0)
    assert figures["overshoot_pct"] == max(figures[name] for name in LOADS)

    # the two cases straddle the 10 % limit
    assert (figures["overshoot_pct"] <= 10) == (zeta_open > 0.6)


# noise bench: white Z current 4kT/R, windowed over T_Z and referred through Cin
T_Z = 19.5e-9
C_IN = 1e-12


def noise_figures(z_r, folder):
    text, corner = run_on_stand_in("ccii_noise.sp", "ccii_white_z.spice", {"z_r": z_r}, folder)
    density = 4 * BOLTZMANN * (corner.temp + 273.15) / z_r
    return spice.figures(text, ["white_pa", "flicker_pa", "sample_uv"]), density


def test_noise_of_white_stand_in(tmp_path):
    figures, density = noise_figures(1e3, tmp_path)
    assert figures["white_pa"] == pytest.approx(1e12 * math.sqrt(density), rel=1e-3)
    assert figures["flicker_pa"] == pytest.approx(1e12 * math.sqrt(density), rel=1e-3)

    per_half = density * T_Z / (2 * C_IN**2)
    assert figures["sample_uv"] == pytest.approx(1e6 * math.sqrt(2 * per_half), rel=0.05)


def test_noise_doubles_with_density(tmp_path):
    quiet, _ = noise_figures(1e3, tmp_path / "quiet")
    loud, _ = noise_figures(500, tmp_path / "loud")
    assert loud["sample_uv"] / quiet["sample_uv"] == pytest.approx(math.sqrt(2), rel=0.01)
