"""Transistor stacks of the candidate cells and the headroom sums over their drops."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells
from . import kit as kitmod

VCM = 0.6
MARGIN = 0.05
# The step at the start of a transfer can go either way, so X and Y need VCM plus and minus it.
X_EXCURSION = 0.16
X_RANGE = (round(VCM - X_EXCURSION, 3), round(VCM + X_EXCURSION, 3))
SWING = (0.4, 0.8)
BIAS = 10e-6
BUFFER_BIAS = 5e-6

TYPES = {"nmos": kitmod.NMOS, "pmos": kitmod.PMOS}
QUANTITIES = ("vgs", "vdsat", "node")
# a need that is the node's own level with nothing holding it
REST = "rest"
MEASURED = ("vgs", "vds", "vdss", "vth", "ids")
RAILS = {"VDD": "vdd", "VSS": "0"}

# drawn device whose finger width, length and current per finger stand for a role
ROLE_DEVICES = {
    ("mirror", "nmos"): "MB",
    ("mirror", "pmos"): "M3",
    ("pair", "nmos"): "M1",
    # no PMOS pair is drawn, so PMOS input devices take the NMOS pair's finger width and length
    ("pair", "pmos"): "M1",
    ("output", "nmos"): "MN",
    ("output", "pmos"): "MP",
}


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    finger_w: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    current: float | None
    well: str = ""

    @property
    def model(self):
        return TYPES[self.type]

    @property
    def bulk(self):
        if self.well:
            return self.well
        return "VSS" if self.type == "nmos" else "VDD"

    def pins(self):
        return (self.drain, self.gate, self.source)


@dataclass(frozen=True)
class Term:
    ref: str
    quantity: str
    sign: int = 1

    def label(self):
        text = f"{self.ref}.{self.quantity}"
        if self.quantity == "vdsat":
            text += f"+{MARGIN * 1000:.0f}m"
        return ("-" if self.sign < 0 else "") + text


@dataclass(frozen=True)
class Stack:
    name: str
    node: str
    need: tuple | None
    held: tuple
    devices: tuple
    sources: tuple
    floor: tuple
    ceiling: tuple
    at_edges: bool = False

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise HeadroomError(f"stack {self.name}: no device {name!r}")

    def nets(self):
        names = {net for device in self.devices for net in device.pins()}
        names |= {net for start, end, _ in self.sources for net in (start, end)}
        return names - set(RAILS)


@dataclass(frozen=True)
class Candidate:
    name: str
    title: str
    stacks: tuple
    cell: str = "ccii"

    def stack(self, name):
        for stack in self.stacks:
            if stack.name == name:
                return stack
        known = ", ".join(stack.name for stack in self.stacks)
        raise HeadroomError(f"candidate {self.name}: no stack {name!r}; known: {known}")


@dataclass(frozen=True)
class Row:
    candidate: str
    stack: str
    node: str
    corner: str
    vdd: float
    floor: tuple
    ceiling: tuple
    need: tuple | None
    unsaturated: tuple

    @property
    def total(self):
        return sum(value for _, value in self.floor) + sum(value for _, value in self.ceiling)

    @property
    def low(self):
        return sum(value for _, value in self.floor)

    @property
    def high(self):
        return self.vdd - sum(value for _, value in self.ceiling)

    @property
    def left(self):
        return self.high - self.low

    @property
    def needed(self):
        return 0.0 if self.need is None else self.need[1] - self.need[0]

    @property
    def slack(self):
        return slack(self.low, self.high, self.need)

    @property
    def passed(self):
        return self.slack >= 0


def slack(low, high, need):
    """Distance by which the node window [low, high] covers the needed range."""
    if need is None:
        return high - low
    return min(need[0] - low, high - need[1])


def worst(rows):
    """The row with the least slack; ties go to the earlier row."""
    rows = list(rows)
    if not rows:
        raise HeadroomError("no rows to pick a worst from")
    return min(rows, key=lambda row: row.slack)


# stack descriptions

def roles(cell=None):
    """Finger width, length and current per finger of each role, from the second cut unless a cell is given."""
    cell = cell or cells.ccii(cells.SECOND_CUT)
    currents = quiescent(cell)
    table = {}
    for (role, kind), name in ROLE_DEVICES.items():
        group, mos = cell.device(name)
        table[role, kind] = (group.finger_w, group.length, currents[name] / mos.fingers)
    return table


def quiescent(cell):
    """Quiescent drain currents of a drawn cell, scaled from its bias diode by finger ratios."""
    if cell.name == "buffer":
        return buffer_quiescent(cell)
    return ccii_quiescent(cell)


def ccii_quiescent(cell):
    def fingers(name):
        return cell.device(name)[1].fingers

    tail = BIAS * fingers("MT") / fingers("MB")
    output = BIAS * fingers("MN") / fingers("MB")
    mirrored = tail / 2 * fingers("M4") / fingers("M3")
    return {
        "MB": BIAS, "MT": tail, "M1": tail / 2, "M2": tail / 2,
        "M3": tail / 2, "M4": mirrored, "M5": tail / 2 - mirrored,
        "MN": output, "MNZ": output * fingers("MNZ") / fingers("MN"),
        "MP": output, "MPZ": output * fingers("MPZ") / fingers("MP"),
    }


def buffer_quiescent(cell, bias=BUFFER_BIAS):
    """The buffer's drain currents at rest with ideal mirrors, the pairs evenly split."""
    def ratio(name, reference):
        return cell.device(name)[1].fingers / cell.device(reference)[1].fingers

    tail_n = bias * ratio("MTN", "MB")
    bias_p = bias * ratio("MBP", "MB")
    tail_p = bias_p * ratio("MTP", "MPB")
    replica = bias_p * ratio("MPQ", "MPB")
    side_n, side_p = tail_n / 2, tail_p / 2
    flip_a = side_p * ratio("MFA", "MKB")
    flip_b = side_n * ratio("MFB", "MLB")
    output = replica * ratio("MON", "MQ")
    return {
        "MB": bias, "MTN": tail_n, "MBP": bias_p, "MPB": bias_p, "MTP": tail_p, "MPQ": replica,
        "MN1": side_n, "MN2": side_n, "MP1": side_p, "MP2": side_p,
        "MLB": side_n, "MKB": side_p, "MFA": flip_a, "MFB": flip_b,
        "MLA": side_n + flip_a, "MKA": side_p + flip_b,
        "MOA": (side_n + flip_a) * ratio("MOA", "MLA"), "MOB": (side_p + flip_b) * ratio("MOB", "MKA"),
        "MQ": replica, "MON": output, "MOP": output,
    }


def parse_term(text, where):
    words = text.split()
    if len(words) != 2:
        raise HeadroomError(f"{where}: term {text!r} is not 'REF QUANTITY'")
    ref, quantity = words
    sign = 1
    if ref.startswith("-"):
        sign, ref = -1, ref[1:]
    if quantity not in QUANTITIES:
        raise HeadroomError(f"{where}: term {text!r} has unknown quantity; known: {', '.join(QUANTITIES)}")
    return Term(ref, quantity, sign)


def parse_device(entry, where, cell, role_table, currents):
    try:
        name = entry["name"]
        pins = entry["pins"].split()
    except (KeyError, AttributeError, TypeError):
        raise HeadroomError(f"{where}: a device needs a name and pins 'D G S'") from None
    where = f"{where} device {name}"
    if len(pins) != 3:
        raise HeadroomError(f"{where}: pins {entry['pins']!r} are not 'D G S'")
    current = entry.get("current")
    if "cell" in entry:
        try:
            group, mos = cell.device(entry["cell"])
        except KeyError:
            raise HeadroomError(f"{where}: the {cell.name} has no device {entry['cell']!r}") from None
        kind = "nmos" if group.device == kitmod.NMOS else "pmos"
        geometry = (group.finger_w, group.length)
        fingers = mos.fingers
        if current == "quiescent":
            if entry["cell"] not in currents:
                raise HeadroomError(f"{where}: no quiescent current for {entry['cell']!r}")
            current = currents[entry["cell"]]
        well = ""
        # a well tied to the row's source follows the source pin of the stack
        if group.well:
            well = pins[2] if group.well == group.source else group.well
            if well not in RAILS and well not in pins:
                raise HeadroomError(f"{where}: its well {group.well!r} is on no pin of the stack")
    else:
        kind = entry.get("type")
        well = ""
        key = (entry.get("role"), kind)
        if key not in role_table:
            raise HeadroomError(f"{where}: unknown role or type {key}")
        finger_w, length, per_finger = role_table[key]
        geometry = (finger_w, length)
        if not isinstance(current, (int, float)) or current <= 0:
            raise HeadroomError(f"{where}: a role device needs a positive current")
        # same current per finger as the drawn device of the role
        fingers = round(current / per_finger)
        if fingers < 1 or abs(fingers * per_finger - current) > 1e-3 * current:
            raise HeadroomError(f"{where}: {current} A is not a whole number of fingers")
    if current is not None and (not isinstance(current, (int, float)) or current <= 0):
        raise HeadroomError(f"{where}: current {current!r} is not a positive number")
    return Device(name, kind, *geometry, fingers, *pins, current, well)


def parse_stack(entry, cell=None, role_table=None, currents=None):
    """One stack from its table form (a dict, as written in the candidates or a TOML file).

    Role devices exist for the CCII only. Devices of the cell marked quiescent
    take their current from currents, by default the cell's finger ratios.
    """
    cell = cell or cells.ccii(cells.SECOND_CUT)
    if role_table is None:
        role_table = roles(cell) if cell.name == "ccii" else {}
    currents = quiescent(cell) if currents is None else currents
    if not isinstance(entry, dict) or "name" not in entry:
        raise HeadroomError(f"a stack needs a name: {entry!r}")
    where = f"stack {entry['name']}"
    for key in ("node", "devices", "floor", "ceiling"):
        if key not in entry:
            raise HeadroomError(f"{where}: missing {key!r}")

    devices = tuple(parse_device(item, where, cell, role_table, currents) for item in entry["devices"])
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise HeadroomError(f"{where}: device names repeat")
    nets = {net for device in devices for net in device.pins()}

    need = entry.get("need")
    at_edges = entry.get("at_edges", False)
    if not isinstance(at_edges, bool):
        raise HeadroomError(f"{where}: at_edges {at_edges!r} is not true or false")
    if at_edges and need is not None:
        raise HeadroomError(f"{where}: a stack read at its own edges takes no need")
    if need is not None and need != REST:
        numbers = isinstance(need, (list, tuple)) and all(isinstance(value, (int, float)) for value in need)
        if not numbers or len(need) != 2:
            raise HeadroomError(f"{where}: need {need!r} is not [low, high]")
        if need[0] > need[1]:
            raise HeadroomError(f"{where}: need {need!r} runs backwards")
        need = (float(need[0]), float(need[1]))

    sources = []
    for item in entry.get("sources", []):
        if len(item) != 3 or not isinstance(item[2], (int, float)) or item[2] <= 0:
            raise HeadroomError(f"{where}: source {item!r} is not [from, to, amps]")
        sources.append((str(item[0]), str(item[1]), float(item[2])))
    nets |= {net for item in sources for net in item[:2]}

    node = entry["node"]
    held = tuple(entry.get("held", [] if need == REST else [node]))
    for net in (node, *held):
        if net not in nets:
            raise HeadroomError(f"{where}: node {net!r} is on no device or source")
    if need == REST and node in held:
        raise HeadroomError(f"{where}: node {node!r} is needed at rest, so it cannot be held")

    floor = tuple(parse_term(text, where) for text in entry["floor"])
    ceiling = tuple(parse_term(text, where) for text in entry["ceiling"])
    if not floor and not ceiling:
        raise HeadroomError(f"{where}: no drops")
    for term in floor + ceiling:
        known = nets if term.quantity == "node" else names
        if term.ref not in known:
            kind = "node" if term.quantity == "node" else "device"
            raise HeadroomError(f"{where}: term {term.label()} names unknown {kind} {term.ref!r}")
        if term.quantity == "node" and term.ref not in held:
            raise HeadroomError(f"{where}: node term {term.ref!r} must be a held node")

    return Stack(entry["name"], node, need, held, devices, tuple(sources), floor, ceiling, at_edges)


def load_stacks(path, cell=None):
    """Stacks from a TOML file with [[stack]] tables, of the second cut's CCII unless a cell is given."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise HeadroomError(f"stack file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise HeadroomError(f"stack file {path} is not valid TOML: {error}") from None
    if not data.get("stack"):
        raise HeadroomError(f"stack file {path} has no [[stack]] table")
    return tuple(parse_stack(entry, cell) for entry in data["stack"])


def pair_stack(node, need):
    # GA sits at the diode M5's drop; M4, a mirror output beside it, is a source of
    # its current. GA and D2 then sit at different levels, so the pair splits the
    # tail unevenly by a few percent, and M1, M2 and M5 are not held to their share.
    return {
        "name": "pair", "node": node, "need": need,
        "devices": [
            {"name": "MT", "cell": "MT", "pins": "T T VSS", "current": "quiescent"},
            {"name": "M1", "cell": "M1", "pins": f"GA {node} TAIL"},
            {"name": "M2", "cell": "M2", "pins": f"D2 {node} TAIL"},
            {"name": "M3", "cell": "M3", "pins": "D2 D2 VDD"},
            {"name": "M5", "cell": "M5", "pins": "GA GA VDD"},
        ],
        "sources": [["TAIL", "T", "tail"], ["VDD", "GA", "mirrored"]],
        "floor": ["MT vdsat", "M1 vgs"],
        "ceiling": ["M5 vgs", "M1 vdsat", "-M1 vgs"],
    }


def push_pull_stack(name, node, need, pmos, nmos, gates=("GA", "GN"), current="output"):
    high, low = gates
    return {
        "name": name, "node": node, "need": need,
        "devices": [
            {"name": pmos, "cell": pmos, "pins": f"{high} {high} VDD", "current": "quiescent"},
            {"name": nmos, "cell": nmos, "pins": f"{low} {low} VSS", "current": "quiescent"},
        ],
        "sources": [[high, node, current], [node, low, current]],
        "floor": [f"{nmos} vdsat"],
        "ceiling": [f"{pmos} vdsat"],
    }


def translinear_input(node, need):
    return {
        "name": "input", "node": node, "need": need,
        "devices": [
            {"name": "MSP", "role": "mirror", "type": "pmos", "pins": "P1 P1 VDD", "current": "side"},
            {"name": "MDN", "role": "pair", "type": "nmos", "pins": f"A A {node}", "current": "side"},
            {"name": "MDP", "role": "pair", "type": "pmos", "pins": f"B B {node}", "current": "side"},
            {"name": "MSN", "role": "mirror", "type": "nmos", "pins": "N1 N1 VSS", "current": "side"},
        ],
        "sources": [["P1", "A", "side"], ["B", "N1", "side"]],
        "floor": ["MSN vdsat", "MDP vgs"],
        "ceiling": ["MSP vdsat", "MDN vgs"],
    }


def follower_pair(node):
    return [
        {"name": "MFN", "role": "output", "type": "nmos", "pins": f"GN GN {node}", "current": "output"},
        {"name": "MFP", "role": "output", "type": "pmos", "pins": f"GP GP {node}", "current": "output"},
    ]


def translinear_z(name, node, need, floor, ceiling):
    return {
        "name": name, "node": node, "need": need, "held": ["Z", "X"],
        "devices": [
            {"name": "MZP", "role": "mirror", "type": "pmos", "pins": "P1 P1 VDD", "current": "output"},
            {"name": "MCP", "role": "output", "type": "pmos", "pins": "Z X CP", "current": "output"},
            {"name": "MCN", "role": "output", "type": "nmos", "pins": "Z X CN", "current": "output"},
            {"name": "MZN", "role": "mirror", "type": "nmos", "pins": "N1 N1 VSS", "current": "output"},
        ],
        "sources": [["P1", "CP", "output"], ["CN", "N1", "output"]],
        "floor": floor,
        "ceiling": ceiling,
    }


def amplifier_ccii(y_need):
    return [
        pair_stack("Y", y_need),
        push_pull_stack("x", "X", X_RANGE, "MP", "MN"),
        push_pull_stack("z", "Z", SWING, "MPZ", "MNZ"),
        {
            "name": "hold", "node": "VR", "need": None, "held": [],
            "devices": [
                {"name": "M3", "cell": "M3", "pins": "D2 D2 VDD", "current": "quiescent"},
                {"name": "MS", "cell": "MS", "pins": "VR D2 VDD"},
                {"name": "MRB", "cell": "MRB", "pins": "VR VR IBIAS"},
                {"name": "MB", "cell": "MB", "pins": "IBIAS IBIAS VSS"},
            ],
            "sources": [["D2", "VSS", "side"], ["VDD", "IBIAS", "bias"]],
            "floor": ["MB vgs", "MRB vgs"],
            "ceiling": ["MS vdsat"],
        },
    ]


def candidate_tables():
    """Every candidate as plain tables; named currents are filled in from the drawn CCII."""
    # Every device carries its forced quiescent current. Mirror outputs and
    # followers are drawn as diodes, which gives them the VGS and VDSAT of the
    # real circuit, and ideal sources between them take up the slack. A device
    # pushed out of saturation would otherwise change the current of the whole
    # stack and hide the drops we want to read.
    return [
        ("ccii_translinear", "CCII, translinear class AB", [
            translinear_input("Y", X_RANGE),
            {
                "name": "output", "node": "X", "need": X_RANGE,
                "devices": [
                    {"name": "MMP", "role": "mirror", "type": "pmos", "pins": "DP DP VDD", "current": "output"},
                    {"name": "MFN", "role": "output", "type": "nmos", "pins": "F1 F1 X", "current": "output"},
                    {"name": "MFP", "role": "output", "type": "pmos", "pins": "F2 F2 X", "current": "output"},
                    {"name": "MMN", "role": "mirror", "type": "nmos", "pins": "DN DN VSS", "current": "output"},
                ],
                "sources": [["DP", "F1", "output"], ["F2", "DN", "output"]],
                "floor": ["MMN vgs", "MFP vdsat"],
                "ceiling": ["MMP vgs", "MFN vdsat"],
            },
            # The cascode gates sit at X. Their sources follow X rather than the mirror drains.
            translinear_z("z", "Z", SWING, ["X node", "-MCN vgs", "MCN vdsat"], ["X node", "-MCP vgs", "MCP vdsat"]),
            translinear_z("z_gate", "X", X_RANGE, ["MZN vdsat", "MCN vgs"], ["MZP vdsat", "MCP vgs"]),
        ]),
        ("ccii_amplifier", "CCII, amplifier-held X, Y cross-coupled to the other X",
         amplifier_ccii(X_RANGE)),
        ("ccii_amplifier_vcm", "CCII, amplifier-held X, Y held at VCM", amplifier_ccii((VCM, VCM))),
        ("buffer_push_pull", "buffer, push-pull amplifier", [
            pair_stack("IN", SWING),
            push_pull_stack("output", "OUT", SWING, "MP", "MN"),
        ]),
        ("buffer_held_follower", "buffer, capacitor-held follower", [
            {
                "name": "output", "node": "OUT", "need": SWING,
                "devices": follower_pair("OUT"),
                "sources": [["VDD", "GN", "output"], ["GP", "VSS", "output"]],
                "floor": ["MFP vgs"],
                "ceiling": ["MFN vgs"],
            },
        ]),
        ("buffer_translinear", "buffer, translinear", [
            translinear_input("IN", SWING),
            {
                "name": "output", "node": "OUT", "need": SWING,
                "devices": follower_pair("OUT"),
                "sources": [["VDD", "GN", "output"], ["GP", "VSS", "output"]],
                "floor": ["MFP vdsat"],
                "ceiling": ["MFN vdsat"],
            },
        ]),
    ]


# the complementary buffer

def buffer_pair_n():
    # Each device of the pair takes its own current on a source of its own,
    # because the buffer's rest splits the tail unevenly. The tail then sits as
    # a diode on IBIAS, where its gate is, and MFA's copy of the PMOS side
    # leaves PA as a source. Both gates are on IN, because OUT follows IN.
    devices = [
        {"name": "MTN", "cell": "MTN", "pins": "IBIAS IBIAS VSS", "current": "quiescent"},
        {"name": "MN1", "cell": "MN1", "pins": "PB IN TN1", "current": "quiescent"},
        {"name": "MN2", "cell": "MN2", "pins": "PA IN TN2", "current": "quiescent"},
        {"name": "MLA", "cell": "MLA", "pins": "PA PA VDD", "current": "quiescent"},
        {"name": "MLB", "cell": "MLB", "pins": "PB PB VDD", "current": "quiescent"},
    ]
    sources = [["VDD", "IBIAS", "MTN"], ["TN1", "VSS", "MN1"], ["TN2", "VSS", "MN2"], ["PA", "VSS", "MFA"]]
    return devices, sources


def buffer_pair_p():
    devices = [
        {"name": "MTP", "cell": "MTP", "pins": "BP BP VDD", "current": "quiescent"},
        {"name": "MP1", "cell": "MP1", "pins": "NB IN TP1", "current": "quiescent"},
        {"name": "MP2", "cell": "MP2", "pins": "NA IN TP2", "current": "quiescent"},
        {"name": "MKA", "cell": "MKA", "pins": "NA NA VSS", "current": "quiescent"},
        {"name": "MKB", "cell": "MKB", "pins": "NB NB VSS", "current": "quiescent"},
    ]
    sources = [["BP", "VSS", "MTP"], ["VDD", "TP1", "MP1"], ["VDD", "TP2", "MP2"], ["VDD", "NA", "MFB"]]
    return devices, sources


def complementary_buffer():
    nmos, nmos_sources = buffer_pair_n()
    pmos, pmos_sources = buffer_pair_p()
    return [
        # NMOS floor and PMOS ceiling, each read with IN at its own level, so the window is the overlap
        {
            "name": "pairs", "node": "IN", "at_edges": True,
            "devices": nmos + pmos, "sources": nmos_sources + pmos_sources,
            "floor": ["MTN vdsat", "MN1 vgs"],
            "ceiling": ["MTP vdsat", "MP1 vgs"],
        },
        {
            "name": "pair_n", "node": "IN", "need": [SWING[1], SWING[1]],
            "devices": nmos, "sources": nmos_sources,
            "floor": [],
            "ceiling": ["MLA vgs", "MN2 vdsat", "-MN2 vgs"],
        },
        {
            "name": "pair_p", "node": "IN", "need": [SWING[0], SWING[0]],
            "devices": pmos, "sources": pmos_sources,
            "floor": ["MKB vgs", "MP1 vdsat", "-MP1 vgs"],
            "ceiling": [],
        },
        # MOP as a diode puts O1 where its gate rests, and MOA and MOB sit as diodes on their gate nets
        {
            "name": "sum", "node": "O1", "need": REST,
            "devices": [
                {"name": "MOA", "cell": "MOA", "pins": "PA PA VDD", "current": "quiescent"},
                {"name": "MOB", "cell": "MOB", "pins": "NA NA VSS", "current": "quiescent"},
                {"name": "MOP", "cell": "MOP", "pins": "O1 O1 VDD", "current": "quiescent"},
            ],
            "sources": [["PA", "O1", "MOA"], ["O1", "NA", "MOB"], ["O1", "VSS", "MOP"]],
            "floor": ["MOB vdsat"],
            "ceiling": ["MOA vdsat"],
        },
        push_pull_stack("output", "OUT", SWING, "MOP", "MON", gates=("O1", "GN"), current="MOP"),
    ]


def buffer_tables():
    """Candidates built from the drawn buffer; their currents are named by device."""
    return [("buffer_complementary", "buffer, complementary pairs", complementary_buffer())]


def resolve_currents(entry, currents):
    """Replaces named currents (side, tail, output, bias, or a buffer device's name) with amps."""
    def amps(value):
        return currents.get(value, value) if isinstance(value, str) else value

    entry = dict(entry)
    entry["devices"] = [
        {**item, "current": amps(item["current"]) if "current" in item else None}
        for item in entry["devices"]
    ]
    entry["sources"] = [[start, end, amps(value)] for start, end, value in entry.get("sources", [])]
    return entry


def candidates(cell=None, names=None, buffer_cell=None, buffer_currents=None):
    """Candidates built for a CCII and a buffer cell, every one or those named.

    The buffer's currents are its finger ratios unless buffer_currents gives
    them by device name, as the headroom table does from the cell's own op.
    """
    def wanted(name):
        return names is None or name in names

    built = []
    if any(wanted(name) for name, _, _ in candidate_tables()):
        cell = cell or cells.ccii(cells.SECOND_CUT)
        role_table = roles(cell)
        drawn = quiescent(cell)
        currents = {"bias": BIAS, "tail": drawn["MT"], "side": drawn["M1"], "output": drawn["MN"],
                    "mirrored": drawn["M4"]}
        for name, title, tables in candidate_tables():
            if wanted(name):
                stacks = tuple(parse_stack(resolve_currents(table, currents), cell, role_table) for table in tables)
                built.append(Candidate(name, title, stacks))

    if any(wanted(name) for name, _, _ in buffer_tables()):
        buffer_cell = buffer_cell or cells.buffer()
        currents = quiescent(buffer_cell) if buffer_currents is None else buffer_currents
        for name, title, tables in buffer_tables():
            if wanted(name):
                stacks = tuple(parse_stack(resolve_currents(table, currents), buffer_cell, {}, currents)
                               for table in tables)
                built.append(Candidate(name, title, stacks, "buffer"))
    return tuple(built)


def candidate(name, cell=None, buffer_cell=None, buffer_currents=None):
    """One candidate; the others are not built, so a cell that only fits this one can ask for it."""
    items = candidates(cell, (name,), buffer_cell, buffer_currents)
    if items:
        return items[0]
    known = ", ".join(entry[0] for entry in candidate_tables() + buffer_tables())
    raise HeadroomError(f"no candidate {name!r}; known: {known}")


# rows from op values

def levels(stack, vcm=VCM):
    """Signal node voltage at which the floor and the ceiling drops are read."""
    if stack.need is None or stack.need == REST:
        return {"floor": vcm, "ceiling": vcm}
    return {"floor": stack.need[0], "ceiling": stack.need[1]}


def evaluate(stack, corner, floor_op, ceiling_op=None, candidate_name="", margin=MARGIN):
    """One table row from op values; every quantity a term uses must be there.

    An op is {"devices": {name: {"vgs", "vds", "vdss", ...}}, "nodes": {net: volts}},
    with PMOS voltages as positive magnitudes the way PSP reports them. The
    floor drops come from floor_op (signal node at the bottom of its range)
    and the ceiling drops from ceiling_op (at the top), one op serving both
    when ceiling_op is None.
    """
    corner = kitmod.corner(corner) if isinstance(corner, str) else corner
    ops = {"floor": floor_op, "ceiling": floor_op if ceiling_op is None else ceiling_op}

    def value(term, part):
        op = ops[part]
        if term.quantity == "node":
            if term.ref not in op["nodes"]:
                raise HeadroomError(f"stack {stack.name}: no voltage for node {term.ref}")
            level = op["nodes"][term.ref]
            return term.sign * (level if part == "floor" else corner.vdd - level)
        device = stack.device(term.ref)
        try:
            values = op["devices"][device.name]
            vgs, vdss = values["vgs"], values["vdss"]
        except KeyError as missing:
            raise HeadroomError(f"stack {stack.name}: no {missing.args[0]} for {term.ref}") from None
        if term.quantity == "vgs":
            if vgs <= 0:
                raise HeadroomError(f"stack {stack.name}: {term.ref} has vgs {vgs:.4f}, it is off or upside down")
            return term.sign * vgs
        if vdss <= 0:
            raise HeadroomError(f"stack {stack.name}: {term.ref} has vdsat {vdss:.4f}")
        return term.sign * (vdss + margin)

    floor = tuple((term.label(), value(term, "floor")) for term in stack.floor)
    ceiling = tuple((term.label(), value(term, "ceiling")) for term in stack.ceiling)
    need = stack.need
    if need == REST:
        try:
            need = (ops["floor"]["nodes"][stack.node], ops["ceiling"]["nodes"][stack.node])
        except KeyError:
            raise HeadroomError(f"stack {stack.name}: no voltage for node {stack.node} at rest") from None
    unsaturated = []
    try:
        for device in stack.devices:
            readings = [op["devices"][device.name] for op in ops.values()]
            if device.gate != device.drain and any(item["vds"] < item["vdss"] for item in readings):
                unsaturated.append(device.name)
    except KeyError as missing:
        raise HeadroomError(f"stack {stack.name}: no {missing.args[0]} in the op values") from None
    return Row(candidate_name, stack.name, stack.node, corner.name, corner.vdd, floor, ceiling,
               need, tuple(unsaturated))

