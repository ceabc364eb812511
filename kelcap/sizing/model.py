"""Predicted figures of the integrator at one design point, from the device and switch tables."""

import copy
import functools
import math
from dataclasses import dataclass, field

import numpy as np

from .. import ccii, cells, gmid, stacks, switches
from .. import kit as kitmod
from ..layout import array as unit_array
from ..modulator import load_sets
from . import area as areas
from . import circuit as circuits
from . import noise as noises
from . import settling, supply

CORNERS = ("tt", "slow_hot", "fast_cold")
# settling also at ss and -40 C, where the switches are slowest
SETTLING_CORNERS = CORNERS + ("ss_cold",)
HEADROOM_CORNERS = tuple(kitmod.ALL_CORNERS)
CANDIDATE = "ccii_amplifier_vcm"

CLOCK = 25e6
PHASE = 19.5e-9
VCM = 0.6
BIAS = 10e-6
REFERENCE_FINGERS = 8
# the mirror M3/M4 returns 14/16 of M2's current to GA, M5 takes the rest of M1's
M3_FINGERS = cells.SECOND_CUT["load_p"]["fingers"]["M3"]
M4_FINGERS = cells.SECOND_CUT["load_p"]["fingers"]["M4"]

# largest step on one input capacitor: a 0.4 V differential input sampled, then the plate taken to a reference
STEP = 0.3
DAC_RANGE = (0.4, 0.8)
INPUT_RANGE = (0.4, 0.8)
Z_RANGE = stacks.SWING
X_RANGE = stacks.X_RANGE

# Switches of one half: size class and how many toggle each cycle. Of the
# three DAC switches only one closes in a cycle.
PATH_FINGER_W = 2.0
SMALL_GATE = switches.Gate(1.0, 2, 4)
SWITCHES = (
    ("sample_input", "path", 1),
    ("sample_plate", "path", 1),
    ("dac", "path", 1),
    ("transfer", "path", 1),
    ("z_window", "small", 1),
    ("z_zero", "small", 1),
    ("x_zero", "small", 1),
)
IDLE_PATH_SWITCHES = 2
CMFB_SWITCHES = 4
CMFB_UNITS = 4

# Placeholders until the buffer is drawn: a push-pull output whose gm per
# ampere is that of moderate inversion, into the next stage's 1 pF, and a cell
# the size of the CCII's.
LOAD = 1e-12
BUFFER_GM_ID = 10.0
# transfer time lost to slewing at the start of the window, an allowance not yet measured
SLEW_RESERVE = 1e-9
# wiring between the cells, an allowance on the transistor area; the array is wired over its units
ROUTING = 1.25
# smallest unit count of Cin, so it can share a centroid with Cint
CIN_UNITS_MIN = 4


class ModelError(ValueError):
    pass


def chosen_coefficient():
    chosen, _ = load_sets()
    return chosen.c1


@dataclass(frozen=True)
class Family:
    """CCII sizes apart from the output devices, which the design point scales."""
    bias_fingers: int = 12
    tail_fingers: int = 96
    length_n: float = 0.5
    length_p: float = 0.5

    def sizes(self, mn=REFERENCE_FINGERS, mp=REFERENCE_FINGERS, mnz=REFERENCE_FINGERS, mpz=REFERENCE_FINGERS):
        sizes = copy.deepcopy(cells.SECOND_CUT)
        sizes["mirror_n"] = {"length": self.length_n, "fingers": {
            "MB": self.bias_fingers, "MT": self.tail_fingers, "MN": mn, "MNZ": mnz}}
        sizes["mirror_p"] = {"length": self.length_p, "fingers": {"M5": self.diode_fingers, "MP": mp, "MPZ": mpz}}
        return sizes

    @property
    def diode_fingers(self):
        """M5 at MN's current density, so that MP = MN balances the pair; an even count of 2 or more."""
        share = 1 - M4_FINGERS / M3_FINGERS
        return max(2, 2 * round(share * self.tail / 2 / self.finger_current / 2))

    @property
    def finger_current(self):
        return BIAS / self.bias_fingers

    @property
    def tail(self):
        return self.finger_current * self.tail_fingers

    def label(self):
        return (f"MB {self.bias_fingers}, MT {self.tail_fingers}, "
                f"L {self.length_n:g}/{self.length_p:g} um")


@dataclass(frozen=True)
class Point:
    """A design point: continuous while the optimiser works, whole units and fingers after rounding."""
    cin: float
    alpha: float
    tz: float
    output: float
    switch: float
    buffer: float
    side: float

    def vector(self):
        return np.array([self.cin * 1e12, self.alpha, self.tz * 1e9, self.output, self.switch,
                         self.buffer * 1e6, self.side])

    @classmethod
    def from_vector(cls, values):
        cin, alpha, tz, output, switch, buffer, side = (float(value) for value in values)
        return cls(cin * 1e-12, alpha, tz * 1e-9, output, switch, buffer * 1e-6, side)


@dataclass
class Characterised:
    """A family at every corner: circuits for the figures, headroom rows, copy errors."""
    family: Family
    cell: object
    circuits: dict
    headroom: list
    copy_pct: dict
    transistor_area: tuple
    exact: bool = False
    error: str = ""

    @property
    def headroom_slack(self):
        return min(row.slack for row in self.headroom) if self.headroom else -math.inf

    @property
    def fits(self):
        return not self.error and all(row.passed for row in self.headroom)


def op_values(nodes, devices):
    """The table op in the form the headroom evaluation reads."""
    return {
        "devices": {name: {"vgs": device.vgs, "vds": device.vds, "vdss": device["VDSAT"],
                           "vth": device["VT"], "ids": device["ID"]} for name, device in devices.items()},
        "nodes": dict(nodes),
    }


def diode_values(cell, corner_name, name, current, folder=gmid.DATA):
    """A device wired as a diode at a forced current, as the headroom stacks draw the output devices."""
    group, mos = cell.device(name)
    table = gmid.for_device(group, corner_name, folder)
    vds = 0.5
    for _ in range(4):
        point = table.at_current(group.length, current / mos.fingers, vds)
        vds = point.vgs
    return {"vgs": point.vgs, "vds": point.vds, "vdss": point["VDSAT"], "vth": point["VT"], "ids": current}


def headroom_rows(cell, corner_name, folder=gmid.DATA):
    """Every stack of the chosen CCII candidate at one corner, with the ops taken from the tables.

    The pair and hold stacks read the cell's own operating point at rest. The
    push-pull stacks at X and Z read their devices as diodes at the quiescent
    current, as the simulated table draws them, so their drops do not depend
    on where X or Z sits.
    """
    corner = kitmod.corner(corner_name)
    item = stacks.candidate(CANDIDATE, cell)
    middle = op_values(*ccii.operating_point(cell, corner_name, folder=folder))
    currents = stacks.quiescent(cell)
    rows = []
    for stack in item.stacks:
        if stack.name in ("pair", "hold"):
            op = middle
        elif stack.name in ("x", "z"):
            op = {"devices": {device.name: diode_values(cell, corner_name, device.name, currents[device.name], folder)
                              for device in stack.devices}, "nodes": {}}
        else:
            raise ModelError(f"no table op for stack {stack.name} of {CANDIDATE}")
        rows.append(stacks.evaluate(stack, corner, op, op, candidate_name=CANDIDATE))
    return rows


def copy_error(cell, corner_name, centre_circuit, folder=gmid.DATA):
    """Largest change of alpha0 when Z leaves VCM for either end of its range, in %."""
    centre = circuits.port_figures(centre_circuit).alpha0
    worst = 0.0
    for z in Z_RANGE:
        alpha0 = circuits.port_figures(circuits.characterise(cell, corner_name, z=z, folder=folder)).alpha0
        worst = max(worst, abs(alpha0 / centre - 1) * 100)
    return worst


def characterise(family, folder=gmid.DATA, sizes=None):
    """One family at its reference sizes, or an exact cell when sizes are given."""
    cell = cells.ccii(sizes or family.sizes())
    doubled = cells.ccii(family.sizes(*(2 * REFERENCE_FINGERS,) * 4)) if sizes is None else None
    try:
        found = {name: circuits.characterise(cell, name, folder=folder) for name in SETTLING_CORNERS}
        headroom = [row for name in HEADROOM_CORNERS for row in headroom_rows(cell, name, folder)]
        copies = {name: copy_error(cell, name, found[name], folder) for name in CORNERS}
    except (ValueError, ArithmeticError) as error:
        # an op that does not solve or a bias outside the tables refuses the family, with the reason kept
        return Characterised(family, cell, {}, [], {}, (0.0, 0.0), sizes is not None, f"{type(error).__name__}: {error}")
    # transistor area at the reference and at twice the output fingers, interpolated in between
    base = areas.cell(cell)
    slope = (areas.cell(doubled) - base) if doubled is not None else 0.0
    return Characterised(family, cell, found, headroom, copies, (base, slope), sizes is not None)


# figures

def path_gate(fingers):
    count = max(2, 2 * round(fingers / 2))
    return switches.Gate(PATH_FINGER_W, count, 2 * count)


class Switches:
    """Switch resistance, node capacitance and gate current at one corner, scaled from a two-finger unit.

    The optimiser moves the path switch's size continuously. Resistance falls
    and capacitance and gate charge grow with the finger count. The row-end
    parts of the capacitances scale with it, for the rounded design too, so
    they are counted once for every two fingers rather than once a gate.
    """

    def __init__(self, corner_name, folder=gmid.DATA):
        self.table = switches.load(corner_name, folder)
        self.unit = switches.Gate(PATH_FINGER_W, 2, 4)
        self._worst = {}
        self._node = {}
        self.unit_current = supply.switch_current(self.unit, supply.inverter_for(self.unit), self.table, CLOCK)
        self.small_current = supply.switch_current(SMALL_GATE, supply.inverter_for(SMALL_GATE), self.table, CLOCK)

    def resistance(self, fingers, low, high):
        if (low, high) not in self._worst:
            self._worst[low, high] = self.table.worst_resistance(self.unit, low, high, points=17)[0]
        return self._worst[low, high] * 2 / fingers

    def _capacitance(self, gate, voltage):
        if (gate, voltage) not in self._node:
            self._node[gate, voltage] = self.table.node_capacitance(gate, voltage)
        return self._node[gate, voltage]

    def node_capacitance(self, fingers, voltage):
        return self._capacitance(self.unit, voltage) * fingers / 2

    def current(self, fingers):
        return self.unit_current * fingers / 2

    def small_capacitance(self, voltage):
        return self._capacitance(SMALL_GATE, voltage)


def phase1_resistance(tables, fingers):
    """DAC and X switch in series with Cin, each at the worst point of its range, in ohm."""
    return tables.resistance(fingers, *DAC_RANGE) + tables.resistance(fingers, *X_RANGE)


@functools.cache
def switch_tables(folder=gmid.DATA):
    return {name: Switches(name, folder) for name in SETTLING_CORNERS}


@dataclass
class Figures:
    corner: str
    values: dict
    detail: dict = field(default_factory=dict)


def evaluate(characterised, point, corner_name, coefficient, switch_tables, rounded=None):
    """Predicted row figures of one design point at one corner."""
    if characterised.error:
        raise ModelError(f"family {characterised.family.label()} was refused: {characterised.error}")
    circuit = characterised.circuits[corner_name]
    scale = 1.0 if characterised.exact else point.output
    alpha = 1.0 if characterised.exact else point.alpha
    tables = switch_tables[corner_name]
    ports = circuits.port_figures(circuit, scale, alpha)
    alpha0 = ports.alpha0
    cin = point.cin

    # switches in series with Cin during the transfer, and the capacitance they add to X
    r_series = phase1_resistance(tables, point.switch)
    cx = ports.cx + tables.node_capacitance(point.switch, VCM) + tables.small_capacitance(VCM)

    # noise, at the corners of the rows only
    temperature = circuit.temperature
    if corner_name in CORNERS:
        counted = noises.counted(circuit, cin, r_series, point.tz, alpha0, scale, alpha)
        noise_uv = noises.total_noise(cin, counted.once, temperature) * 1e6
        windowed_uv = noises.total_noise(cin, counted.windowed, temperature) * 1e6
    else:
        counted, noise_uv, windowed_uv = None, None, None

    # settling: transfer read through the buffer, plus what the sampling phase left
    cint = alpha0 * cin / coefficient if rounded is None else rounded["cint"]
    tau_buffer = LOAD / (BUFFER_GM_ID * point.buffer)
    transfer = settling.read_error(PHASE, point.tz, r_series, cin, ports.rx, cx, tau_buffer, SLEW_RESERVE)
    r_sample = tables.resistance(point.switch, *INPUT_RANGE) + tables.resistance(point.switch, VCM, VCM)
    sampling = math.exp(-PHASE / (r_sample * cin))
    settle_pct = (transfer + sampling) * 100

    # leak of Cint: RZ during the window, and the charge Z shares when it reconnects
    cz = ports.cz + tables.small_capacitance(VCM) * 2
    leak = point.tz / (ports.rz * cint) + cz / (cint + cz)
    gain_db = 20 * math.log10(coefficient / leak)

    # supply: both halves
    output_current = characterised.family.finger_current * REFERENCE_FINGERS * scale
    if characterised.exact:
        fingers = {mos.name: mos.fingers for group in characterised.cell.groups for mos in group.devices}
        output_current = characterised.family.finger_current * fingers["MN"]
        z_current = output_current * fingers["MNZ"] / fingers["MN"]
    else:
        z_current = output_current * alpha
    ccii_current = BIAS + characterised.family.tail + output_current + z_current
    switch_current = (tables.current(point.switch) * sum(count for _, kind, count in SWITCHES if kind == "path")
                      + tables.small_current * sum(count for _, kind, count in SWITCHES if kind == "small"))
    per_half = ccii_current + point.buffer + switch_current
    idd_ua = (2 * per_half + BIAS + tables.small_current * CMFB_SWITCHES) * 1e6

    values = {
        "settle_pct": settle_pct, "gain_db": gain_db,

        "range_v": 2 * (Z_RANGE[1] - Z_RANGE[0]) if characterised.fits else 0.0,
        "idd_ua": idd_ua, "ccii_ua": ccii_current * 1e6,
    }
    if noise_uv is not None:
        values["noise_uv"] = noise_uv
        values["coefficient_pct"] = characterised.copy_pct[corner_name]
        values["margin_deg"] = circuits.loop_margin(circuit, cin, r_series, scale, alpha).phase_margin
    detail = {
        "alpha0": alpha0, "rx": ports.rx, "cx": cx, "rz": ports.rz, "cz": cz, "r_series": r_series,
        "counted": counted, "windowed_uv": windowed_uv, "transfer_pct": transfer * 100, "sampling_pct": sampling * 100,
        "window_error_pct": settling.charge_error(point.tz - SLEW_RESERVE, r_series, cin, ports.rx, cx) * 100,
        "tau_buffer": tau_buffer, "cint": cint, "leak": leak, "temperature": temperature,
        "output_current": output_current, "z_current": z_current, "switch_current": switch_current,
    }
    return Figures(corner_name, values, detail)


def integrator_area(characterised, point, coefficient, alpha0, rounded=None):
    """Array of both halves with its dummy ring, plus the transistor cells with a wiring allowance.

    While the optimiser works, the array is a square of a continuous slot
    count, so the area is smooth. The rounded design takes the tiler's grid.
    """
    unit = unit_array.unit_capacitance(point.side)
    if rounded is None:
        cin_units = point.cin / unit
        cint_units = alpha0 * point.cin / coefficient / unit
        slots = 2 * (cin_units + cint_units + 1) + CMFB_UNITS
        pitch = unit_array.unit_pitch(point.side)
        plate = unit_array.plate_nm(point.side) / 1000
        capacitors = ((math.sqrt(slots) + 1) * pitch + plate) ** 2
    else:
        slots = 2 * (rounded["cin_units"] + rounded["cint_slots"]) + CMFB_UNITS
        capacitors = areas.array(slots, point.side).area

    base, slope = characterised.transistor_area
    extra = 0.0 if characterised.exact else (point.output * (1 + point.alpha) / 2 - 1) * slope
    ccii_area = max(base + extra, 0.0)
    switch_area = switch_rows_area(point.switch)
    transistors = 2 * (2 * ccii_area + switch_area)
    return capacitors + ROUTING * transistors, {
        "array_um2": capacitors, "ccii_um2": ccii_area, "switches_um2": switch_area, "slots": slots}


def switch_rows_area(fingers):
    """Path switches of one half and its small ones, as rows of the row generator."""
    path = path_gate(max(fingers, 2))
    scale = max(fingers, 2) / path.nmos
    total = 0.0
    for gate, count in ((path, sum(1 for _, kind, _ in SWITCHES if kind == "path") + IDLE_PATH_SWITCHES),
                        (SMALL_GATE, sum(1 for _, kind, _ in SWITCHES if kind == "small"))):
        for device, fingers_of in ((kitmod.NMOS, gate.nmos), (kitmod.PMOS, gate.pmos)):
            group = cells.Group("switch", device, gate.finger_w, switches.LENGTH, "S",
                                (cells.Mos("M", "D", "G", fingers_of),), matched=False)
            width, height = areas.row(group)
            total += count * width * height * (scale if gate is path else 1.0)
    return total
