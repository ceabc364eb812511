"""Noise per sample: kT/C of the sampling phase and the Z-port current integrated over the Z window."""

import numpy as np

from .circuit import BOLTZMANN, PLATE, HELD, solve

# The Z spectrum is solved on a log grid and integrated against the window on
# a fine one. Below 1 kHz the flicker adds well under 0.1 % at a 20 ns window,
# and past 5 GHz the window leaves about 0.1 % of a white floor.
LOW = 1e3
HIGH = 5e9
SOLVED_POINTS = 161
LOBE_POINTS = 20


def window(frequencies, tz):
    """|T_Z sinc(pi f T_Z)|^2, the weight of a current integrated over T_Z."""
    return (tz * np.sinc(np.asarray(frequencies) * tz)) ** 2


def fine_grid(tz, low=LOW, high=HIGH):
    """Log steps up to the first lobe, then LOBE_POINTS steps a lobe."""
    corner = min(0.2 / tz, high)
    logarithmic = np.logspace(np.log10(low), np.log10(corner), 200)
    lobes = int(np.ceil((high - corner) * tz * LOBE_POINTS))
    linear = np.linspace(corner, high, max(lobes, 2) + 1)[1:]
    return np.concatenate([logarithmic, linear])


def z_spectrum(circuit, frequencies, cin, r_series, output=1.0, alpha=1.0):
    """Z current noise of every source in A^2/Hz, [frequency, source], and the source names.

    Every device's channel noise and the thermal noise of the switch
    resistance in series with Cin drive the network, with Y and Z held, so
    the X loop's peaking and the copy through the mirrors come out of the
    same solve, each source once.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    sources = circuit.sources(output, alpha)
    injections = [(source, drain) for drain, source, *_ in sources]
    injections.append((PLATE, "X"))
    _, currents = solve(circuit, frequencies, injections, output, alpha, cin, r_series)
    gain = np.abs(currents[:, HELD.index("Z"), :]) ** 2
    densities = np.array([white + flicker / frequencies for _, _, white, flicker, _ in sources]
                         + [np.full_like(frequencies, 4 * BOLTZMANN * circuit.temperature / r_series)]).T
    names = [name for *_, name in sources] + ["switches"]
    return gain * densities, names


def z_charge(circuit, cin, r_series, tz, output=1.0, alpha=1.0, solved_points=SOLVED_POINTS, shares=True):
    """Charge variance on Cint from the Z current over one window, in C^2, and each source's share.

    With solved_points=None the network is solved on every point of the fine
    grid; otherwise on a log grid whose spectrum is interpolated in log-log.
    Without shares only the total is interpolated, which the optimiser uses.
    """
    grid = fine_grid(tz)
    if solved_points is None:
        spectrum, names = z_spectrum(circuit, grid, cin, r_series, output, alpha)
    else:
        coarse = np.logspace(np.log10(LOW), np.log10(HIGH), solved_points)
        solved, names = z_spectrum(circuit, coarse, cin, r_series, output, alpha)
        if not shares:
            solved, names = solved.sum(axis=1, keepdims=True), ["total"]
        logs = np.log(np.maximum(solved, 1e-300))
        spectrum = np.exp(np.array([np.interp(np.log(grid), np.log(coarse), column) for column in logs.T]).T)
    weighted = spectrum * window(grid, tz)[:, None]
    parts = np.trapezoid(weighted, grid, axis=0)
    return float(parts.sum()), dict(zip(names, (float(part) for part in parts)))


def sampling_noise(cin, temperature):
    """kT/Cin in V^2, the noise sampled on one input capacitor in phase 2."""
    return BOLTZMANN * temperature / cin


def input_noise(cin, alpha0, z_charge_variance, temperature):
    """Input-referred noise per sample of the differential integrator, in V rms.

    Each half adds kT/Cin and its Z charge referred through alpha0 Cin, and
    the two halves add in power.
    """
    if cin <= 0 or alpha0 <= 0:
        raise ValueError("cin and alpha0 must be positive")
    half = sampling_noise(cin, temperature) + z_charge_variance / (alpha0 * cin) ** 2
    return float(np.sqrt(2 * half))
