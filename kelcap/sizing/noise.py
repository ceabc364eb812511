"""Noise per sample: kT/C of the sampling phase, and the CCII's noise windowed and counted once."""

import numpy as np

from .. import persample
from .circuit import BOLTZMANN, PLATE, HELD, solve

# The Z spectrum is solved on a log grid and integrated against the window on
# a fine one. Below 1 kHz the flicker adds well under 0.1 % at a 20 ns window,
# and past 5 GHz the window leaves about 0.1 % of a white floor.
LOW = 1e3
HIGH = 5e9
SOLVED_POINTS = 161
LOBE_POINTS = 20
ALPHA_FREQUENCY = 1e6
# sources that reach nothing (the Z devices at Cin) interpolate as zero
FLOOR = 1e-300


def fine_grid(tz, low=LOW, high=HIGH):
    """Log steps up to the first lobe, then LOBE_POINTS steps a lobe."""
    corner = min(0.2 / tz, high)
    logarithmic = np.logspace(np.log10(low), np.log10(corner), 200)
    lobes = int(np.ceil((high - corner) * tz * LOBE_POINTS))
    linear = np.linspace(corner, high, max(lobes, 2) + 1)[1:]
    return np.concatenate([logarithmic, linear])


def alpha_cin(circuit, cin, r_series, output=1.0, alpha=1.0):
    """Z current over Cin's current at 1 MHz, for a source that acts like Y (M1's channel).

    solve gives the current into Z, and Cin's current leaves X, so the ratio
    of the two is -alpha_cin.
    """
    device = circuit.devices["M1"]
    voltages, currents = solve(circuit, [ALPHA_FREQUENCY], [(device.drain, device.source)], output, alpha, cin, r_series)
    plate = voltages[0, circuit.index(PLATE), 0]
    return float(-(currents[0, HELD.index("Z"), 0] / (2j * np.pi * ALPHA_FREQUENCY * cin * plate)).real)


def spectra(circuit, frequencies, cin, r_series, output=1.0, alpha=1.0):
    """Each source's share of the Z current, of the voltage across Cin and of the direct Z current.

    Every device's channel noise and the thermal noise of the switch
    resistance in series with Cin drive the network, with Y and Z held, so
    the X loop's peaking and the copy through the mirrors come out of the
    same solve, each source once. Returns a dict of [frequency, source]
    arrays (z, cin, flicker, direct in A^2/Hz or V^2/Hz), the source names
    and alpha_cin.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    sources = circuit.sources(output, alpha)
    injections = [(source, drain) for drain, source, *_ in sources]
    injections.append((PLATE, "X"))
    voltages, currents = solve(circuit, frequencies, injections, output, alpha, cin, r_series)
    z_current = currents[:, HELD.index("Z"), :]
    plate = voltages[:, circuit.index(PLATE), :]
    ratio = alpha_cin(circuit, cin, r_series, output, alpha)
    cin_current = 2j * np.pi * frequencies[:, None] * cin * plate
    thermal = 4 * BOLTZMANN * circuit.temperature / r_series
    white = np.array([np.full_like(frequencies, w) for _, _, w, _, _ in sources] + [np.full_like(frequencies, thermal)]).T
    flicker = np.array([f / frequencies for _, _, _, f, _ in sources] + [np.zeros_like(frequencies)]).T
    density = white + flicker
    names = [name for *_, name in sources] + ["switches"]
    return {
        "z": np.abs(z_current) ** 2 * density,
        "cin": np.abs(plate) ** 2 * density,
        "flicker": np.abs(plate) ** 2 * flicker,
        "direct": np.abs(z_current + ratio * cin_current) ** 2 * density,
    }, names, ratio


def on_grid(circuit, cin, r_series, tz, output=1.0, alpha=1.0, solved_points=SOLVED_POINTS):
    """The spectra on the fine grid, the devices summed and the switches apart.

    With solved_points the network is solved on that many log-spaced points
    and the spectra are interpolated in log-log; with None on every point of
    the fine grid.
    """
    grid = fine_grid(tz)
    frequencies = grid if solved_points is None else np.logspace(np.log10(LOW), np.log10(HIGH), solved_points)
    solved, names, ratio = spectra(circuit, frequencies, cin, r_series, output, alpha)
    # spectra puts the switches last
    parts = {}
    for key, value in solved.items():
        summed = {"devices": value[:, :-1].sum(axis=1), "switches": value[:, -1]}
        if solved_points is not None:
            for name, column in summed.items():
                found = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(column, FLOOR))))
                summed[name] = np.where(found < 1e3 * FLOOR, 0.0, found)
        parts[key] = summed
    return grid, parts, ratio


def counted(circuit, cin, r_series, tz, alpha0, output=1.0, alpha=1.0, solved_points=SOLVED_POINTS):
    """One half's noise per sample, windowed and counted once."""
    grid, parts, ratio = on_grid(circuit, cin, r_series, tz, output, alpha, solved_points)
    total = {key: value["devices"] + value["switches"] for key, value in parts.items()}
    return persample.count(persample.Spectra(grid, total["z"], total["cin"], total["flicker"],
                                             parts["cin"]["switches"], total["direct"], ratio, alpha0), cin, tz)


def sampling_noise(cin, temperature):
    """kT/Cin in V^2, the noise sampled on one input capacitor in phase 2."""
    return BOLTZMANN * temperature / cin


def total_noise(cin, ccii_variance, temperature):
    """Input-referred noise per sample of both halves, in V rms, from one half's CCII variance in V^2."""
    if cin <= 0:
        raise ValueError("cin must be positive")
    return float(np.sqrt(2 * (sampling_noise(cin, temperature) + ccii_variance)))
