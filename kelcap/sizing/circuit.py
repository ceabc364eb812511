"""The CCII at one corner as nodal matrices from the device tables, with its output devices scaled."""

from dataclasses import dataclass

import numpy as np

from .. import ccii, gmid
from .. import kit as kitmod

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# MN and MP carry the X current, MNZ and MPZ copy it to Z
X_OUTPUTS = ("MN", "MP")
Z_OUTPUTS = ("MNZ", "MPZ")

# node of the input capacitor's far plate, between the switches and Cin, and
# M2's gate when the X loop is broken there (tied down otherwise)
PLATE = ccii.PLATE
BREAK = ccii.BREAK
HELD = ("Y", "Z")
Z_CAPACITANCE_FREQUENCY = 100e6


class CircuitError(ValueError):
    pass


def matrices(cell, devices, corner, extra_nodes=()):
    """Conductance and capacitance matrices of each device, and of the cell's capacitors."""
    names = {net for device in devices.values() for net in (device.drain, device.gate, device.source, device.bulk)}
    names |= {net for cap in cell.caps for net in (cap.plus, cap.minus)}
    nodes = sorted(names | set(extra_nodes))

    def split(stamp):
        still = ccii.Network(nodes, 0.0)
        moving = ccii.Network(nodes, 1.0)
        stamp(still)
        stamp(moving)
        return still.matrix.real.copy(), (moving.matrix - still.matrix).imag.copy()

    parts = {name: split(lambda net, device=device: net.mos(device)) for name, device in devices.items()}

    def caps(net):
        for cap in cell.caps:
            net.capacitor(cap.plus, cap.minus, ccii.cap_cmim(cap.w, cap.l, corner.cap))

    parts["caps"] = split(caps)
    return ccii.Network(nodes, 0.0).nodes, parts


@dataclass
class Circuit:
    """One corner of a CCII whose output devices may be scaled at their own current density.

    MN, MP, MNZ and MPZ keep their VGS when their finger counts are scaled
    together, because X carries no DC current and MP carries the current of MN.
    Only their small-signal values scale, so one operating point serves every
    output current and mirror ratio. The fringe parts of their capacitances
    scale too, which the exact cell at the rounded sizes corrects.
    """
    corner: object
    nodes: list
    parts: dict
    noise: dict
    devices: dict
    op_nodes: dict

    def index(self, node):
        try:
            return self.nodes.index(node)
        except ValueError:
            raise CircuitError(f"no node {node!r} in the CCII") from None

    def scales(self, output, alpha):
        scale = {name: 1.0 for name in self.parts}
        for name in X_OUTPUTS:
            scale[name] = output
        for name in Z_OUTPUTS:
            scale[name] = output * alpha
        return scale

    def assembled(self, output=1.0, alpha=1.0):
        scale = self.scales(output, alpha)
        size = len(self.nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for name, (g_part, c_part) in self.parts.items():
            conductance += scale[name] * g_part
            capacitance += scale[name] * c_part
        return conductance, capacitance

    def sources(self, output=1.0, alpha=1.0):
        """Channel noise of every device: drain, source, white A^2/Hz and flicker A^2 at 1 Hz."""
        scale = self.scales(output, alpha)
        return [(device.drain, device.source, scale[name] * self.noise[name][0], scale[name] * self.noise[name][1], name)
                for name, device in self.devices.items()]

    @property
    def temperature(self):
        return self.corner.temp + KELVIN


def characterise(cell, corner_name, y=ccii.VCM, z=ccii.VCM, folder=gmid.DATA):
    corner = kitmod.corner(corner_name)
    op_nodes, devices = ccii.operating_point(cell, corner_name, y=y, z=z, folder=folder)
    nodes, parts = matrices(cell, devices, corner, extra_nodes=(PLATE, BREAK))
    noise = {name: (device["STH"], device["SFL"]) for name, device in devices.items()}
    return Circuit(corner, nodes, parts, noise, devices, op_nodes)


def solve(circuit, frequencies, injections, output=1.0, alpha=1.0, cin=None, r_series=None, held=HELD):
    """Node voltages and held-node currents for unit injections, at every frequency.

    injections is a list of (into, out_of) node pairs, each a unit current
    entering the first node and leaving the second (None or a rail for ac ground). With
    cin given, X is loaded by r_series and cin to ground, as while the input
    capacitor transfers its charge. Returns voltages [frequency, node, injection]
    and currents [frequency, held node, injection] flowing from each held
    node's source into the circuit.
    """
    conductance, capacitance = circuit.assembled(output, alpha)
    x, plate = circuit.index("X"), circuit.index(PLATE)
    if cin is not None:
        if cin <= 0 or r_series is None or r_series <= 0:
            raise CircuitError("the X load needs a positive cin and r_series")
        for row, column, sign in ((x, x, 1), (plate, plate, 1), (x, plate, -1), (plate, x, -1)):
            conductance[row, column] += sign / r_series
        capacitance[plate, plate] += cin
    else:
        # the plate node floats without the load, so tie it down
        conductance[plate, plate] += 1.0
    conductance[circuit.index(BREAK), circuit.index(BREAK)] += 1.0

    held_index = [circuit.index(node) for node in held]
    free = [position for position in range(len(circuit.nodes)) if position not in held_index]
    rhs = np.zeros((len(circuit.nodes), len(injections)))
    for column, (into, out_of) in enumerate(injections):
        if into not in (None, *ccii.RAILS):
            rhs[circuit.index(into), column] += 1.0
        if out_of not in (None, *ccii.RAILS):
            rhs[circuit.index(out_of), column] -= 1.0

    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    matrix = conductance[None] + 1j * omega[:, None, None] * capacitance[None]
    reduced = matrix[:, free][:, :, free]
    solved = np.linalg.solve(reduced, np.broadcast_to(rhs[free], (len(omega),) + rhs[free].shape))
    voltages = np.zeros((len(omega), len(circuit.nodes), len(injections)), dtype=complex)
    voltages[:, free] = solved
    # current from the holding source into the node: what the node's row draws less what is injected there
    currents = np.einsum("fhn,fnk->fhk", matrix[:, held_index], voltages) - rhs[held_index][None]
    return voltages, currents


@dataclass(frozen=True)
class PortFigures:
    alpha0: float
    rx: float
    cx: float
    rz: float
    cz: float


def port_figures(circuit, output=1.0, alpha=1.0):
    """RX, CX, alpha0 and RZ as the port bench reads them, X unloaded; CZ as the Z susceptance at 100 MHz.

    ccii.ports reads the same network one frequency at a time and sweeps for
    the bandwidths, which the optimiser cannot afford at every point.
    """
    low, high = ccii.LOW, ccii.HIGH
    voltages, currents = solve(circuit, [low, high], [("X", None)], output, alpha)
    x, z = circuit.index("X"), HELD.index("Z")
    rx = abs(voltages[0, x, 0])
    cx = (1 / voltages[1, x, 0]).imag / (2 * np.pi * high)
    alpha0 = currents[0, z, 0].real
    # CZ is read near the bandwidth of the Z window, where the charge it shares moves
    z_voltages, _ = solve(circuit, [low, Z_CAPACITANCE_FREQUENCY], [("Z", None)], output, alpha, held=("Y",))
    z_index = circuit.index("Z")
    cz = (1 / z_voltages[1, z_index, 0]).imag / (2 * np.pi * Z_CAPACITANCE_FREQUENCY)
    return PortFigures(alpha0=alpha0, rx=rx, cx=cx, rz=abs(z_voltages[0, z_index, 0]), cz=cz)


LOOP_FREQUENCIES = np.logspace(5, np.log10(5e9), 121)


def return_ratio(circuit, cin, r_series, output=1.0, alpha=1.0, frequencies=LOOP_FREQUENCIES):
    """-v(X)/v(XG) of the X loop broken at M2's gate, M2's capacitances left on X, X on r_series and cin."""
    if cin <= 0 or r_series <= 0:
        raise CircuitError("the X load needs a positive cin and r_series")
    conductance, capacitance = circuit.assembled(output, alpha)
    x, plate, gate = circuit.index("X"), circuit.index(PLATE), circuit.index(BREAK)
    m2 = circuit.devices["M2"]
    for node, sign in ((m2.drain, 1), (m2.source, -1)):
        if node not in ccii.RAILS:
            row = circuit.index(node)
            conductance[row, x] -= sign * m2["GM"]
            conductance[row, gate] += sign * m2["GM"]
    for row, column, sign in ((x, x, 1), (plate, plate, 1), (x, plate, -1), (plate, x, -1)):
        conductance[row, column] += sign / r_series
    capacitance[plate, plate] += cin

    held = [circuit.index(node) for node in ("Y", "Z", BREAK)]
    free = [position for position in range(len(circuit.nodes)) if position not in held]
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    matrix = conductance[None] + 1j * omega[:, None, None] * capacitance[None]
    rhs = -matrix[:, free][:, :, gate]
    solved = np.linalg.solve(matrix[:, free][:, :, free], rhs[..., None])[..., 0]
    return -solved[:, free.index(x)]


def loop_margin(circuit, cin, r_series, output=1.0, alpha=1.0):
    """Crossover, phase margin and low-frequency gain of the X loop at the design's X load."""
    return ccii.margin(LOOP_FREQUENCIES, return_ratio(circuit, cin, r_series, output, alpha))
