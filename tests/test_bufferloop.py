import math
from pathlib import Path

import numpy as np
import pytest

from kelcap import bufferloop, spice
from kelcap.sizing import model

CASE = (Path(__file__).parent / "cases" / "buffer_two_pole.spice").read_text()


def stand_in(gm1):
    return CASE.replace("SIGN1m", f"{gm1:g}")


def hand(gm1, cload=model.LOAD):
    """Crossover and margin of gm1 R1 / (1 + s R1 C1) x gm2 R2 / (1 + s R2 CL) by bisection."""
    first, second = 1 / (1e6 * 0.5e-12), 1 / (20e3 * cload)
    gain = gm1 * 1e6 * 1e-3 * 20e3

    def magnitude(omega):
        return gain / math.hypot(1, omega / first) / math.hypot(1, omega / second)

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    omega = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
    return omega / (2 * math.pi) / 1e6, margin, 20 * math.log10(gain)


def test_the_probe_reads_a_two_pole_loop():
    found = bufferloop.probe("tt", "class_ab", stand_in(1e-4))
    fu, margin, a0 = hand(1e-4)
    assert found["fu_mhz"] == pytest.approx(fu, rel=0.01)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.5)
    assert found["a0_db"] == pytest.approx(a0, abs=0.1)


def test_a_larger_first_stage_lowers_the_margin():
    low, high = bufferloop.probe("tt", "refresh", stand_in(1e-4)), bufferloop.probe("tt", "refresh", stand_in(4e-4))
    assert high["fu_mhz"] > low["fu_mhz"] and high["margin_deg"] < low["margin_deg"]
    assert high["margin_deg"] == pytest.approx(hand(4e-4)[1], abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(spice.SpiceError, match="positive"):
        bufferloop.probe("tt", "class_ab", stand_in(-1e-4))


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(spice.SpiceError):
        bufferloop.probe("tt", "class_ab", stand_in(1e-9))


def test_an_unknown_state_fails():
    with pytest.raises(ValueError, match="unknown state"):
        bufferloop.probe("tt", "sleep", stand_in(1e-4))


def test_hand_figures_are_a_two_pole_loop():
    # the bisection against a direct evaluation of the same transfer
    fu, margin, _ = hand(1e-4)
    omega = 2 * math.pi * fu * 1e6
    loop = 100 * 20 / (1 + 1j * omega / 2e6) / (1 + 1j * omega / 5e7)
    assert abs(loop) == pytest.approx(1, rel=1e-6)
    assert 180 + np.degrees(np.angle(loop)) == pytest.approx(margin, abs=1e-6)
