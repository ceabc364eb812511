import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from kelcap import modulator
from kelcap.modulator import Coefficients, Integrator, ModelError

CASES = Path(__file__).parent / "cases" / "modulator"
CHOSEN = Coefficients(0.25, 1.0, 8.0, 4.0, 4.0)
SHORT = 8192


def tone(samples=SHORT, bin_=101, dbfs=-6.0):
    return modulator.sine(samples, [bin_], dbfs)[:, 0]


def difference(values, order):
    out = np.asarray(values, float)
    for _ in range(order):
        out = out - modulator.delayed(out, 1)
    return out


# loop equations

@pytest.mark.parametrize("coefficients", [CHOSEN, Coefficients(0.5, 0.5, 4.0, 4.0, 4.0),
                                          Coefficients(1.0, 1.0, 2.0, 1.0, 1.0)])
def test_ntf_is_second_difference(coefficients):
    """Eq. 4.6 against the quantization error of the same run."""
    u = tone()
    trace = modulator.second_order(u, coefficients)
    assert np.allclose(trace.v, u + difference(trace.error, 2), rtol=0, atol=1e-12)


@pytest.mark.parametrize("coefficients", [CHOSEN, Coefficients(0.5, 0.25, 4.0, 8.0, 8.0)])
def test_second_integrator_holds_error(coefficients):
    """Eq. 4.7: x2 = -c1 c2 z^-2 E."""
    trace = modulator.second_order(tone(), coefficients)
    expected = -coefficients.c1 * coefficients.c2 * modulator.delayed(trace.error, 2)
    assert np.allclose(trace.x2, expected, rtol=0, atol=1e-12)
    assert np.max(np.abs(trace.x2)) > 0.05


def test_general_ntf_matches_eq_4_3():
    k = Coefficients(0.5, 1.0, 3.0, 1.5, 1.0)
    u = tone()
    trace = modulator.second_order(u, k)
    denominator = [1.0, k.a1 * k.c1 - 2.0, 1.0 + k.a2 * k.c1 * k.c2 - k.a1 * k.c1]
    assert np.allclose(trace.v - u, lfilter([1.0, -2.0, 1.0], denominator, trace.error), rtol=0, atol=1e-9)


def test_ideal_ntf_fails_for_other_coefficients():
    k = Coefficients(0.5, 1.0, 3.0, 1.5, 1.0)
    u = tone()
    trace = modulator.second_order(u, k)
    assert not np.allclose(trace.v, u + difference(trace.error, 2), rtol=0, atol=1e-6)


def test_leaky_integrators_follow_eq_3_228():
    first = Integrator(0.9, 0.98)
    second = Integrator(1.05, 0.95)
    u = tone()
    trace = modulator.second_order(u, CHOSEN, first, second)
    one = lfilter([0.0, first.gain * CHOSEN.c1], [1.0, -first.pole], u - trace.v)
    two = lfilter([0.0, second.gain * CHOSEN.c2], [1.0, -second.pole], trace.x1)
    assert np.allclose(trace.x1, one, rtol=0, atol=1e-9)
    assert np.allclose(trace.x2, two, rtol=0, atol=1e-9)


def test_equivalent_gain_sets_the_pole():
    """40 dB at c = 0.25 is a pole of 0.9975, the gain row's c / (1 - p)."""
    integrator = Integrator.with_dc_gain(40.0, 0.25)
    assert integrator.gain == 1.0
    assert integrator.pole == pytest.approx(0.9975, abs=1e-12)
    assert 20 * math.log10(0.25 / (1 - integrator.pole)) == pytest.approx(40.0)


def test_cascade_cancels_first_stage_error():
    """Eq. 4.14 with d = 1/(c1 c2): only the fourth difference of E2 is left beside the input."""
    u = tone()
    first, second, y = modulator.cascade(u, CHOSEN)
    assert np.allclose(y, modulator.delayed(u, 2) + difference(second.error, 4), rtol=0, atol=1e-9)


def test_cascade_leaks_with_wrong_interstage_factor():
    u = tone()
    wrong = Coefficients(0.25, 1.0, 8.0, 4.0, 2.0)
    _, second, y = modulator.cascade(u, wrong)
    assert not np.allclose(y, modulator.delayed(u, 2) + difference(second.error, 4), rtol=0, atol=1e-3)


def test_peaks_are_the_largest_outputs():
    trace = modulator.second_order(tone(), CHOSEN)
    assert trace.peak1 == np.max(np.abs(trace.x1))
    assert trace.peak2 == np.max(np.abs(trace.x2))


def test_batch_runs_equal_single_runs():
    u = tone()
    poles = np.array([0.99, 0.999])[:, None]
    batch = modulator.second_order(u[:, None], CHOSEN, Integrator(1.0, poles), keep=False)
    for index, pole in enumerate(poles[:, 0]):
        single = modulator.second_order(u, CHOSEN, Integrator(1.0, pole), keep=False)
        assert np.array_equal(batch.v[:, index, 0], single.v)


def test_empty_input_fails():
    with pytest.raises(ModelError, match="no samples"):
        modulator.second_order(np.zeros(0), CHOSEN)


# swings

def test_first_swing_is_c1_times_error_step():
    """x1 = -c1 (e[n-1] - e[n-2]) with ideal coefficients, so its peak follows from the error alone."""
    chosen, sets = modulator.load_sets()
    table = modulator.swings(sets, SHORT)
    for each, row in zip(sets, table):
        k = each.coefficients
        trace = modulator.second_order(tone(SHORT, modulator.swing_bin(SHORT)), k)
        step = np.max(np.abs(modulator.delayed(difference(trace.error, 1), 1)))
        assert row[0] == pytest.approx(100 * k.c1 * step, rel=1e-9)
        assert row[1] == pytest.approx(100 * k.c1 * k.c2 * np.max(np.abs(trace.error[:-2])), rel=1e-9)


def test_swings_are_repeatable():
    _, sets = modulator.load_sets()
    assert np.array_equal(modulator.swings(sets[:2], SHORT), modulator.swings(sets[:2], SHORT))


# spectrum

def test_sqnr_of_two_known_tones():
    """A 1e-3 in-band tone beside a 0.5 tone is 20 log10(500) dB; DC and an out-of-band tone do not count."""
    samples = SHORT
    band = modulator.band_bins(samples)
    index = np.arange(samples)
    v = (0.5 * np.sin(2 * np.pi * 21 * index / samples) + 1e-3 * np.sin(2 * np.pi * 50 * index / samples)
         + 0.3 + 0.4 * np.sin(2 * np.pi * (band + 3) * index / samples))
    signal, noise = modulator.band_powers(v, 21)
    assert modulator.sqnr_db(signal, noise) == pytest.approx(20 * math.log10(500), abs=1e-6)


def test_sqnr_takes_the_named_tone():
    samples = SHORT
    index = np.arange(samples)
    v = 0.5 * np.sin(2 * np.pi * 21 * index / samples) + 1e-3 * np.sin(2 * np.pi * 50 * index / samples)
    signal, noise = modulator.band_powers(v, 50)
    assert modulator.sqnr_db(signal, noise) == pytest.approx(-20 * math.log10(500), abs=1e-6)


def test_sqnr_noise_sits_in_the_band_only():
    samples = SHORT
    band = modulator.band_bins(samples)
    index = np.arange(samples)
    v = 0.5 * np.sin(2 * np.pi * 21 * index / samples)
    inside = v + 1e-3 * np.sin(2 * np.pi * (band - 1) * index / samples)
    outside = v + 1e-3 * np.sin(2 * np.pi * (band + 2) * index / samples)
    assert modulator.sqnr_db(*modulator.band_powers(inside, 21)) == pytest.approx(20 * math.log10(500), abs=0.01)
    for record in (np.zeros(samples), outside):
        with pytest.raises(ModelError, match="no in-band noise"):
            modulator.sqnr_db(*modulator.band_powers(record, 21))


@pytest.mark.parametrize("bin_", [2, 64])
def test_tone_outside_band_fails(bin_):
    with pytest.raises(ModelError, match="outside"):
        modulator.band_powers(np.zeros(SHORT), bin_)


def test_record_length_must_split_into_bins():
    with pytest.raises(ModelError, match="whole bins"):
        modulator.band_bins(1000)


def test_tone_bins_are_odd_and_in_band():
    bins = modulator.tone_bins(modulator.SAMPLES)
    assert len(set(bins)) == modulator.TONES
    assert all(value % 2 for value in bins)
    assert bins[0] >= 3 and bins[-1] < modulator.band_bins(modulator.SAMPLES)


# required gain

GAINS = [10.0, 20.0, 30.0, 40.0]


def test_crossing_interpolates():
    assert modulator.required_gain(GAINS, [60.0, 70.0, 76.5, 77.5], 78.0) == pytest.approx(35.0)


@pytest.mark.parametrize("order", [[3, 2, 1, 0], [2, 0, 3, 1]])
def test_crossing_ignores_the_order(order):
    values = [60.0, 70.0, 76.5, 77.5]
    gains = [GAINS[index] for index in order]
    shuffled = [values[index] for index in order]
    assert modulator.required_gain(gains, shuffled, 78.0) == pytest.approx(35.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_takes_the_highest_shortfall(reverse):
    """A dip above a first recovery moves the figure up, in either order."""
    gains = [10.0, 20.0, 30.0, 40.0]
    values = [60.0, 77.5, 76.0, 77.8]
    if reverse:
        gains, values = gains[::-1], values[::-1]
    assert modulator.required_gain(gains, values, 78.0) == pytest.approx(30.0 + 10.0 / 1.8)


def test_crossing_just_past_the_drop():
    below = modulator.required_gain(GAINS, [60.0, 70.0, 78.0 - 1.001, 77.5], 78.0)
    above = modulator.required_gain(GAINS, [60.0, 70.0, 78.0 - 0.999, 77.5], 78.0)
    assert 30.0 < below < 31.0
    assert 29.9 < above < 30.0


@pytest.mark.parametrize("values, message", [
    ([77.5, 77.6, 77.7, 77.8], "never falls"),
    ([60.0, 70.0, 75.0, 76.0], "still 1 dB short"),
])
def test_sweep_must_bracket_the_crossing(values, message):
    with pytest.raises(ModelError, match=message):
        modulator.required_gain(GAINS, values, 78.0)


@pytest.mark.parametrize("gains, values, message", [
    ([10.0, 20.0], [60.0], "one length"),
    ([10.0], [60.0], "two points"),
    ([10.0, 20.0, 30.0], [60.0, float("nan"), 77.5], "finite"),
    ([10.0, 20.0, 20.0], [60.0, 70.0, 77.5], "twice"),
])
def test_garbled_sweep_fails(gains, values, message):
    with pytest.raises(ModelError, match=message):
        modulator.required_gain(gains, values, 78.0)


def test_linear_estimate_vanishes_at_ideal_integrators():
    rises = modulator.linear_ntf_rise_db(CHOSEN, [20.0, 40.0, 200.0], "both")
    assert rises[0] > rises[1] > rises[2] >= -1e-6
    assert abs(rises[2]) < 1e-6
    first = modulator.linear_ntf_rise_db(CHOSEN, [30.0], "first")[0]
    assert 0 < first < modulator.linear_ntf_rise_db(CHOSEN, [30.0], "both")[0]


def test_simulated_gain_against_linear_estimate():
    """The simulated crossing and the white-error estimate agree within 2 dB, well inside a factor of 2 (6 dB)."""
    sweep = modulator.gain_sweep(CHOSEN, [float(gain) for gain in range(14, 45)], samples=32768)
    for name in modulator.CONFIGURATIONS:
        assert sweep.required_db[name] == pytest.approx(sweep.linear_db[name], abs=2.0)
    assert sweep.required_db["both"] > sweep.required_db["first"] + 6


def test_unknown_configuration_fails():
    with pytest.raises(ModelError, match="configuration"):
        modulator.integrators(CHOSEN, [40.0], "second")


# coefficient file

def test_thesis_sets_load():
    chosen, sets = modulator.load_sets()
    assert chosen == CHOSEN
    assert len(sets) == 9
    assert chosen in [each.coefficients for each in sets]
    for each in sets:
        k = each.coefficients
        assert k.a1 == pytest.approx(2 / k.c1)
        assert k.a2 == pytest.approx(1 / (k.c1 * k.c2))
        assert k.d == pytest.approx(1 / (k.c1 * k.c2))


@pytest.mark.parametrize("name, message", [
    ("no_chosen.toml", r"\[chosen\] set is missing"),
    ("missing_key.toml", "a2 is missing"),
    ("text_value.toml", "is not a number"),
    ("boolean.toml", "is not a number"),
    ("negative.toml", "must be positive"),
    ("three_swings.toml", "four swings"),
    ("text_swing.toml", "thesis_swing_pct = 'wide' is not a number"),
    ("unknown_key.toml", "unknown keys c3"),
    ("no_sets.toml", r"no \[\[set\]\] rows"),
    ("garbled.toml", "not a TOML file"),
    ("absent.toml", "not found"),
])
def test_bad_coefficient_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        modulator.load_sets(CASES / name)


def test_gain_row_reads_the_limit():
    assert modulator.gain_row() == 40.0


@pytest.mark.parametrize("name, message", [("limits_no_gain.toml", "no gain row"),
                                           ("absent.toml", "cannot read")])
def test_gain_row_missing_fails(name, message):
    with pytest.raises(ModelError, match=message):
        modulator.gain_row(CASES / name)


# command

def test_command_prints_both_tables(capsys, tmp_path):
    assert modulator.main(["--samples", "16384", "--doc", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.count("\n0.25  ") + out.count("\n 0.5  ") + out.count("\n   1  ") == 9
    assert "Required integrator gain" in out
    assert "thresholds at -0.5 and +0.5" in out
    for name in modulator.FILES:
        assert (tmp_path / name).stat().st_size > 0
    assert modulator.GENERATED in (tmp_path / "gain.rst").read_text()


def test_command_fails_on_bad_coefficients(capsys):
    assert modulator.main(["--coefficients", str(CASES / "garbled.toml")]) == 1
    assert "not a TOML file" in capsys.readouterr().err


def test_kelcap_model_runs_the_model(capsys):
    from kelcap import cli

    assert cli.main(["model", "--coefficients", str(CASES / "no_sets.toml")]) == 1
    assert "no [[set]] rows" in capsys.readouterr().err
