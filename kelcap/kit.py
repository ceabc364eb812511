"""SG13G2 facts that the rest of kelcap stands on."""

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CMIM = "cap_cmim"

MOS_LIB = "cornerMOSlv.lib"
CAP_LIB = "cornerCAP.lib"

# drawn minimum length of the LV devices
L_MIN = {NMOS: 0.13, PMOS: 0.13}

# GDS layer (number, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str
    res: str

    @property
    def mos_section(self):
        return f"mos_{self.process}"

    @property
    def cap_section(self):
        return f"cap_{self.cap}"


CORNERS = {
    "tt": Corner("tt", "tt", 27, 1.2, "typ", "typ"),
    "slow_hot": Corner("slow_hot", "ss", 125, 1.2, "wcs", "wcs"),
    "fast_cold": Corner("fast_cold", "ff", -40, 1.2, "bcs", "bcs"),
}

# crossings run outside CI, one bench run each
CROSSINGS = {
    "ss_cold": Corner("ss_cold", "ss", -40, 1.2, "typ", "typ"),
    "ff_hot_low": Corner("ff_hot_low", "ff", 125, 1.08, "typ", "typ"),
    "ss_hot_capbcs": Corner("ss_hot_capbcs", "ss", 125, 1.2, "bcs", "typ"),
    "ff_cold_capwcs": Corner("ff_cold_capwcs", "ff", -40, 1.2, "wcs", "typ"),
    "tt_low": Corner("tt_low", "tt", 27, 1.08, "typ", "typ"),
}

ALL_CORNERS = {**CORNERS, **CROSSINGS}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    name: str = KIT

    @property
    def root(self):
        return self.pdk_root / self.name

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def klayout_tech(self):
        return self.root / "libs.tech" / "klayout"

    def model_file(self, name):
        return self.models / name

    def env(self):
        """Environment for an ngspice run that loads the kit's .spiceinit."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.pdk_root)
        env["PDK"] = self.name
        env["OMP_NUM_THREADS"] = "1"
        return env

    def lib_lines(self, corner):
        return [
            f".lib {self.model_file(MOS_LIB)} {corner.mos_section}",
            f".lib {self.model_file(CAP_LIB)} {corner.cap_section}",
        ]


def load(name=KIT, pdk_root=None):
    """The kit on this machine; stops with a clear error when anything is missing."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported here: kelcap builds for {KIT} only")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Kit(Path(root), name)
    if not kit.root.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT={root}")
    for path in (kit.spiceinit, kit.model_file(MOS_LIB), kit.model_file(CAP_LIB)):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
    return kit


def corner(name):
    try:
        return ALL_CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(ALL_CORNERS)}") from None
