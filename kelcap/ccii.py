"""CCII port equations: the class-A matrix, the drawn class-AB cell and the macromodel."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import fsolve

from . import gmid
from . import kit as kitmod


def class_a_matrix(gmn, gdsn, gmp, gdsp, gby1, gby2, gbx, gbz):
    """Hybrid matrix of the class-A CCII, CCII thesis eq. 3.9.

    Rows give (i_y, v_x, i_z) from (v_y, i_x, v_z), currents taken into the
    ports. M1 and M2 are the NMOS mirror (gmn, gdsn), M3 and M4 the PMOS pair
    whose source follower M4 drives X (gmp, gdsp). gby1, gby2, gbx and gbz are
    the output conductances of the bias sources at Y, at the gate of M4, at X
    and at Z.
    """
    return np.array([
        [gby1 + gby2, 0.0, 0.0],
        [1 - (gdsp + gbx + gby2) / gmp, 1 / gmp, 0.0],
        [-gbx, 1 - gbx / gmp - gdsn / gmn, gdsn + gbz],
    ])


# class-AB CCII of doc/ccii.rst: operating point from the device tables

VCM = 0.6
BIAS = 10e-6
RAILS = ("VDD", "VSS")
# op starts: IBIAS, X less Y, D2, TAIL less Y, VR
STARTS = ((0.4, 0.0, 0.7, -0.3, 0.63), (0.33, 0.0, 0.7, -0.25, 0.55), (0.45, 0.0, 0.65, -0.35, 0.7),
          (0.43, 0.0, 0.63, -0.4, 0.78), (0.21, 0.0, 0.64, -0.22, 0.29))


class PortError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One drawn device at its operating point, with small-signal values of the whole device."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: int
    vgs: float
    vds: float
    vsb: float
    values: dict

    def __getitem__(self, quantity):
        return self.values[quantity]


def operating_point(cell, corner_name, y=VCM, z=VCM, bias=BIAS, folder=gmid.DATA):
    """Node voltages and devices of the drawn CCII from the tables, with Y and Z held.

    The unknown nodes are IBIAS, X, D2, TAIL and VR. They are solved from the
    currents that must balance: MB carries the bias and the feed of the hold
    branch, M3 the current of M2, M4 and M5 together that of M1, MT both, and
    MRB that of MS. GA follows from MP, which carries the current of MN because
    X carries none. The hold chain carries no current, so GN and HM sit on IBIAS.
    """
    vdd = kitmod.corner(corner_name).vdd
    tables = {}

    def look(name):
        group, mos = cell.device(name)
        if group.name not in tables:
            tables[group.name] = gmid.for_device(group, corner_name, folder)
        return tables[group.name], group.length, mos.fingers

    def point(name, vgs, vds, vsb=0.0):
        table, length, _ = look(name)
        return table.point(length, vgs, vds, vsb)

    def current(name, vgs, vds, vsb=0.0):
        return point(name, vgs, vds, vsb)["ID"] * look(name)[2]

    def biased(name, amps, vds, vsb=0.0):
        table, length, fingers = look(name)
        return table.at_current(length, amps / fingers, vds, vsb)

    def levels(unknowns):
        ibias, x, d2, tail, vr = unknowns
        output = current("MN", ibias, x)
        ga = vdd - biased("MP", output, vdd - x).vgs
        return ga, {
            "MB": (ibias, ibias, 0.0), "MT": (ibias, tail, 0.0),
            "MN": (ibias, x, 0.0), "MNZ": (ibias, z, 0.0),
            "M1": (y - tail, ga - tail, tail), "M2": (x - tail, d2 - tail, tail),
            "M3": (vdd - d2, vdd - d2, 0.0), "M4": (vdd - d2, vdd - ga, 0.0),
            "M5": (vdd - ga, vdd - ga, 0.0),
            "MP": (vdd - ga, vdd - x, 0.0), "MPZ": (vdd - ga, vdd - z, 0.0),
            "MS": (vdd - d2, vdd - vr, 0.0), "MRB": (vr - ibias, vr - ibias, ibias),
            "MR": (vr - ibias, 0.0, ibias), "MRP": (ibias, 0.0, 0.0),
        }

    def balance(unknowns):
        _, bias_points = levels(unknowns)
        amps = {name: current(name, *bias_points[name])
                for name in ("MB", "MT", "M1", "M2", "M3", "M4", "M5", "MS", "MRB")}
        pairs = [("MB", bias + amps["MS"]), ("M3", amps["M2"]), ("M4", amps["M1"] - amps["M5"]),
                 ("MT", amps["M1"] + amps["M2"]), ("MRB", amps["MS"])]
        return [np.log(amps[name] / wanted) if name != "MB" else np.log(wanted / amps[name])
                for name, wanted in pairs]

    # The first starts suit the cuts at tt. The last two sit near the second
    # cut's op at ss, -40 C and at ff, 125 C, 1.08 V, where the others miss.
    failure = None
    for start in STARTS:
        start = np.array(start) + np.array([0.0, y, 0.0, y, 0.0])
        try:
            solution, info, found, message = fsolve(balance, start, full_output=True, xtol=1e-12)
            if found == 1 and max(abs(value) for value in balance(solution)) <= 1e-6:
                break
            failure = f"did not converge: {message}"
        except gmid.GmidError as error:
            failure = str(error)
    else:
        raise PortError(f"operating point at {corner_name}: {failure}")

    ga, bias_points = levels(solution)
    ibias, x, d2, tail, vr = (float(value) for value in solution)
    nodes = {"VDD": vdd, "VSS": 0.0, "Y": y, "Z": z, "X": x, "IBIAS": ibias, "GN": ibias, "HM": ibias,
             "GA": float(ga), "D2": d2, "TAIL": tail, "VR": vr}
    devices = {}
    for group in cell.groups:
        for mos in group.devices:
            if mos.name not in bias_points:
                raise PortError(f"no operating point for {mos.name}")
            bias_point = point(mos.name, *bias_points[mos.name])
            devices[mos.name] = Device(mos.name, mos.drain, mos.gate, group.source, group.bulk, mos.fingers,
                                       bias_point.vgs, bias_point.vds, bias_point.vsb,
                                       bias_point.scaled(mos.fingers))
    return nodes, devices


# small-signal model

class Network:
    """Nodal admittances at one frequency; the rails are ac ground."""

    def __init__(self, nodes, omega):
        self.nodes = [node for node in nodes if node not in RAILS]
        self.index = {node: position for position, node in enumerate(self.nodes)}
        self.omega = omega
        self.matrix = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)

    def _add(self, row, column, value):
        if row in self.index and column in self.index:
            self.matrix[self.index[row], self.index[column]] += value

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        """Current value * (v(in_plus) - v(in_minus)) flowing from out_plus to out_minus."""
        for out, sign in ((out_plus, 1), (out_minus, -1)):
            self._add(out, in_plus, sign * value)
            self._add(out, in_minus, -sign * value)

    def admittance(self, first, second, value):
        self.transconductance(first, second, first, second, value)

    def capacitor(self, first, second, value):
        self.admittance(first, second, 1j * self.omega * value)

    def mos(self, device, sensed=None):
        """One device's stamps; sensed moves the node whose voltage drives GM off the gate."""
        d, g, s, b = device.drain, device.gate, device.source, device.bulk
        self.transconductance(d, s, sensed or g, s, device["GM"])
        self.transconductance(d, s, b, s, device["GMB"])
        self.admittance(d, s, device["GDS"])
        # Reciprocal capacitances: gate to drain and to bulk, the rest of the gate to
        # the source, the rest of the drain to the bulk. The gate-bulk part matters
        # where the source follows the gate, as on the input pair.
        self.capacitor(g, d, device["CGD"])
        self.capacitor(g, b, device["CGB"])
        self.capacitor(g, s, device["CGG"] - device["CGD"] - device["CGB"])
        self.capacitor(d, b, device["CDD"] - device["CGD"])

    def solve(self, held=None, injected=None):
        """Node voltages with some nodes held and currents injected into others.

        Returns the voltages of every node and the current that flows into
        each held node from its source.
        """
        held = dict(held or {})
        injected = dict(injected or {})
        for node in (*held, *injected):
            if node not in self.index:
                raise PortError(f"no node {node!r} in the network")
        free = [node for node in self.nodes if node not in held]
        known = [node for node in self.nodes if node in held]
        rows = [self.index[node] for node in free]
        columns = [self.index[node] for node in known]
        source = np.array([injected.get(node, 0.0) for node in free], dtype=complex)
        if known:
            source -= self.matrix[np.ix_(rows, columns)] @ np.array([held[node] for node in known])
        solved = np.linalg.solve(self.matrix[np.ix_(rows, rows)], source)
        voltages = dict(zip(free, solved))
        voltages.update(held)
        vector = np.array([voltages[node] for node in self.nodes])
        currents = {node: complex(self.matrix[self.index[node]] @ vector) - injected.get(node, 0.0)
                    for node in known}
        return voltages, currents


def network(cell, devices, omega, cap_corner="typ"):
    names = {net for device in devices.values() for net in
             (device.drain, device.gate, device.source, device.bulk)}
    names |= {net for cap in cell.caps for net in (cap.plus, cap.minus)}
    net = Network(sorted(names), omega)
    for device in devices.values():
        net.mos(device)
    for cap in cell.caps:
        net.capacitor(cap.plus, cap.minus, cap_cmim(cap.w, cap.l, cap_corner))
    return net


# cap_cmim of the kit's model: area part scaled by the corner, perimeter part fixed
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CMIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def cap_cmim(w, l, corner="typ"):
    """Capacitance of a w x l um cap_cmim."""
    return CMIM_CORNER[corner] * CMIM_AREA * w * l + CMIM_PERIMETER * 2 * (w + l)


# port parameters, read as benches/ccii_ports.sp reads them

LOW = 1e6
HIGH = 2e9
TOP = 20e9
SWEEP_POINTS = 401


@dataclass(frozen=True)
class Ports:
    """Port figures of a CCII, which are also the macromodel of the CCII thesis, section 3.3.2.1."""
    beta0: float
    alpha0: float
    rx: float
    cx: float
    rz: float
    cz: float
    cy: float
    f_beta: float
    f_alpha: float
    ry: float = float("inf")

    def figures(self):
        """Values under the bench's figure names and units."""
        return {
            "beta0": self.beta0, "alpha0": self.alpha0, "rx": self.rx, "cx_ff": self.cx * 1e15,
            "rz": self.rz, "cz_ff": self.cz * 1e15, "cy_ff": self.cy * 1e15,
            "f_beta_mhz": self.f_beta / 1e6, "f_alpha_mhz": self.f_alpha / 1e6,
        }

    @property
    def omega_beta(self):
        """eq. 3.34, which the measured bandwidth of beta need not match"""
        return 1 / (self.rx * self.cx)

    def beta(self, s):
        return self.beta0 / (1 + s / self.omega_beta)

    def alpha(self, s):
        return self.alpha0 / (1 + s / omega(self.f_alpha))

    def matrix(self, s):
        """eq. 3.32: (i_y, v_x, i_z) from (v_y, i_x, v_z)."""
        y_y = 1 / self.ry + s * self.cy
        z_x = self.rx / (1 + s * self.rx * self.cx)
        y_z = 1 / self.rz + s * self.cz
        return np.array([[y_y, 0, 0], [self.beta(s), z_x, 0], [0, self.alpha(s), y_z]], dtype=complex)


def omega(frequency):
    return 2 * np.pi * frequency


# The bench drives three copies of the cell. Each copy here is the network
# solved with the same ports held or fed.
COPIES = {
    "beta": ({"Y": 1.0, "Z": 0.0}, {}),
    "alpha": ({"Y": 0.0, "Z": 0.0}, {"X": 1.0}),
    "z": ({"Y": 0.0}, {"Z": 1.0}),
}


def copy(cell, devices, name, frequency, cap_corner="typ"):
    held, injected = COPIES[name]
    return network(cell, devices, omega(frequency), cap_corner).solve(held, injected)


def first_fall(frequencies, magnitudes, level):
    """Frequency of the first fall of a response through a level, on log frequency."""
    above = magnitudes >= level
    for index in range(1, len(frequencies)):
        if above[index - 1] and not above[index]:
            f1, f2 = np.log10(frequencies[index - 1 : index + 1])
            m1, m2 = magnitudes[index - 1 : index + 1]
            return 10 ** (f1 + (m1 - level) / (m1 - m2) * (f2 - f1))
    raise PortError(f"the response does not fall through {level:.4g} within the sweep")


def sweep(cell, devices, name, read, cap_corner="typ", low=LOW, high=TOP, points=SWEEP_POINTS):
    frequencies = np.logspace(np.log10(low), np.log10(high), points)
    values = np.array([abs(read(*copy(cell, devices, name, f, cap_corner))) for f in frequencies])
    return frequencies, values


def ports(cell, corner_name, folder=gmid.DATA):
    """Macromodel parameters of the drawn CCII at one corner, from the device tables."""
    corner = kitmod.corner(corner_name)
    _, devices = operating_point(cell, corner_name, folder=folder)
    cap = corner.cap

    beta_v, beta_i = copy(cell, devices, "beta", LOW, cap)
    alpha_v, alpha_i = copy(cell, devices, "alpha", LOW, cap)
    z_v, _ = copy(cell, devices, "z", LOW, cap)
    high_v, _ = copy(cell, devices, "alpha", HIGH, cap)
    beta0, alpha0, rz = abs(beta_v["X"]), alpha_i["Z"].real, abs(z_v["Z"])

    # -3 dB points: the impedance of Z, and the voltage and current gains
    f_z = first_fall(*sweep(cell, devices, "z", lambda v, i: v["Z"], cap), rz / np.sqrt(2))
    f_beta = first_fall(*sweep(cell, devices, "beta", lambda v, i: v["X"], cap), beta0 / np.sqrt(2))
    f_alpha = first_fall(*sweep(cell, devices, "alpha", lambda v, i: i["Z"], cap), alpha0 / np.sqrt(2))
    return Ports(
        beta0=beta0,
        alpha0=alpha0,
        rx=abs(alpha_v["X"]),
        cx=(1 / high_v["X"]).imag / omega(HIGH),
        rz=rz,
        cz=1 / (omega(f_z) * rz),
        cy=beta_i["Y"].imag / omega(LOW),
        f_beta=f_beta,
        f_alpha=f_alpha,
    )


def buffer_gain(cell, corner_name, folder=gmid.DATA):
    """kappa0 and Cbuf of the cell's Y to X path used as a unity buffer.

    kappa0 is the gain at DC with X unloaded, where the hold network keeps GN
    still and only MP answers. Cbuf is the Y input capacitance at 1 MHz.
    """
    corner = kitmod.corner(corner_name)
    _, devices = operating_point(cell, corner_name, folder=folder)
    dc_v, _ = copy(cell, devices, "beta", 0.0, corner.cap)
    _, low_i = copy(cell, devices, "beta", LOW, corner.cap)
    return float(dc_v["X"].real), float(low_i["Y"].imag / omega(LOW))


# the X loop broken at the gate of M2

PLATE = "PLATE"
BREAK = "XG"
LOOP_LOW = 1e3
LOOP_HIGH = 5e9
LOOP_POINTS = 301


@dataclass(frozen=True)
class Margin:
    crossover: float
    phase_margin: float
    dc_gain: float


def loop_network(cell, devices, frequency, cap_corner, cin=None, r_series=None):
    """The cell with M2 driven from XG while its capacitances stay on X, and the X load."""
    names = {net for device in devices.values() for net in (device.drain, device.gate, device.source, device.bulk)}
    names |= {net for cap in cell.caps for net in (cap.plus, cap.minus)} | {BREAK, PLATE}
    net = Network(sorted(names), omega(frequency))
    for name, device in devices.items():
        net.mos(device, BREAK if name == "M2" else None)
    for cap in cell.caps:
        net.capacitor(cap.plus, cap.minus, cap_cmim(cap.w, cap.l, cap_corner))
    if cin is None:
        net.admittance(PLATE, "VSS", 1.0)
    else:
        net.admittance("X", PLATE, 1 / r_series)
        net.capacitor(PLATE, "VSS", cin)
    return net


def loop_gain(cell, corner_name, frequencies, cin=None, r_series=None, folder=gmid.DATA):
    """Return ratio of the X loop, -v(X)/v(XG), with Y and Z held and X open or on r_series and cin."""
    if cin is not None and (cin <= 0 or r_series is None or r_series <= 0):
        raise PortError("the X load needs a positive cin and r_series")
    corner = kitmod.corner(corner_name)
    _, devices = operating_point(cell, corner_name, folder=folder)
    gains = []
    for frequency in frequencies:
        net = loop_network(cell, devices, frequency, corner.cap, cin, r_series)
        voltages, _ = net.solve({"Y": 0.0, "Z": 0.0, BREAK: 1.0})
        gains.append(-voltages["X"])
    return np.array(gains)


def margin(frequencies, gains):
    """Crossover, phase margin in degrees and low-frequency gain of a return ratio."""
    magnitude = np.abs(gains)
    if magnitude[0] <= 1:
        raise PortError(f"the loop gain starts at {magnitude[0]:.3g}, below one")
    crossover = first_fall(frequencies, magnitude, 1.0)
    phase = np.degrees(np.unwrap(np.angle(gains)))
    at = np.interp(np.log10(crossover), np.log10(frequencies), phase)
    return Margin(crossover, 180.0 + at, float(magnitude[0]))


def loop_margin(cell, corner_name, cin=None, r_series=None, folder=gmid.DATA):
    frequencies = np.logspace(np.log10(LOOP_LOW), np.log10(LOOP_HIGH), LOOP_POINTS)
    return margin(frequencies, loop_gain(cell, corner_name, frequencies, cin, r_series, folder))
