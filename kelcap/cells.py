"""Design descriptions of the drawn cells, read by both the netlister and the layout."""

from dataclasses import dataclass, field

from . import design, kit


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    fingers: int


@dataclass(frozen=True)
class Group:
    """Devices that share a source net, a finger width and a length.

    Every device has an even finger count, because fingers come in pairs
    around a drain. The layout may fold a group into several rows; each row
    of a matched group ends in a dummy finger on either side, whose gate and
    outer side sit on the source net, so it is off.
    """

    name: str
    device: str
    finger_w: float
    length: float
    source: str
    devices: tuple
    matched: bool = True
    well: str = ""

    @property
    def bulk(self):
        if self.well:
            return self.well
        return "VSS" if self.device == kit.NMOS else "VDD"

    @property
    def dummy_gate(self):
        return self.source

    @property
    def is_pmos(self):
        return self.device == kit.PMOS


@dataclass(frozen=True)
class Cap:
    name: str
    plus: str
    minus: str
    w: float
    l: float


@dataclass(frozen=True)
class Compartment:
    """Devices placed together between tap bars.

    A centroid compartment holds the devices of one group in two rows, the
    second the first turned by 180 degrees, so every device has its centroid
    at the compartment centre. It sits in a ring of its own.
    """

    devices: tuple
    centroid: bool = False


@dataclass(frozen=True)
class Cell:
    """A drawn cell. floorplan lists the tiers from top to bottom, each a tuple
    of compartments from left to right; without one, every group is a tier."""

    name: str
    ports: tuple
    groups: tuple
    caps: tuple = field(default_factory=tuple)
    floorplan: tuple = field(default_factory=tuple)

    def device(self, name):
        for group in self.groups:
            for mos in group.devices:
                if mos.name == name:
                    return group, mos
        raise KeyError(name)


# Sizes of the second cut, where the sizer starts: length and fingers of each row, side of each cap.
# The first cut (doc/ccii.rst) had a Miller network, CM and MZ, from X to GA and one PMOS row.
SECOND_CUT = {
    "mirror_n": {"length": 0.5, "fingers": {"MB": 12, "MT": 96, "MN": 6, "MNZ": 6}},
    "pair": {"length": 0.5, "fingers": {"M1": 24, "M2": 24}},
    "load_p": {"length": 0.5, "fingers": {"M3": 16, "M4": 14}},
    "mirror_p": {"length": 0.5, "fingers": {"M5": 6, "MP": 6, "MPZ": 6}},
    "hold": {"length": 2.0, "fingers": {"MRB": 8}},
    "chain": {"length": 2.0, "fingers": {"MR": 8}},
    "hold_p": {"length": 2.0, "fingers": {"MRP": 2}},
    "feed": {"length": 8.0, "fingers": {"MS": 2}},
    "caps": {"CC": [12.0, 12.0]},
}


def ccii(sizes=None):
    """Class-AB CCII with a load-compensated X loop and a quasi-floating NMOS gate.

    The NMOS pair M1 and M2 compares Y with X. M4 mirrors only part of M3's
    current, and the rest of M1's current flows through the PMOS diode M5 on
    GA, which MP and MPZ mirror. GA is therefore a low-impedance node and Cin on
    X sets the loop's dominant pole. The gate GN of MN follows GA through CC,
    and its DC level comes from the bias diode MB through MR and MRP in series,
    which saturate for current in either direction. MPZ and MNZ copy MP and
    MN to Z.

    The sizes come from the sizer's design file unless they are given.
    """
    if sizes is None:
        sizes = design.load().ccii
    try:
        def row(name, device, finger_w, source, nets, **options):
            size = sizes[name]
            fingers = size["fingers"]
            if set(fingers) != set(nets):
                raise CellError(f"ccii row {name}: fingers for {sorted(fingers)}, the row holds {sorted(nets)}")
            devices = tuple(Mos(mos, drain, gate, fingers[mos]) for mos, (drain, gate) in nets.items())
            return Group(name, device, finger_w=finger_w, length=size["length"], source=source,
                         devices=devices, **options)

        mirror_n = row("mirror_n", kit.NMOS, 0.5, "VSS", {
            "MB": ("IBIAS", "IBIAS"), "MT": ("TAIL", "IBIAS"), "MN": ("X", "GN"), "MNZ": ("Z", "GN")})
        pair = row("pair", kit.NMOS, 2.0, "TAIL", {"M1": ("GA", "Y"), "M2": ("D2", "X")})
        load_p = row("load_p", kit.PMOS, 1.0, "VDD", {"M3": ("D2", "D2"), "M4": ("GA", "D2")})
        mirror_p = row("mirror_p", kit.PMOS, 1.0, "VDD", {
            "M5": ("GA", "GA"), "MP": ("X", "GA"), "MPZ": ("Z", "GA")})
        # MR and MRP in series hold GN at the bias diode's level. Current out of
        # GN saturates in MR and current into GN in MRP, so a transfer that
        # swings GN far below IBIAS moves its level by a millivolt or so.
        hold = row("hold", kit.NMOS, 0.3, "IBIAS", {"MRB": ("VR", "VR")})
        chain = row("chain", kit.NMOS, 0.3, "HM", {"MR": ("GN", "VR")})
        # MRP's gate sits on VSS, so it conducts at the bias diode's VGS, a few
        # tens of nanoamps at most; its well is IBIAS to keep it off the body effect
        hold_p = row("hold_p", kit.PMOS, 0.3, "IBIAS", {"MRP": ("HM", "VSS")}, matched=False, well="IBIAS")
        feed = row("feed", kit.PMOS, 0.3, "VDD", {"MS": ("VR", "D2")}, matched=False)
        caps = tuple(Cap(name, plus, minus, *(float(side) for side in sizes["caps"][name]))
                     for name, plus, minus in (("CC", "GN", "GA"),))
    except (KeyError, TypeError, ValueError) as error:
        raise CellError(f"ccii sizes are incomplete or garbled: {error!r}") from None
    # PMOS well on top, the substrate rows below; X, GA and GN run between the two middle tiers
    floorplan = (
        (Compartment(("MRP",)),),
        (Compartment(("MS",)),),
        (Compartment(("MP", "MPZ"), centroid=True), Compartment(("M5", "M3", "M4"))),
        (Compartment(("M1", "M2"), centroid=True), Compartment(("MN", "MNZ"), centroid=True)),
        (Compartment(("MB", "MT")),),
        (Compartment(("MRB", "MR")),),
    )
    return Cell(
        "ccii",
        ports=("X", "Y", "Z", "IBIAS", "VDD", "VSS"),
        groups=(mirror_n, pair, load_p, mirror_p, hold, chain, hold_p, feed),
        caps=caps,
        floorplan=floorplan,
    )


@dataclass(frozen=True)
class ArrayCap:
    """One capacitor of a unit array: whole units and at most one fractional part.

    plus is the top plate, which goes to the sensitive node, and minus the
    bottom plate, which goes to the switches or a reference.
    """

    name: str
    plus: str
    minus: str
    units: int
    fraction: float = 0.0


@dataclass(frozen=True)
class CapArray:
    """Every capacitor of both halves in one cap_cmim unit array.

    Each band pairs the two halves' capacitors of one role and takes whole rows
    of the array. Bands are listed from the array centre outwards.
    """

    name: str
    ports: tuple
    side: float
    bands: tuple
    ground: str = "VSS"

    @property
    def caps(self):
        return tuple(cap for band in self.bands for cap in band)


def caparray(entry=None):
    """Cin and Cint of both halves, from the built design's unit counts and side.

    Cin's top plate is on X and its bottom plate on the switched node S. Cint's
    top plate is on INT, the node Z charges, and its bottom plate on VCM.
    """
    if entry is None:
        entry = design.load().design
    try:
        side = entry["unit_side_um"]
        cin, cint, fraction = entry["cin_units"], entry["cint_units"], entry["cint_fraction"]
    except (KeyError, TypeError) as error:
        raise CellError(f"caparray: the design names no {error}") from None
    for name, count in (("cin_units", cin), ("cint_units", cint)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise CellError(f"caparray: {name} must be a whole number of units, not {count!r}")
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)) or not 0 <= fraction < 1:
        raise CellError(f"caparray: cint_fraction must lie in [0, 1), not {fraction!r}")
    if isinstance(side, bool) or not isinstance(side, (int, float)) or side <= 0:
        raise CellError(f"caparray: unit_side_um must be a positive number, not {side!r}")
    bands = (
        (ArrayCap("CinP", "XP", "SP", cin), ArrayCap("CinN", "XN", "SN", cin)),
        (ArrayCap("CintP", "INTP", "VCM", cint, fraction), ArrayCap("CintN", "INTN", "VCM", cint, fraction)),
    )
    return CapArray("caparray", ("XP", "XN", "SP", "SN", "INTP", "INTN", "VCM", "VSS"), float(side), bands)


def tgate(sizes=None):
    """Transmission gate between A and B, closed while CK is high.

    MN and MP are the path switch of the design file at the switch length.
    The clock inverter MNI and MPI makes CKB for MP's gate, sized by the
    sizer's own rule for the inverter of a switch.
    """
    # imported here, because kelcap.gmid imports this module
    from . import switches
    from .sizing import supply

    if sizes is None:
        sizes = design.load().switch
    try:
        gate = switches.Gate(float(sizes["finger_w"]), sizes["nmos"], sizes["pmos"])
        inverter = supply.inverter_for(gate)
    except (KeyError, TypeError, ValueError) as error:
        raise CellError(f"tgate sizes are incomplete or garbled: {error!r}") from None

    def row(name, device, finger_w, source, mos):
        return Group(name, device, finger_w=finger_w, length=switches.LENGTH, source=source,
                     devices=(mos,), matched=False)

    groups = (
        row("switch_n", kit.NMOS, gate.finger_w, "B", Mos("MN", "A", "CK", gate.nmos)),
        row("switch_p", kit.PMOS, gate.finger_w, "B", Mos("MP", "A", "CKB", gate.pmos)),
        row("inverter_n", kit.NMOS, inverter.finger_w, "VSS", Mos("MNI", "CKB", "CK", inverter.nmos)),
        row("inverter_p", kit.PMOS, inverter.finger_w, "VDD", Mos("MPI", "CKB", "CK", inverter.pmos)),
    )
    floorplan = (
        (Compartment(("MP",)), Compartment(("MPI",))),
        (Compartment(("MN",)), Compartment(("MNI",))),
    )
    return Cell("tgate", ports=("A", "B", "CK", "VDD", "VSS"), groups=groups, floorplan=floorplan)


# The buffer's sizes, chosen by hand on the schematic (doc/buffer.rst); the
# sizer's second pass takes them over.
BUFFER = {
    "bias_n": {"length": 1.0, "fingers": {"MB": 4, "MTN": 4, "MBP": 4}},
    "bias_p": {"length": 1.0, "fingers": {"MPB": 8, "MTP": 8, "MPQ": 4}},
    "pair_n": {"length": 0.5, "fingers": {"MN1": 4, "MN2": 4}},
    "pair_p": {"length": 0.5, "fingers": {"MP1": 8, "MP2": 8}},
    "mirror_p": {"length": 0.5, "fingers": {"MLA": 4, "MLB": 2, "MFB": 2, "MOA": 8}},
    "mirror_n": {"length": 1.0, "fingers": {"MKA": 4, "MKB": 2, "MFA": 2, "MOB": 8}},
    "output_p": {"length": 0.5, "fingers": {"MOP": 24}},
    "output_n": {"length": 0.5, "fingers": {"MON": 8, "MQ": 2}},
    "refresh": {"length": 0.13, "fingers": {"MSW": 2}},
    "zero": {"length": 0.3, "fingers": {"MZ": 4}},
    "caps": {"CB": [14.0, 14.0], "CC": [23.0, 32.0]},
}


def buffer(sizes=None, open_loop=False):
    """Class-AB unity buffer: complementary input pairs, a summing first stage and a push-pull output.

    The NMOS pair MN1 and MN2 and the PMOS pair MP1 and MP2 each compare IN
    with OUT, and between them they cover IN from 0.4 to 0.8 V. Their drain
    currents meet on the diodes PA and NA, the flips MFA and MFB turning the
    second half of each pair, so O1 sees the difference of all four currents
    however the tails share the input range. O1 drives MOP, and CB carries its
    swing to MON's gate GN. While P1 is high MSW holds GN at the replica MQ's
    level, so CB stores the gate offset that gives MON and MOP the replica's
    current; while P1 is low the output stage is class AB. CC in series with
    MZ is the Miller network from O1 to OUT.

    With open_loop the gates of MN2 and MP2 go to a port FB instead of OUT,
    so a probe can break the loop there.
    """
    sizes = BUFFER if sizes is None else sizes
    feedback = "FB" if open_loop else "OUT"
    try:
        def row(name, device, finger_w, source, nets, **options):
            size = sizes[name]
            fingers = size["fingers"]
            if set(fingers) != set(nets):
                raise CellError(f"buffer row {name}: fingers for {sorted(fingers)}, the row holds {sorted(nets)}")
            devices = tuple(Mos(mos, drain, gate, fingers[mos]) for mos, (drain, gate) in nets.items())
            return Group(name, device, finger_w=finger_w, length=size["length"], source=source,
                         devices=devices, **options)

        groups = (
            row("bias_n", kit.NMOS, 2.0, "VSS", {"MB": ("IBIAS", "IBIAS"), "MTN": ("TN", "IBIAS"), "MBP": ("BP", "IBIAS")}),
            row("bias_p", kit.PMOS, 2.0, "VDD", {"MPB": ("BP", "BP"), "MTP": ("TP", "BP"), "MPQ": ("VQ", "BP")}),
            row("pair_n", kit.NMOS, 2.0, "TN", {"MN1": ("PB", "IN"), "MN2": ("PA", feedback)}),
            # the PMOS pair's well sits on its own sources, away from the body effect
            row("pair_p", kit.PMOS, 2.0, "TP", {"MP1": ("NB", "IN"), "MP2": ("NA", feedback)}, well="TP"),
            row("mirror_p", kit.PMOS, 1.0, "VDD", {
                "MLA": ("PA", "PA"), "MLB": ("PB", "PB"), "MFB": ("NA", "PB"), "MOA": ("O1", "PA")}),
            row("mirror_n", kit.NMOS, 1.0, "VSS", {
                "MKA": ("NA", "NA"), "MKB": ("NB", "NB"), "MFA": ("PA", "NB"), "MOB": ("O1", "NA")}),
            row("output_p", kit.PMOS, 2.0, "VDD", {"MOP": ("OUT", "O1")}, matched=False),
            row("output_n", kit.NMOS, 2.0, "VSS", {"MON": ("OUT", "GN"), "MQ": ("VQ", "VQ")}),
            row("refresh", kit.NMOS, 0.5, "VQ", {"MSW": ("GN", "P1")}, matched=False),
            # MZ works as the Miller zero's resistor, on with its gate on VSS
            row("zero", kit.PMOS, 1.0, "O1", {"MZ": ("CM", "VSS")}, matched=False, well="VDD"),
        )
        caps = tuple(Cap(name, plus, minus, *(float(side) for side in sizes["caps"][name]))
                     for name, plus, minus in (("CB", "GN", "O1"), ("CC", "CM", "OUT")))
    except (KeyError, TypeError, ValueError) as error:
        raise CellError(f"buffer sizes are incomplete or garbled: {error!r}") from None
    floorplan = (
        (Compartment(("MOP",)), Compartment(("MZ",))),
        (Compartment(("MPB", "MTP", "MPQ")), Compartment(("MLA", "MLB", "MFB", "MOA"))),
        (Compartment(("MP1", "MP2"), centroid=True),),
        (Compartment(("MN1", "MN2"), centroid=True),),
        (Compartment(("MKA", "MKB", "MFA", "MOB")), Compartment(("MB", "MTN", "MBP"))),
        (Compartment(("MON", "MQ")), Compartment(("MSW",))),
    )
    ports = ("IN", "FB", "OUT", "P1", "IBIAS", "VDD", "VSS") if open_loop else ("IN", "OUT", "P1", "IBIAS", "VDD", "VSS")
    return Cell("buffer_open" if open_loop else "buffer", ports=ports, groups=groups, caps=caps, floorplan=floorplan)


CELLS = {"ccii": ccii, "caparray": caparray, "tgate": tgate, "buffer": buffer}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise KeyError(f"no cell {name!r}; known: {', '.join(CELLS)}") from None
