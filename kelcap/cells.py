"""Design descriptions of the drawn cells, read by both the netlister and the layout."""

from dataclasses import dataclass, field

from . import kit


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    fingers: int


@dataclass(frozen=True)
class Group:
    """One row of fingers that share a source net, a finger width and a length.

    Every device of the row has an even finger count, because fingers come in
    pairs around a drain. The row ends carry one dummy finger each, gate tied
    to the off rail and both sides on the source net.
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
        return self.bulk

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
class Cell:
    name: str
    ports: tuple
    groups: tuple
    caps: tuple = field(default_factory=tuple)

    def device(self, name):
        for group in self.groups:
            for mos in group.devices:
                if mos.name == name:
                    return group, mos
        raise KeyError(name)


def ccii():
    """Class-AB CCII with an amplifier-held X port and a quasi-floating NMOS gate.

    The NMOS pair M1 and M2 compares Y with X and drives the PMOS gate GA.
    MP and MN push and pull X. The gate GN of MN follows GA through Cc, and its
    DC level comes from the bias diode MB through the high-ohmic device MR, so MN
    carries a mirrored quiescent current while the pair sets MP to match it.
    MPZ and MNZ copy MP and MN to Z. CM, in series with the triode device MZ,
    splits the poles at GA and X, so the X loop settles with a picofarad of
    input capacitor on X.
    """
    mirror_n = Group(
        "mirror_n", kit.NMOS, finger_w=0.5, length=0.5, source="VSS",
        devices=(
            Mos("MB", "IBIAS", "IBIAS", 4),
            Mos("MT", "TAIL", "IBIAS", 8),
            Mos("MN", "X", "GN", 8),
            Mos("MNZ", "Z", "GN", 8),
        ),
    )
    pair = Group(
        "pair", kit.NMOS, finger_w=2.0, length=0.5, source="TAIL",
        devices=(
            Mos("M1", "GA", "Y", 8),
            Mos("M2", "D2", "X", 8),
        ),
    )
    mirror_p = Group(
        "mirror_p", kit.PMOS, finger_w=1.0, length=0.3, source="VDD",
        devices=(
            Mos("M3", "D2", "D2", 4),
            Mos("M4", "GA", "D2", 4),
            Mos("MP", "X", "GA", 8),
            Mos("MPZ", "Z", "GA", 8),
        ),
    )
    # MR holds the DC level of GN. Its gate comes from the diode MRB, fed a
    # small current by MS, so MR conducts at a few hundred nanoamps of
    # inversion charge and its resistance tracks across corners. A cut-off
    # device would let the gate leakage of MN pull GN away from IBIAS.
    hold = Group(
        "hold", kit.NMOS, finger_w=0.3, length=2.0, source="IBIAS",
        devices=(
            Mos("MRB", "VR", "VR", 8),
            Mos("MR", "GN", "VR", 2),
        ),
    )
    # MZ is a triode resistor in series with CM. Its zero cancels the output
    # pole at X, which otherwise leaves the X loop ringing at about 90 MHz.
    null = Group(
        "null", kit.NMOS, finger_w=0.5, length=0.7, source="X",
        devices=(Mos("MZ", "XM", "VDD", 2),),
        matched=False,
    )
    feed = Group(
        "feed", kit.PMOS, finger_w=0.3, length=8.0, source="VDD",
        devices=(Mos("MS", "VR", "D2", 2),),
        matched=False,
    )
    return Cell(
        "ccii",
        ports=("X", "Y", "Z", "IBIAS", "VDD", "VSS"),
        groups=(mirror_n, pair, mirror_p, hold, feed, null),
        caps=(
            Cap("CC", "GN", "GA", 10.0, 10.0),
            Cap("CM", "XM", "GA", 11.0, 11.0),
        ),
    )


CELLS = {"ccii": ccii}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise KeyError(f"no cell {name!r}; known: {', '.join(CELLS)}") from None
