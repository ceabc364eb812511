"""Numbers behind the plan-review cases that hold before their benches exist."""

import math

import numpy as np
import pytest

CYCLES = np.arange(33)


def fit_with_free_offset(samples, pole):
    basis = np.vstack([pole**CYCLES, np.ones(len(CYCLES))]).T
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual**2)))


def test_free_offset_fit_takes_a_36_db_decay_for_40_db():
    # a pole of 0.996 (35.9 dB at c = 0.25) read as 0.9975 (40 dB) within about 23 uV rms
    held = 0.1 * 0.996**CYCLES
    (amplitude, offset), rms = fit_with_free_offset(held, 0.9975)
    assert rms < 25e-6
    assert amplitude == pytest.approx(0.156, abs=0.002)
    assert offset == pytest.approx(-0.056, abs=0.002)
    assert 20 * math.log10(0.25 / (1 - 0.996)) < 40 <= 20 * math.log10(0.25 / (1 - 0.9975)) + 1e-9


def test_symmetric_pulses_cancel_the_offset():
    offset = 1e-3
    positive = 0.1 * 0.996**CYCLES + offset
    negative = -0.1 * 0.996**CYCLES + offset
    half_difference = (positive - negative) / 2
    slope = np.polyfit(CYCLES, np.log(half_difference), 1)[0]
    assert math.exp(slope) == pytest.approx(0.996, abs=1e-9)


def test_window_cut_leaves_charge_behind():
    # tau = 2 ns: a 10 ns Z window misses e^-5, a 19.5 ns read sees e^-9.75
    assert math.exp(-10 / 2) * 100 == pytest.approx(0.674, abs=0.001)
    assert math.exp(-19.5 / 2) * 100 < 0.1 < math.exp(-10 / 2) * 100
