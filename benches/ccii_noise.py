"""Post script of ccii_noise: reads the spectra the deck wrote and prints the noise per sample."""

import os
import sys
from pathlib import Path

import numpy as np

from kelcap import persample

PREFIX = "ccii_noise_"


class ReadError(RuntimeError):
    pass


def table(folder, name, columns):
    """The named columns of one wrdata file, keyed by name, with the frequency."""
    path = Path(folder) / f"{PREFIX}{name}.txt"
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = ["frequency", *columns]
    if header != wanted:
        raise ReadError(f"{path}: columns {header}, expected {wanted}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ReadError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(wanted) or not np.all(np.isfinite(values)):
        raise ReadError(f"{path}: rows of other lengths or values that are not numbers")
    return dict(zip(wanted, values.T))


def swept(folder, name, columns):
    """The low and the high sweep joined, the shared 10 MHz point once."""
    low, high = table(folder, f"{name}_low", columns), table(folder, f"{name}_high", columns)
    if not np.isclose(low["frequency"][-1], high["frequency"][0], rtol=1e-9):
        raise ReadError(f"the sweeps of {name} do not meet")
    return {key: np.concatenate([low[key], high[key][1:]]) for key in low}


def scalar(folder, name, column):
    values = table(folder, name, [column])[column]
    if len(values) != 1:
        raise ReadError(f"{PREFIX}{name}.txt holds {len(values)} rows, expected one")
    return float(values[0])


def measure(folder):
    transfer = table(folder, "cin", ["alpha_cin", "kelvin", "resistance", "capacitance", "window"])
    alpha_cin, kelvin, resistance, cin, tz = (float(transfer[key][0]) for key in
                                              ("alpha_cin", "kelvin", "resistance", "capacitance", "window"))
    alpha0 = scalar(folder, "port", "alpha0")
    z = swept(folder, "z", ["density"])
    across = swept(folder, "c", ["density", "gain"])
    direct = swept(folder, "d", ["density"])
    switch = swept(folder, "r", ["gain"])
    frequency = z["frequency"]
    for other in (across, direct, switch):
        if not np.allclose(other["frequency"], frequency, rtol=1e-9):
            raise ReadError("the four noise outputs are not on one grid")

    # the cell's own noise referred to Y, white + 1/f, and its 1/f part back at Cin
    thermal = switch["gain"] * 4 * persample.BOLTZMANN * kelvin * resistance
    white, coefficient = persample.fit_flicker(frequency, (across["density"] - thermal) / across["gain"])
    spectra = persample.Spectra(
        frequency=frequency,
        z=z["density"],
        cin=across["density"],
        flicker=coefficient / frequency * across["gain"],
        switch=thermal,
        direct=direct["density"],
        alpha_cin=alpha_cin,
        alpha0=alpha0,
    )
    counted = persample.count(spectra, cin, tz)
    uv = persample.differential_uv
    return {
        "sample_uv": uv(counted.windowed),
        "once_uv": uv(counted.once),
        "switch_uv": uv(counted.switch),
        "x_white_uv": uv(counted.x_white),
        "flicker_uv": uv(counted.flicker),
        "output_uv": uv(counted.output),
        "white_nv": 1e9 * np.sqrt(white),
        "flicker_1hz_uv": 1e6 * np.sqrt(coefficient),
        "white_pa": 1e12 * np.sqrt(z["density"][np.argmin(np.abs(frequency - persample.FIT_HIGH))]),
        "flicker_pa": 1e12 * np.sqrt(z["density"][0]),
        "alpha_cin": alpha_cin,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ccii_noise.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except (ReadError, persample.CountError) as error:
        print(f"ccii_noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
