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


# Sizes of the first cut, where the sizer starts: length and fingers of each row, side of each cap.
FIRST_CUT = {
    "mirror_n": {"length": 0.5, "fingers": {"MB": 4, "MT": 8, "MN": 8, "MNZ": 8}},
    "pair": {"length": 0.5, "fingers": {"M1": 8, "M2": 8}},
    "mirror_p": {"length": 0.3, "fingers": {"M3": 4, "M4": 4, "MP": 8, "MPZ": 8}},
    "hold": {"length": 2.0, "fingers": {"MRB": 8, "MR": 2}},
    "feed": {"length": 8.0, "fingers": {"MS": 2}},
    "null": {"length": 0.7, "fingers": {"MZ": 2}},
    "caps": {"CC": [10.0, 10.0], "CM": [11.0, 11.0]},
}


def ccii(sizes=None):
    """Class-AB CCII with an amplifier-held X port and a quasi-floating NMOS gate.

    The NMOS pair M1 and M2 compares Y with X and drives the PMOS gate GA.
    MP and MN push and pull X. The gate GN of MN follows GA through Cc, and its
    DC level comes from the bias diode MB through the high-ohmic device MR, so MN
    carries a mirrored quiescent current while the pair sets MP to match it.
    MPZ and MNZ copy MP and MN to Z. CM, in series with the triode device MZ,
    splits the poles at GA and X, so the X loop settles with a picofarad of
    input capacitor on X.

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
        mirror_p = row("mirror_p", kit.PMOS, 1.0, "VDD", {
            "M3": ("D2", "D2"), "M4": ("GA", "D2"), "MP": ("X", "GA"), "MPZ": ("Z", "GA")})
        # MR holds the DC level of GN. Its gate comes from the diode MRB, fed a
        # small current by MS, so MR conducts at a few hundred nanoamps of
        # inversion charge and its resistance tracks across corners. A cut-off
        # device would let the gate leakage of MN pull GN away from IBIAS.
        hold = row("hold", kit.NMOS, 0.3, "IBIAS", {"MRB": ("VR", "VR"), "MR": ("GN", "VR")})
        # MZ is a triode resistor in series with CM. Its zero cancels the output
        # pole at X, which otherwise leaves the X loop ringing at about 90 MHz.
        null = row("null", kit.NMOS, 0.5, "X", {"MZ": ("XM", "VDD")}, matched=False)
        feed = row("feed", kit.PMOS, 0.3, "VDD", {"MS": ("VR", "D2")}, matched=False)
        caps = tuple(Cap(name, plus, minus, *(float(side) for side in sizes["caps"][name]))
                     for name, plus, minus in (("CC", "GN", "GA"), ("CM", "XM", "GA")))
    except (KeyError, TypeError, ValueError) as error:
        raise CellError(f"ccii sizes are incomplete or garbled: {error!r}") from None
    # PMOS well on top, the substrate rows below; X, GA and GN run between the two middle tiers
    floorplan = (
        (Compartment(("MS",)),),
        (Compartment(("MP", "MPZ"), centroid=True), Compartment(("M3", "M4"))),
        (Compartment(("M1", "M2"), centroid=True), Compartment(("MN", "MNZ"), centroid=True)),
        (Compartment(("MB", "MT")),),
        (Compartment(("MRB", "MR", "MZ")),),
    )
    return Cell(
        "ccii",
        ports=("X", "Y", "Z", "IBIAS", "VDD", "VSS"),
        groups=(mirror_n, pair, mirror_p, hold, feed, null),
        caps=caps,
        floorplan=floorplan,
    )


CELLS = {"ccii": ccii}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise KeyError(f"no cell {name!r}; known: {', '.join(CELLS)}") from None
