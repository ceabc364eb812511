"""Noise per sample of the CCII's charge transfer, counted once at the window's end or over the window."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# the row is judged over 200 cycles of the 25 MHz clock
PERIOD = 40e-9
RECORD_CYCLES = 200

# the Y-referred spectrum is fitted to white + 1/f at these two points
FIT_LOW = 1e3
FIT_HIGH = 10e6


class CountError(ValueError):
    pass


def window(frequencies, tz):
    """|T_Z sinc(pi f T_Z)|^2, the weight of a current integrated over T_Z."""
    return (tz * np.sinc(np.asarray(frequencies) * tz)) ** 2


def record(frequencies, cycles=RECORD_CYCLES, period=PERIOD):
    """What is left of a spectrum in the samples of a record once its mean is taken out.

    One less the record's sinc^2, so a 1/f spectrum loses what is slower than
    the record. The parts that alias onto the mean near the clock's multiples,
    about 1/N of a white floor, are left in, because a grid cannot resolve
    their 1/(N T) width.
    """
    return 1.0 - np.sinc(np.asarray(frequencies, dtype=float) * cycles * period) ** 2


def fit_flicker(frequencies, density, low=FIT_LOW, high=FIT_HIGH):
    """White floor W and 1/f coefficient K of density = W + K/f, through the points at low and high."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    values = []
    for point in (low, high):
        hits = np.flatnonzero(np.isclose(frequencies, point, rtol=1e-6))
        if not len(hits):
            raise CountError(f"the spectrum has no point at {point:g} Hz")
        values.append(density[hits[0]])
    coefficient = (values[0] - values[1]) / (1 / low - 1 / high)
    white = values[1] - coefficient / high
    # a flat spectrum may come out a rounding error below zero
    if -1e-9 * values[0] * low < coefficient < 0:
        coefficient = 0.0
    if coefficient < 0 or white <= 0:
        raise CountError(f"the spectrum is not white + 1/f between {low:g} and {high:g} Hz "
                         f"(W = {white:.3g}, K = {coefficient:.3g})")
    return white, coefficient


@dataclass(frozen=True)
class Spectra:
    """One half's spectra on one grid, from .noise or from the sizer's network.

    z is the Z current, cin the voltage across Cin, with its parts from the
    X loop's flicker and from the switch resistance in series with Cin, and
    direct the Z current less alpha_cin times Cin's current, which is what
    the output and Z devices put into Z without charging Cin. alpha_cin is
    the Z current over Cin's current in band, alpha0 the port's.
    """
    frequency: np.ndarray
    z: np.ndarray
    cin: np.ndarray
    flicker: np.ndarray
    switch: np.ndarray
    direct: np.ndarray
    alpha_cin: float
    alpha0: float

    def __post_init__(self):
        size = len(self.frequency)
        if size < 3 or np.any(np.diff(self.frequency) <= 0):
            raise CountError("the grid must rise and hold at least three points")
        for name in ("z", "cin", "flicker", "switch", "direct"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (size,) or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise CountError(f"the {name} spectrum is missing, short, negative or not a number")
        if not (self.alpha0 > 0 and self.alpha_cin > 0):
            raise CountError("alpha0 and alpha_cin must be positive")


@dataclass(frozen=True)
class Counted:
    """One half's input-referred variances in V^2."""
    windowed: float
    switch: float
    x_loop: float
    flicker: float
    output: float

    @property
    def x_white(self):
        return max(self.x_loop - self.flicker, 0.0)

    @property
    def once(self):
        return self.switch + self.x_loop + self.output


def count(spectra, cin, tz, cycles=RECORD_CYCLES, period=PERIOD):
    """The windowed figure and the once-counted parts of one half.

    The X path (X loop and switches) is counted once, as the voltage across
    Cin at the window's end, because Cin's starting charge is fixed in phase 2.
    The X loop's part is scaled by (alpha_cin / alpha0)^2, since X's own
    capacitance moves with it and its charge reaches Z too. The switches'
    part is not, since X stands still while they move Cin's plate. The
    direct part is a current, so it is integrated over the window. Every
    once-counted part keeps what the record leaves of it.
    """
    if cin <= 0 or tz <= 0:
        raise CountError("cin and tz must be positive")
    frequency = spectra.frequency
    kept = record(frequency, cycles, period)
    weight = window(frequency, tz)
    referred = (spectra.alpha0 * cin) ** 2
    copied = (spectra.alpha_cin / spectra.alpha0) ** 2

    x_path = spectra.cin - spectra.switch
    if np.any(x_path < -1e-6 * spectra.cin):
        raise CountError("the switches' part is larger than all of the voltage across Cin")
    x_path = np.maximum(x_path, 0.0)
    flicker = copied * np.trapezoid(spectra.flicker * kept, frequency)
    x_loop = copied * np.trapezoid(x_path * kept, frequency)
    # interpolated or fitted parts may cross by a little
    if flicker > x_loop * 1.01:
        raise CountError("the X loop's flicker is larger than all of its noise")
    return Counted(
        windowed=float(np.trapezoid(spectra.z * weight, frequency) / referred),
        switch=float(np.trapezoid(spectra.switch * kept, frequency)),
        x_loop=float(x_loop),
        flicker=float(flicker),
        output=float(np.trapezoid(spectra.direct * weight * kept, frequency) / referred),
    )


def differential_uv(variance):
    """Both halves in power, in uV rms."""
    return 1e6 * float(np.sqrt(2 * max(variance, 0.0)))
