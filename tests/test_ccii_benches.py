import math

import pytest

from kelcap import spice

from benchrun import run_on_stand_in


def run_bench(name, tmp_path, **values):
    text, _ = run_on_stand_in(f"{name}.sp", "ccii_macromodel.spice", values, tmp_path)
    return spice.figures(text)


PORTS = dict(beta=0.95, alpha=0.97, rx=300, cx="80f", rz="200k", cz="20f", cy="25f",
             f_beta="900meg", f_alpha="600meg")


def test_ports_read_the_macromodel(tmp_path):
    figures = run_bench("ccii_ports", tmp_path, **PORTS)
    assert figures["beta0"] == pytest.approx(0.95, rel=1e-3)
    assert figures["alpha0"] == pytest.approx(0.97, rel=1e-3)
    assert figures["rx"] == pytest.approx(300, rel=1e-3)
    assert figures["cx_ff"] == pytest.approx(80, rel=0.01)
    assert figures["rz"] == pytest.approx(200e3, rel=0.01)
    assert figures["cz_ff"] == pytest.approx(20, rel=0.02)
    # the stand-in returns CZ to Y, and Z is held while Y is driven
    assert figures["cy_ff"] == pytest.approx(25 + 20, rel=1e-3)
    assert figures["f_beta_mhz"] == pytest.approx(900, rel=0.01)
    assert figures["f_alpha_mhz"] == pytest.approx(600, rel=0.01)


def test_ports_swapped_bandwidths(tmp_path):
    figures = run_bench("ccii_ports", tmp_path, **{**PORTS, "f_beta": "600meg", "f_alpha": "900meg"})
    assert figures["f_beta_mhz"] == pytest.approx(600, rel=0.01)
    assert figures["f_alpha_mhz"] == pytest.approx(900, rel=0.01)


def test_ports_follow_a_doubled_rx_and_a_swapped_alpha(tmp_path):
    figures = run_bench("ccii_ports", tmp_path, **{**PORTS, "rx": 600, "alpha": -0.97})
    assert figures["rx"] == pytest.approx(600, rel=1e-3)
    assert figures["alpha0"] == pytest.approx(-0.97, rel=1e-3)


def test_ports_swapped_x_and_z_capacitances(tmp_path):
    figures = run_bench("ccii_ports", tmp_path, **{**PORTS, "cx": "20f", "cz": "80f"})
    assert figures["cx_ff"] == pytest.approx(20, rel=0.01)
    assert figures["cz_ff"] == pytest.approx(80, rel=0.02)


def test_transfer_of_an_exact_copy(tmp_path):
    figures = run_bench("ccii_transfer", tmp_path, **{**PORTS, "alpha": 0.9})
    assert figures["charge_gain"] == pytest.approx(0.9, rel=2e-3)
    assert figures["error_pct"] < 0.01


def test_transfer_error_of_a_slow_x_port(tmp_path):
    # 1 pF through 400 ohm plus RX: a single pole, read 19.5 ns after the step against 50 ns
    rx = 4600
    figures = run_bench("ccii_transfer", tmp_path, **{**PORTS, "rx": rx, "cx": "1f",
                                                      "f_beta": "100g", "f_alpha": "100g"})
    tau = (400 + rx) * 1e-12
    expected = 100 * (math.exp(-19.5e-9 / tau) - math.exp(-50e-9 / tau)) / (1 - math.exp(-50e-9 / tau))
    assert figures["error_pct"] == pytest.approx(expected, rel=0.05)
    assert expected > 1


def test_ports_without_a_z_corner_fail(tmp_path):
    # no capacitance at Z: the -3 dB point does not exist and the run must fail, not print a zero
    with pytest.raises(spice.SpiceError):
        run_bench("ccii_ports", tmp_path, **{**PORTS, "cz": "1e-30"})
