import pytest

from kelcap import kit, spice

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


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_x_follows_y_and_gn_is_held(corner_name):
    values = operating_point(corner_name)
    assert values["v(x)"] == pytest.approx(0.6, abs=5e-3)
    assert abs(values["iz"]) < 1e-6
    assert values["gn"] == pytest.approx(values["bias"], abs=1e-3)
    # bias 10 uA, tail 20 uA, X and Z branches 20 uA each
    assert 60e-6 < values["idd"] < 90e-6
