from pathlib import Path

import numpy as np
import pytest

from kelcap import ccii, kit, spice

CASE = Path(__file__).parent / "cases" / "ccii_class_a.spice"

Y_LEVEL = 0.8
# Z is held at the M1 diode voltage, so M2 copies M1 at the same VDS. Every
# 10 mV between them moves i_z/i_x by about 0.3 %, against error terms near 5 %.
Z_LEVEL = 0.39
FREQUENCY = 10e3

DEVICES = {"m1": kit.NMOS, "m2": kit.NMOS, "m3": kit.PMOS, "m4": kit.PMOS}
OP_QUANTITIES = ("gm", "gds", "vds", "vdss")
BIAS = ("gby1", "gby2", "gbx", "gbz")

ROWS = ("i_y", "v_x", "i_z")
COLUMNS = ("v_y", "i_x", "v_z")
PROBES = ("iy", "vx", "iz")
COPIES = ("1", "2", "3")

# entries near 1, compared by 1 - entry
UNITY = {(1, 0), (2, 1)}

# relative, on the value or on 1 - entry
TOLERANCE = {
    (0, 0): 0.10,
    (1, 0): 0.10,
    (1, 1): 0.10,
    # The first-order -gbx drops the factor v_x/v_y * gmn/(gmn + gdsn), which
    # is about 0.92 here, so this entry gets more room than the others.
    (2, 0): 0.15,
    (2, 1): 0.10,
    (2, 2): 0.10,
}

# absolute, on the magnitude
ZERO_BOUND = {
    # the gate capacitance of M4 couples X to Y, about 1.5e-5 at 10 kHz
    (0, 1): 1e-4,
    (0, 2): 1e-9,
    (1, 2): 1e-6,
}


def entry_name(row, column):
    return f"{ROWS[row]}/{COLUMNS[column]}"


def figure_names():
    names = [f"{device}.{quantity}" for device in DEVICES for quantity in OP_QUANTITIES]
    names += [f"r{name[1:]}" for name in BIAS]
    names.append("vd")
    names += [f"{probe}{copy}.{part}" for probe in PROBES for copy in COPIES for part in ("re", "im")]
    return names


def deck(loaded, corner):
    lines = [
        "ccii class-A hybrid matrix",
        spice.header(loaded, corner).rstrip(),
        CASE.read_text().rstrip(),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
    ]

    # one copy a column
    lines += [
        f"vy1 y1 0 dc {Y_LEVEL} ac 1",
        f"vz1 z1 0 dc {Z_LEVEL}",
        "xc1 y1 x1 z1 vdd vss ccii_class_a",
        f"vy2 y2 0 dc {Y_LEVEL}",
        "ix2 0 x2 dc 0 ac 1",
        f"vz2 z2 0 dc {Z_LEVEL}",
        "xc2 y2 x2 z2 vdd vss ccii_class_a",
        f"vy3 y3 0 dc {Y_LEVEL}",
        f"vz3 z3 0 dc {Z_LEVEL} ac 1",
        "xc3 y3 x3 z3 vdd vss ccii_class_a",
    ]

    # operating point of the first copy
    lines += [".control", "op"]
    for device, model in DEVICES.items():
        for quantity in OP_QUANTITIES:
            lines.append(f'echo "{device}.{quantity} = $&@n.xc1.x{device}.n{model}[{quantity}]"')
    for name in BIAS:
        resistor = f"r{name[1:]}"
        lines.append(f'echo "{resistor} = $&@r.xc1.{resistor}[resistance]"')
    lines.append('echo "vd = $&v(xc1.d)"')

    # port currents are taken into the cell
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for copy in COPIES:
        for probe, expression in (("iy", f"-i(vy{copy})"), ("vx", f"v(x{copy})"), ("iz", f"-i(vz{copy})")):
            for part in ("re", "im"):
                function = "real" if part == "re" else "imag"
                lines.append(f"let {probe}{copy}{part} = {function}({expression})")
                lines.append(f'echo "{probe}{copy}.{part} = $&{probe}{copy}{part}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_run(text):
    """Device values, bias conductances and the measured matrix of one run."""
    values = spice.figures(text, figure_names())
    devices = {device: {q: values[f"{device}.{q}"] for q in OP_QUANTITIES} for device in DEVICES}
    bias = {name: 1 / values[f"r{name[1:]}"] for name in BIAS}
    matrix = np.array([
        [complex(values[f"{probe}{copy}.re"], values[f"{probe}{copy}.im"]) for copy in COPIES]
        for probe in PROBES
    ])
    return devices, bias, values, matrix


def parameters(devices, bias):
    def mean(first, second, quantity):
        return (devices[first][quantity] + devices[second][quantity]) / 2

    return {
        "gmn": mean("m1", "m2", "gm"),
        "gdsn": mean("m1", "m2", "gds"),
        "gmp": mean("m3", "m4", "gm"),
        "gdsp": mean("m3", "m4", "gds"),
        **bias,
    }


def misses(measured, predicted):
    """Entries of the measured matrix outside their tolerance, by name.

    Zero entries are judged by magnitude, the others by their real part. A NaN
    anywhere is a miss, because every check is written as "not within".
    """
    measured = np.asarray(measured)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != (3, 3) or predicted.shape != (3, 3):
        raise ValueError(f"hybrid matrices must be 3 by 3, got {measured.shape} and {predicted.shape}")
    found = []
    for row in range(3):
        for column in range(3):
            value = measured[row, column]
            expected = predicted[row, column]
            if (row, column) in ZERO_BOUND:
                within = abs(value) <= ZERO_BOUND[row, column]
            elif (row, column) in UNITY:
                within = abs((1 - value.real) - (1 - expected)) <= TOLERANCE[row, column] * abs(1 - expected)
            else:
                within = abs(value.real - expected) <= TOLERANCE[row, column] * abs(expected)
            if not within:
                found.append(entry_name(row, column))
    return found


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    loaded = kit.load()
    text = spice.run(deck(loaded, kit.corner("tt")), loaded, folder=tmp_path_factory.mktemp("ccii_class_a"))
    devices, bias, values, matrix = read_run(text)
    found = parameters(devices, bias)
    return {
        "devices": devices,
        "values": values,
        "parameters": found,
        "measured": matrix,
        "predicted": ccii.class_a_matrix(**found),
    }


# bias point

def test_every_device_is_saturated(run):
    for device, values in run["devices"].items():
        assert values["vds"] - values["vdss"] > 0.05, device


def test_matched_pairs_agree(run):
    devices = run["devices"]
    for first, second in (("m1", "m2"), ("m3", "m4")):
        gm = devices[first]["gm"], devices[second]["gm"]
        assert abs(gm[0] - gm[1]) < 0.01 * max(gm), (first, second)
    assert run["values"]["vd"] == pytest.approx(Z_LEVEL, abs=5e-3)


def test_ten_kilohertz_is_quasi_static(run):
    measured = run["measured"]
    for row in range(3):
        for column in range(3):
            if (row, column) not in ZERO_BOUND:
                value = measured[row, column]
                assert abs(value.imag) < 1e-3 * abs(value.real), entry_name(row, column)


# the thesis matrix against the run

def test_matrix_matches_the_simulation(run):
    assert misses(run["measured"], run["predicted"]) == []


# Every error term, doubled or with its sign swapped, must move its entry out
# of tolerance: (entry, name, term as a function of the parameters).
TERMS = [
    ((0, 0), "gby1", lambda p: p["gby1"]),
    ((0, 0), "gby2", lambda p: p["gby2"]),
    ((1, 0), "gdsp/gmp", lambda p: -p["gdsp"] / p["gmp"]),
    ((1, 0), "gbx/gmp", lambda p: -p["gbx"] / p["gmp"]),
    ((1, 0), "gby2/gmp", lambda p: -p["gby2"] / p["gmp"]),
    ((1, 1), "1/gmp", lambda p: 1 / p["gmp"]),
    ((2, 0), "gbx", lambda p: -p["gbx"]),
    ((2, 1), "gbx/gmp", lambda p: -p["gbx"] / p["gmp"]),
    ((2, 1), "gdsn/gmn", lambda p: -p["gdsn"] / p["gmn"]),
    ((2, 2), "gdsn", lambda p: p["gdsn"]),
    ((2, 2), "gbz", lambda p: p["gbz"]),
]


@pytest.mark.parametrize("change", [1, -2], ids=["doubled", "sign_swapped"])
@pytest.mark.parametrize("entry, name, term", TERMS, ids=[f"{entry_name(*t[0])}:{t[1]}" for t in TERMS])
def test_a_wrong_term_fails(run, entry, name, term, change):
    wrong = run["predicted"].copy()
    wrong[entry] += change * term(run["parameters"])
    assert entry_name(*entry) in misses(run["measured"], wrong)


@pytest.mark.parametrize("first, second, entry", [
    ("gby1", "gby2", (1, 0)),
    ("gbx", "gbz", (2, 2)),
    ("gmn", "gmp", (1, 1)),
])
def test_swapped_parameters_fail(run, first, second, entry):
    found = dict(run["parameters"])
    found[first], found[second] = found[second], found[first]
    assert entry_name(*entry) in misses(run["measured"], ccii.class_a_matrix(**found))


# limits of the comparison, without ngspice

NOMINAL = ccii.class_a_matrix(
    gmn=9e-4, gdsn=3.5e-5, gmp=1e-3, gdsp=1.5e-5, gby1=4e-6, gby2=12.5e-6, gbx=2e-5, gbz=1e-5
)


def moved(row, column, factor):
    """NOMINAL with one entry moved by factor times its limit."""
    matrix = NOMINAL.copy()
    if (row, column) in ZERO_BOUND:
        matrix[row, column] = factor * ZERO_BOUND[row, column]
    elif (row, column) in UNITY:
        matrix[row, column] = 1 - (1 - NOMINAL[row, column]) * (1 + factor * TOLERANCE[row, column])
    else:
        matrix[row, column] = NOMINAL[row, column] * (1 + factor * TOLERANCE[row, column])
    return matrix


ENTRIES = [(row, column) for row in range(3) for column in range(3)]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("row, column", ENTRIES, ids=[entry_name(*e) for e in ENTRIES])
def test_limit_of_each_entry(row, column, sign):
    assert misses(moved(row, column, sign * 0.99), NOMINAL) == []
    assert misses(moved(row, column, sign * 1.01), NOMINAL) == [entry_name(row, column)]


def test_nan_entry_fails():
    measured = NOMINAL.astype(complex)
    measured[2, 1] = complex(np.nan, 0)
    assert misses(measured, NOMINAL) == ["i_z/i_x"]
    measured = NOMINAL.astype(complex)
    measured[0, 2] = complex(np.nan, 0)
    assert misses(measured, NOMINAL) == ["i_y/v_z"]


def test_wrong_shape_fails():
    with pytest.raises(ValueError):
        misses(NOMINAL[:2], NOMINAL)
    with pytest.raises(ValueError):
        misses(NOMINAL, NOMINAL[:, :2])


def synthetic_output():
    return "\n".join(f"{name} = 1.0" for name in figure_names()) + "\n"


def test_complete_output_is_read():
    _, bias, _, matrix = read_run(synthetic_output())
    assert bias["gbx"] == 1.0
    assert matrix[1, 1] == complex(1, 1)


def test_missing_figure_fails():
    text = synthetic_output().replace("iz3.re = 1.0\n", "")
    with pytest.raises(spice.SpiceError, match="iz3.re"):
        read_run(text)


def test_garbled_figure_fails():
    text = synthetic_output().replace("m4.gm = 1.0", "m4.gm = 1.0.5e")
    with pytest.raises(spice.SpiceError, match="m4.gm"):
        read_run(text)
