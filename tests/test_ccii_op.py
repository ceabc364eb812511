import pytest

from kelcap import cells, kit, spice, stacks

from benchrun import ccii_at_rest


def operating_point(corner_name):
    loaded = kit.load()
    corner = kit.corner(corner_name)
    deck = "\n".join([
        "ccii operating point",
        spice.header(loaded, corner),
        *ccii_at_rest(corner),
        ".control",
        "op",
        "let idd = -i(vdd)",
        "let iz = i(vz)",
        "let gn = v(xd.gn)",
        "let bias = v(ibias)",
        "print v(x) idd iz gn bias",
        ".endc",
        ".end",
    ])
    return spice.figures(spice.run(deck, loaded), ["v(x)", "idd", "iz", "gn", "bias"])


# Phase 2 resets X to VCM with Cin's plate on VCM, so no phase takes this offset
# out: each transfer leaves Cin times it behind, an input offset of the same size.
X_OFFSET = ("X sits 7.2 mV above Y at slow_hot on the built cell (4.0 mV at tt), past the 5 mV allowed here, and "
            "stays in every transfer as a 7.2 mV input offset per half (open:test:ccii_x_offset)")


@pytest.mark.parametrize("corner_name", [
    "tt", pytest.param("slow_hot", marks=pytest.mark.xfail(strict=True, reason=X_OFFSET)), "fast_cold"])
def test_x_follows_y_and_gn_is_held(corner_name):
    values = operating_point(corner_name)
    assert abs(values["iz"]) < 1e-6
    assert values["gn"] == pytest.approx(values["bias"], abs=1e-3)
    assert values["v(x)"] == pytest.approx(0.6, abs=5e-3)


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_supply_is_the_quiescent_sum(corner_name):
    # bias, tail, and the X and Z branches at the cell's own finger ratios; MP and MPZ carry MN's and MNZ's
    currents = stacks.quiescent(cells.ccii())
    expected = currents["MB"] + currents["MT"] + currents["MN"] + currents["MNZ"]
    assert operating_point(corner_name)["idd"] == pytest.approx(expected, rel=0.15)
