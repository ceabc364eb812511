import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from kelcap import ccii, kit, spice, switches
from kelcap.sizing import settling
from kelcap.sizing.settling import SettlingError, charge_error, read_error, time_constants

CASES = Path(__file__).parent / "cases" / "sizing"

# the network of the ideal deck
RS, CIN, RX, CX = 600.0, 2e-12, 300.0, 100e-15

# switch bench
GATE = switches.Gate(1.0, 4, 8)
BENCH_RX = 300.0
# a square cap_cmim of about 1 pF
CAP_SIDE = 25.77
BENCH_CIN = ccii.cap_cmim(CAP_SIDE, CAP_SIDE)
VCM = 0.6
TAU_TOLERANCE = 0.15


def deck(name, params, header=""):
    lines = (CASES / f"settling_{name}.spice").read_text().splitlines()
    return "\n".join([
        lines[0], header.rstrip(),
        *(f".param {key}={value}" for key, value in params.items()),
        *lines[1:],
    ]) + "\n"


# charge error against ngspice on the ideal network

@pytest.fixture(scope="module")
def ideal_run():
    params = {"rs": RS, "cin": CIN, "rx": RX, "cx": CX, "early": 5e-9, "late": 10e-9, "long": 40e-9}
    text = spice.run(deck("ideal", params), kit.load())
    return spice.figures(text, ["total", "left_early", "left_late"])


@pytest.mark.parametrize("label, t", [("early", 5e-9), ("late", 10e-9)])
def test_charge_error_matches_ngspice(ideal_run, label, t):
    simulated = ideal_run[f"left_{label}"]
    model = charge_error(t, RS, CIN, RX, CX)
    print(f"charge left at {t * 1e9:g} ns: model {model:.6g}, ngspice {simulated:.6g}")
    assert model == pytest.approx(simulated, rel=0.01)

    # one pole of (Rs + RX) Cin misses by a few percent here, so C_X counts
    single = math.exp(-t / ((RS + RX) * CIN))
    assert single != pytest.approx(simulated, rel=0.01)


def test_ideal_run_delivers_the_whole_charge(ideal_run):
    assert ideal_run["total"] == pytest.approx(CIN * 1.0, rel=1e-4)


def test_charge_error_single_pole_by_hand():
    # (600 + 300) ohm x 2 pF = 1.8 ns, read at two time constants
    assert charge_error(3.6e-9, 600, 2e-12, 300, 0) == pytest.approx(math.exp(-2), rel=1e-12)
    assert charge_error(3.6e-9, 600, 2e-12, 300, 1e-21) == pytest.approx(math.exp(-2), rel=1e-6)


def test_charge_error_starts_flat_and_falls():
    assert charge_error(0, RS, CIN, RX, CX) == pytest.approx(1, abs=1e-15)
    # C_X starts empty, so no current flows through RX at first
    assert 1 - charge_error(1e-13, RS, CIN, RX, CX) < 1e-4
    times = np.linspace(0, 20e-9, 41)
    values = [charge_error(t, RS, CIN, RX, CX) for t in times]
    assert np.all(np.diff(values) < 0) and values[-1] > 0


# time constants

@pytest.mark.parametrize("r_series, cin, rx, cx", [
    (600, 2e-12, 300, 100e-15),     # Rs Cin above RX CX
    (100, 0.5e-12, 2000, 300e-15),  # RX CX above Rs Cin
    (300, 2e-12, 600, 100e-15),     # the first case with Rs and RX swapped
])
def test_time_constants_largest_first(r_series, cin, rx, cx):
    slow, fast = time_constants(r_series, cin, rx, cx)
    assert slow > fast > 0
    assert slow + fast == pytest.approx(r_series * cin + rx * cin + rx * cx, rel=1e-12)
    assert slow * fast == pytest.approx(r_series * cin * rx * cx, rel=1e-12)


def test_time_constants_without_cx():
    assert time_constants(600, 2e-12, 300, 0) == (pytest.approx(1.8e-9, rel=1e-12), 0)


# read error

def test_read_error_without_buffer_is_the_charge_error():
    for t in (0.5e-9, 5e-9, 19.5e-9):
        assert read_error(t, t, RS, CIN, RX, CX) == charge_error(t, RS, CIN, RX, CX)
        assert read_error(t, 19.5e-9, RS, CIN, RX, CX) == charge_error(t, RS, CIN, RX, CX)
        late_start = read_error(t + 1e-9, 25e-9, RS, CIN, RX, CX, t_slew=1e-9)
        assert late_start == pytest.approx(charge_error(t, RS, CIN, RX, CX), rel=1e-12)


def test_read_error_frozen_when_the_window_closes_early():
    # 1 ns of (700 + 300) ohm x 1 pF, window shut at 3 ns
    for t_read in (3e-9, 4e-9, 19.5e-9):
        assert read_error(t_read, 3e-9, 700, 1e-12, 300, 0) == pytest.approx(math.exp(-3), rel=1e-12)
        assert read_error(t_read, 3e-9, 700, 1e-12, 300, 0, t_slew=0.5e-9) == pytest.approx(
            math.exp(-2.5), rel=1e-12)
    assert read_error(2e-9, 3e-9, 700, 1e-12, 300, 0) == pytest.approx(math.exp(-2), rel=1e-12)


def test_buffer_lag_by_hand():
    # input pole 1 ns, buffer 0.5 ns, window shut at 3 ns
    frozen = math.exp(-3)
    at_close = (1.0 * math.exp(-3) - 0.5 * math.exp(-6)) / (1.0 - 0.5)
    values = {t: read_error(t * 1e-9, 3e-9, 700, 1e-12, 300, 0, tau_buffer=0.5e-9) for t in (3, 3.5, 4, 19.5)}
    assert values[3] == pytest.approx(at_close, rel=1e-12)
    assert values[4] == pytest.approx(frozen + (at_close - frozen) * math.exp(-2), rel=1e-12)
    assert values[3] > values[3.5] > values[4] > values[19.5] > frozen
    assert values[19.5] == pytest.approx(frozen, rel=1e-12)
    # the excess over the frozen error falls by exp(-1) each buffer time constant
    assert (values[4] - frozen) / (values[3.5] - frozen) == pytest.approx(math.exp(-1), rel=1e-9)


def test_buffer_pole_on_the_input_pole():
    # equal poles give (1 + t/tau) exp(-t/tau); nearby ones either side of the series form agree
    assert read_error(4e-9, 9e-9, 700, 1e-12, 300, 0, tau_buffer=1e-9) == pytest.approx(5 * math.exp(-4), rel=1e-12)
    for offset in (1e-6, 1e-4, 3e-4, 1e-3):
        for sign in (1, -1):
            tau_buffer = 1e-9 * (1 + sign * offset)
            direct = (1e-9 * math.exp(-4) - tau_buffer * math.exp(-4e-9 / tau_buffer)) / (1e-9 - tau_buffer)
            value = read_error(4e-9, 9e-9, 700, 1e-12, 300, 0, tau_buffer=tau_buffer)
            assert value == pytest.approx(direct, rel=1e-6)


def test_nothing_moves_before_the_slew_ends():
    assert read_error(1e-9, 10e-9, RS, CIN, RX, CX, t_slew=2e-9) == 1.0
    assert read_error(19.5e-9, 1e-9, RS, CIN, RX, CX, tau_buffer=1e-9, t_slew=2e-9) == 1.0
    assert read_error(0, 10e-9, RS, CIN, RX, CX, tau_buffer=1e-9) == 1.0


def integrated_read(t_read, t_window, r_series, cin, rx, cx, tau_buffer, t_slew):
    """Buffer output error from the state equations of the network, window and buffer."""
    def network(t, state, window_open):
        plate, x, charge, output = state
        current = (1.0 - plate - x) / r_series
        delivered = x / (rx * cin) if window_open else 0.0
        return [current / cin, (current - x / rx) / cx, delivered, (charge - output) / tau_buffer]

    state = [0.0, 0.0, 0.0, 0.0]
    for start, stop, window_open in ((t_slew, t_window, True), (t_window, t_read, False)):
        solved = solve_ivp(network, (start, stop), state, method="Radau", args=(window_open,),
                           rtol=1e-11, atol=1e-14)
        assert solved.success
        state = solved.y[:, -1]
    return 1.0 - state[3]


@pytest.mark.parametrize("t_read, t_window, t_slew", [(19.5e-9, 9e-9, 1e-9), (19.5e-9, 15e-9, 0.4e-9)])
def test_read_error_matches_state_equations(t_read, t_window, t_slew):
    exact = read_error(t_read, t_window, RS, CIN, RX, CX, tau_buffer=0.8e-9, t_slew=t_slew)
    integrated = integrated_read(t_read, t_window, RS, CIN, RX, CX, 0.8e-9, t_slew)
    assert exact == pytest.approx(integrated, rel=1e-5)


# switch and capacitor bench with the kit's transmission gates

def gate_params(gate):
    return {
        "length": f"{switches.LENGTH:g}u",
        "nmos_w": f"{gate.finger_w * gate.nmos:g}u", "nmos_ng": gate.nmos,
        "pmos_w": f"{gate.finger_w * gate.pmos:g}u", "pmos_ng": gate.pmos,
    }


def bench_series(table, name, dac_level):
    """Series resistance with the DAC gate at the DAC level given and the X gate at VCM."""
    resistance = table.resistance(GATE, dac_level)
    if name == "two_gates":
        resistance += table.resistance(GATE, VCM)
    return resistance


# Every gate is taken at the level its two ends settle to (the DAC gate at the
# final DAC level, the X gate at VCM). The last few time constants, which set
# an error of 0.1 to 1 %, are spent there at VDS near zero, as in the table.
BENCH = [
    ("one_gate", 0.4, 0.6, 9e-9, 40e-9),
    ("two_gates", 0.4, 0.6, 17e-9, 80e-9),
    ("one_gate", 0.6, 0.4, 5e-9, 40e-9),
    ("two_gates", 0.6, 0.4, 11e-9, 80e-9),
]


@pytest.mark.parametrize("name, dac_start, dac_final, t_read, t_long", BENCH)
def test_switch_bench_time_constant(name, dac_start, dac_final, t_read, t_long):
    table = switches.load("tt")
    loaded = kit.load()
    params = {**gate_params(GATE), "side": f"{CAP_SIDE:g}u", "rx": BENCH_RX,
              "dac_start": dac_start, "dac_final": dac_final, "read": t_read, "long": t_long}
    text = spice.run(deck(name, params, spice.header(loaded, kit.corner("tt"))), loaded)
    measured = spice.figures(text, ["total", "left"])
    assert measured["total"] / (dac_final - dac_start) == pytest.approx(BENCH_CIN, rel=0.01)

    cx = table.node_capacitance(GATE, VCM, "source") if name == "two_gates" else 0.0
    r_series = bench_series(table, name, dac_final)
    predicted = charge_error(t_read, r_series, BENCH_CIN, BENCH_RX, cx)
    assert 1e-3 < predicted < 1e-2 and 1e-3 < measured["left"] < 1e-2

    implied = t_read / math.log(1 / measured["left"])
    model = time_constants(r_series, BENCH_CIN, BENCH_RX, cx)[0]
    print(f"{name} {dac_start} V to {dac_final} V at {t_read * 1e9:g} ns: Rs {r_series:.0f} ohm, "
          f"error model {predicted:.4g}, ngspice {measured['left']:.4g}, "
          f"tau model {model * 1e12:.1f} ps, implied {implied * 1e12:.1f} ps")
    assert implied == pytest.approx(model, rel=TAU_TOLERANCE), (
        f"{name}: tau implied by ngspice {implied * 1e12:.1f} ps, model {model * 1e12:.1f} ps"
    )

    # the gate taken at the starting DAC level instead is far outside
    starting = time_constants(bench_series(table, name, dac_start), BENCH_CIN, BENCH_RX, cx)[0]
    assert implied != pytest.approx(starting, rel=TAU_TOLERANCE)


# refused inputs

GOOD = {"r_series": RS, "cin": CIN, "rx": RX, "cx": CX}
BAD_NETWORK = [
    ("r_series", 0, "must be above zero"),
    ("r_series", -600, "must be above zero"),
    ("cin", 0, "must be above zero"),
    ("cin", -2e-12, "must be above zero"),
    ("cin", 1.001e-9, "give it in farads"),
    ("cin", 2, "give it in farads"),
    ("rx", 0, "must be above zero"),
    ("rx", -300, "must be above zero"),
    ("cx", -1e-30, "must not be negative"),
    ("cx", 1.001e-9, "give it in farads"),
    ("cin", math.nan, "not finite"),
    ("rx", math.inf, "not finite"),
    ("r_series", "600", "not a number"),
    ("cx", None, "not a number"),
    ("cin", True, "not a number"),
    ("rx", np.array([300.0, 600.0]), "not a number"),
]


@pytest.mark.parametrize("name, value, message", BAD_NETWORK)
def test_bad_network_fails(name, value, message):
    network = {**GOOD, name: value}
    for call in (lambda: time_constants(**network), lambda: charge_error(5e-9, **network),
                 lambda: read_error(19.5e-9, 15e-9, **network)):
        with pytest.raises(SettlingError, match=rf"{name} = .*{message}"):
            call()


@pytest.mark.parametrize("name, value, message", [
    ("t_read", -1e-12, "must not be negative"),
    ("t_read", 19.5, "give it in seconds"),
    ("t_window", -1e-9, "must not be negative"),
    ("t_window", 1.001e-3, "give it in seconds"),
    ("tau_buffer", -1e-12, "must not be negative"),
    ("tau_buffer", math.nan, "not finite"),
    ("t_slew", -1e-12, "must not be negative"),
    ("t_slew", "1n", "not a number"),
])
def test_bad_read_timing_fails(name, value, message):
    timing = {"t_read": 19.5e-9, "t_window": 15e-9, "tau_buffer": 1e-9, "t_slew": 1e-9, name: value}
    with pytest.raises(SettlingError, match=rf"{name} = .*{message}"):
        read_error(**timing, **GOOD)


def test_bad_time_fails():
    with pytest.raises(SettlingError, match="t = .*must not be negative"):
        charge_error(-1e-12, **GOOD)
    with pytest.raises(SettlingError, match="t = .*give it in seconds"):
        charge_error(1.001e-3, **GOOD)


def test_limits_themselves_pass():
    assert 0 <= charge_error(settling.LONGEST_TIME, 600, settling.LARGEST_CAPACITANCE, 300, 0) < 1
    assert time_constants(600, 2e-12, 300, settling.LARGEST_CAPACITANCE)[0] > 0
    assert read_error(settling.LONGEST_TIME, settling.LONGEST_TIME, **GOOD,
                      tau_buffer=settling.LONGEST_TIME, t_slew=settling.LONGEST_TIME) == 1.0
    assert charge_error(np.float64(5e-9), np.float64(RS), np.float64(CIN), np.int64(300), 0) > 0
