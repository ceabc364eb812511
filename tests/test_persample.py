import math

import numpy as np
import pytest

from kelcap import persample
from kelcap.persample import BOLTZMANN, CountError, Spectra

KELVIN = 300.15
CIN = 2.5e-12
TZ = 19.5e-9
EULER = 0.5772156649
# log grid far past every pole of the cases, so the tails are counted
GRID = np.logspace(0, 12, 24001)


def single_pole(corner):
    return 1 / (1 + (GRID / corner) ** 2)


def spectra(z=None, cin=None, flicker=None, switch=None, direct=None, alpha_cin=0.75, alpha0=0.75):
    zero = np.zeros_like(GRID)
    return Spectra(GRID, zero if z is None else z, zero if cin is None else cin,
                   zero if flicker is None else flicker, zero if switch is None else switch,
                   zero if direct is None else direct, alpha_cin, alpha0)


def test_switch_alone_is_kt_over_cin():
    # 4kTR through R and Cin in series: kT/Cin
    resistance = 300.0
    corner = 1 / (2 * math.pi * resistance * CIN)
    density = 4 * BOLTZMANN * KELVIN * resistance * single_pole(corner)
    counted = persample.count(spectra(cin=density, switch=density), CIN, TZ)
    hand = BOLTZMANN * KELVIN / CIN
    assert counted.switch == pytest.approx(hand, rel=0.01)
    assert counted.switch != pytest.approx(2 * hand, rel=0.1)
    assert counted.x_loop == pytest.approx(0.0, abs=1e-6 * hand)


@pytest.mark.parametrize("tau", [2e-9, 10e-9])
def test_window_counts_the_x_path_twice_less_its_correlation(tau):
    # white X-loop noise through one pole: the window sees Cin's voltage at both ends
    corner = 1 / (2 * math.pi * tau)
    across = 1e-17 * single_pole(corner)
    current = (2 * math.pi * GRID * CIN) ** 2 * across * 0.75 ** 2
    counted = persample.count(spectra(z=current, cin=across), CIN, TZ)
    factor = 2 * (1 - math.exp(-TZ / tau))
    assert counted.windowed / counted.once == pytest.approx(factor, rel=0.01)
    # the two swapped read the inverse
    assert counted.once / counted.windowed != pytest.approx(factor, rel=0.1)


def test_flicker_over_the_record_by_hand():
    # K/f through one pole f_c over N samples with the mean out: K (ln(2 pi f_c N T) + gamma - 3/2)
    coefficient, corner = 1.7e-10, 50e6
    part = coefficient / GRID * single_pole(corner)
    counted = persample.count(spectra(cin=part, flicker=part), CIN, TZ)
    hand = coefficient * (math.log(2 * math.pi * corner * persample.RECORD_CYCLES * persample.PERIOD) + EULER - 1.5)
    assert counted.flicker == pytest.approx(hand, rel=0.02)
    assert counted.x_white == pytest.approx(0.0, abs=0.02 * hand)
    # a longer record holds more of the 1/f spectrum, by ln(1000 / 200)
    longer = persample.count(spectra(cin=part, flicker=part), CIN, TZ, cycles=1000)
    assert longer.flicker - counted.flicker == pytest.approx(coefficient * math.log(5), rel=0.02)


def test_direct_part_is_windowed_and_referred_through_alpha0():
    density = 1e-24
    counted = persample.count(spectra(direct=np.full_like(GRID, density), alpha0=0.5, alpha_cin=0.6), CIN, TZ)
    hand = density * TZ / 2 / (0.5 * CIN) ** 2
    assert counted.output == pytest.approx(hand, rel=0.01)
    assert counted.output != pytest.approx(hand * 0.25, rel=0.1)


def test_x_loop_scales_with_the_copied_x_charge_and_the_switch_does_not():
    across = 1e-17 * single_pole(20e6)
    switch = 0.1 * across
    plain = persample.count(spectra(cin=across + switch, switch=switch), CIN, TZ)
    copied = persample.count(spectra(cin=across + switch, switch=switch, alpha_cin=0.825, alpha0=0.75), CIN, TZ)
    assert copied.x_loop / plain.x_loop == pytest.approx(1.1 ** 2, rel=1e-9)
    assert copied.switch == pytest.approx(plain.switch, rel=1e-12)


def test_fit_recovers_white_and_flicker():
    frequency = np.logspace(3, 7, 201)
    white, coefficient = persample.fit_flicker(frequency, 2e-16 + 1.7e-10 / frequency)
    assert white == pytest.approx(2e-16, rel=1e-9)
    assert coefficient == pytest.approx(1.7e-10, rel=1e-9)
    assert persample.fit_flicker(frequency, np.full_like(frequency, 2e-16)) == pytest.approx((2e-16, 0.0))


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(3, 6, 101), np.full(101, 1e-16)),          # no point at 10 MHz
    (np.logspace(3, 7, 201), 1e-16 - 1e-13 / np.logspace(3, 7, 201)),   # falls with 1/f
    (np.logspace(3, 7, 201), 1e-12 / np.logspace(3, 7, 201) - 1e-16),   # floor below zero
])
def test_fit_refuses_what_is_not_white_plus_flicker(frequency, density):
    with pytest.raises(CountError):
        persample.fit_flicker(frequency, density)


def test_record_keeps_what_is_faster_than_the_record():
    length = persample.RECORD_CYCLES * persample.PERIOD
    kept = persample.record([1.0, 0.5 / length, 1 / length, 1e6])
    assert kept[0] == pytest.approx(0.0, abs=1e-6)
    assert kept[1] == pytest.approx(1 - (2 / math.pi) ** 2)
    assert kept[2] == pytest.approx(1.0)
    assert kept[3] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("change", [
    {"cin": -np.ones_like(GRID)},
    {"z": np.full_like(GRID, np.nan)},
    {"direct": np.ones(10)},
    {"alpha0": 0.0},
    {"alpha_cin": -0.7},
])
def test_garbled_spectra_fail(change):
    with pytest.raises(CountError):
        spectra(**change)


def test_short_or_falling_grid_fails():
    for grid in (np.array([1.0, 2.0]), np.array([1.0, 3.0, 2.0])):
        zero = np.zeros_like(grid)
        with pytest.raises(CountError):
            Spectra(grid, zero, zero, zero, zero, zero, 0.75, 0.75)


def test_parts_larger_than_their_whole_fail():
    across = 1e-17 * single_pole(20e6)
    with pytest.raises(CountError):
        persample.count(spectra(cin=across, switch=2 * across), CIN, TZ)
    with pytest.raises(CountError):
        persample.count(spectra(cin=across, flicker=1.5 * across), CIN, TZ)
    with pytest.raises(CountError):
        persample.count(spectra(cin=across), 0.0, TZ)


def test_differential_adds_both_halves():
    assert persample.differential_uv(1e-9) == pytest.approx(1e6 * math.sqrt(2e-9))


def test_crossing_parts_pass_within_their_allowance_and_fail_past_it():
    across = 1e-17 * single_pole(20e6)
    persample.count(spectra(cin=across, flicker=1.005 * across), CIN, TZ)
    with pytest.raises(CountError):
        persample.count(spectra(cin=across, flicker=1.02 * across), CIN, TZ)
    persample.count(spectra(cin=across, switch=(1 + 1e-7) * across), CIN, TZ)
    with pytest.raises(CountError):
        persample.count(spectra(cin=across, switch=(1 + 1e-5) * across), CIN, TZ)
