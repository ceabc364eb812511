"""Post script of ccii_noise: reads the spectra the deck wrote and prints the noise per sample."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from kelcap import persample, spice

PREFIX = "ccii_noise_"
GROUPS = ("pair", "mirror", "output", "z", "switches", "rest")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICE = re.compile(r"^onoise_n\.xdut\.([^.]+)\.nsg13_lv_[np]mos$")
# the phase 1 path in series with Cin
SWITCH = "onoise_rs"
# sums of the device parts may differ from the total by rounding only
SUM_TOLERANCE = 0.01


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


def joined(name, low, high):
    """The low and the high sweep joined, the shared 10 MHz point once."""
    if not np.isclose(low["frequency"][-1], high["frequency"][0], rtol=1e-9):
        raise ReadError(f"the sweeps of {name} do not meet")
    return {key: np.concatenate([low[key], high[key][1:]]) for key in low}


def swept(folder, name, columns):
    return joined(name, table(folder, f"{name}_low", columns), table(folder, f"{name}_high", columns))


def scalar(folder, name, column):
    values = table(folder, name, [column])[column]
    if len(values) != 1:
        raise ReadError(f"{PREFIX}{name}.txt holds {len(values)} rows, expected one")
    return float(values[0])


def transistors(folder):
    """Nets (drain, gate, source) of every transistor of the ccii subcircuit, by instance in lower case."""
    folder = Path(folder)
    for name in ("cells.spice", "deck.sp"):
        if (folder / name).is_file():
            text = (folder / name).read_text()
            break
    else:
        raise ReadError(f"{folder} holds no cells.spice or deck.sp to read the ccii from")
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ccii"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] in MODELS:
            found[words[0].lower()] = tuple(net.split("__")[0].upper() for net in words[1:4])
    return found


def group_of(nets):
    """The group a transistor's noise is counted in, from its drain, gate and source."""
    drain, gate, source = nets
    ends = {drain, source}
    if gate in ("GA", "GN") and "X" in ends:
        return "output"
    if gate in ("GA", "GN") and "Z" in ends:
        return "z"
    if gate in ("X", "Y") and "TAIL" in ends:
        return "pair"
    if gate in ("D2", "GA") and ends & {"D2", "GA"} and "VDD" in ends:
        return "mirror"
    return "rest"


def device_parts(folder, devices):
    """Every device's Z-current density squared, the phase 1 path's and the total, on one grid."""
    sweeps = []
    for name in ("low", "high"):
        try:
            names, values = spice.read_raw(Path(folder) / f"{PREFIX}devices_{name}.raw")
        except spice.SpiceError as error:
            raise ReadError(str(error)) from None
        columns = {key: index for index, key in enumerate(names)}
        for wanted in ("frequency", "onoise_spectrum", SWITCH):
            if wanted not in columns:
                raise ReadError(f"the {name} device sweep has no {wanted}")
        parts = {"frequency": values[:, columns["frequency"]],
                 "switch": values[:, columns[SWITCH]] ** 2, "total": values[:, columns["onoise_spectrum"]] ** 2}
        found = {match.group(1): index for key, index in columns.items() if (match := DEVICE.match(key))}
        # a device the netlist and the sweep do not both name would fall into the rest unseen
        if set(found) != set(devices):
            raise ReadError(f"the {name} device sweep and the netlist disagree on "
                            f"{', '.join(sorted(set(found) ^ set(devices)))}")
        parts.update({device: values[:, index] ** 2 for device, index in found.items()})
        sweeps.append(parts)
    whole = joined("the device noise", *sweeps)
    by_device = {device: whole[device] for device in devices}
    return whole["frequency"], by_device, whole["switch"], whole["total"]


def shares(frequency, devices, by_device, switch, total, tz):
    """Each group's share of the windowed Z noise, in %."""
    weight = persample.window(frequency, tz)

    def windowed(density):
        return float(np.trapezoid(density * weight, frequency))

    whole = windowed(total)
    if not whole > 0:
        raise ReadError("the windowed Z noise is not positive")
    found = {group: 0.0 for group in GROUPS}
    for name, density in by_device.items():
        if name in devices:
            found[group_of(devices[name])] += windowed(density)
    found["switches"] = windowed(switch)
    named = sum(found.values())
    if named > whole * (1 + SUM_TOLERANCE):
        raise ReadError(f"the devices' parts add to {named / whole:.3f} of the total")
    found["rest"] += whole - named
    return {group: 100 * value / whole for group, value in found.items()}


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
    devices = transistors(folder)
    frequency_grid, by_device, switch_part, total = device_parts(folder, devices)
    share = shares(frequency_grid, devices, by_device, switch_part, total, tz)
    return {
        "sample_uv": uv(counted.windowed),
        "once_uv": uv(counted.once),
        "switch_uv": uv(counted.switch),
        "x_white_uv": uv(counted.x_white),
        "flicker_uv": uv(counted.flicker),
        "output_uv": uv(counted.output),
        "x_loop_uv": uv(counted.x_loop),
        "ccii_uv": uv(counted.x_loop + counted.output),
        "white_nv": 1e9 * np.sqrt(white),
        "flicker_1hz_uv": 1e6 * np.sqrt(coefficient),
        "white_pa": 1e12 * np.sqrt(z["density"][np.argmin(np.abs(frequency - persample.FIT_HIGH))]),
        "flicker_pa": 1e12 * np.sqrt(z["density"][0]),
        "alpha_cin": alpha_cin,
        **{f"share_{group}_pct": value for group, value in share.items()},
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
