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


# the transfer bench's X load, set here in place of the design file's
LOAD = {"cin": 1e-12, "rs": 400, "rs_tc1": 0, "rs_tc2": 0}


def test_transfer_of_an_exact_copy(tmp_path):
    figures = run_bench("ccii_transfer", tmp_path, **{**PORTS, **LOAD, "alpha": 0.9})
    assert figures["charge_gain"] == pytest.approx(0.9, rel=2e-3)
    assert figures["charge_gain_small"] == pytest.approx(0.9, rel=2e-3)
    assert figures["error_pct"] < 0.01
    # the stand-in draws only its bias current, 10 uA through its 10 kohm bias resistor
    assert figures["idd_ua"] == pytest.approx(10, rel=1e-3)


def test_transfer_error_of_a_slow_x_port(tmp_path):
    # 1 pF through 400 ohm plus RX: a single pole, read 19.5 ns after the step against 100 ns
    rx = 4600
    figures = run_bench("ccii_transfer", tmp_path, **{**PORTS, **LOAD, "rx": rx, "cx": "1f",
                                                      "f_beta": "100g", "f_alpha": "100g"})
    tau = (400 + rx) * 1e-12
    expected = 100 * (math.exp(-19.5e-9 / tau) - math.exp(-100e-9 / tau)) / (1 - math.exp(-100e-9 / tau))
    assert figures["error_large_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["error_small_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["error_pct"] == max(figures["error_large_pct"], figures["error_small_pct"])
    assert expected > 1


# a stand-in whose large dump slews, and one whose large dump is faster than its small one
SLEWING = {**LOAD, "g": 2e-4, "g3": 0, "lim": 5e-6}
EXPANSIVE = {**LOAD, "g": 2e-4, "g3": 0.5, "lim": 1}


@pytest.mark.parametrize("values, slower", [(SLEWING, "error_large_pct"), (EXPANSIVE, "error_small_pct")])
def test_transfer_error_is_the_worse_dump(values, slower, tmp_path):
    text, _ = run_on_stand_in("ccii_transfer.sp", "ccii_nonlinear.spice", values, tmp_path)
    figures = spice.figures(text)
    faster = ({"error_large_pct", "error_small_pct"} - {slower}).pop()
    assert figures[slower] > 2 * figures[faster]
    assert figures["error_pct"] == figures[slower]


def test_ports_without_a_z_corner_fail(tmp_path):
    # no capacitance at Z: the -3 dB point does not exist and the run must fail, not print a zero
    with pytest.raises(spice.SpiceError):
        run_bench("ccii_ports", tmp_path, **{**PORTS, "cz": "1e-30"})


# start-up bench: X follows a 1 us ramp of Y to 0.6 V through one pole, Cin on X through a milliohm
def ramp_response(t, tau, ramp=1e-6, level=0.6):
    """The pole's lag behind the ramp, decaying after the ramp ends."""
    return level * tau / ramp * (1 - math.exp(-ramp / tau)) * math.exp(-(t - ramp) / tau)


@pytest.mark.parametrize("tau", [0.6e-6, 0.7e-6])
def test_startup_reads_the_lag_at_5_us(tau, tmp_path):
    # Cin adds to the stand-in's own capacitor, so the time constant is 1 Mohm times both
    cin = 0.05e-12
    values = {"tau": tau, "cin": cin, "rs": 1e-3, "rs_tc1": 0, "rs_tc2": 0}
    text, _ = run_on_stand_in("ccii_startup.sp", "ccii_slow_x.spice", values, tmp_path)
    total = tau + 1e6 * cin
    expected = 1000 * (ramp_response(5e-6, total) - ramp_response(10e-6, total))
    figures = spice.figures(text)
    assert figures["startup_mv"] == pytest.approx(expected, rel=0.03)
    # 1 mV sits between the two time constants, 0.65 and 0.75 us in all
    assert (figures["startup_mv"] <= 1.0) == (tau < 0.65e-6)


# hold bench: a copy that falls linearly in time gives a known drop from the first to the 60th transfer
CYCLES = 60
PERIOD = 40e-9


@pytest.mark.parametrize("drift", [4e3, 4.5e3, -4.5e3])
def test_hold_reads_the_charge_drop(drift, tmp_path):
    text, _ = run_on_stand_in("ccii_hold.sp", "ccii_drifting_copy.spice", {"drift": drift, "rx": 1000}, tmp_path)
    figures = spice.figures(text)
    # each transfer lands about 1.2 ns into phase 1, which starts 20.45 ns into its cycle
    first = 20.45e-9 + 1.2e-9
    last = first + (CYCLES - 1) * PERIOD
    expected = 100 * (1 - (1 - drift * last) / (1 - drift * first))
    assert figures["charge_drop_pct"] == pytest.approx(expected, rel=0.03)
    # the stand-in draws only its bias, so the supply does not rise
    assert abs(figures["idd_rise_pct"]) < 1e-3
    # 1 % lies between the two positive drifts
    assert (figures["charge_drop_pct"] <= 1.0) == (drift < 4.2e3)
