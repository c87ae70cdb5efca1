"""Process corners of the kit"""

import os
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    temp: float


# The three signoff corners, then the two crossings
CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", "cap_typ", 27.0),
    "ss_85c": Corner("ss_85c", "mos_ss", "res_wcs", "cap_wcs", 85.0),
    "ff_m40c": Corner("ff_m40c", "mos_ff", "res_bcs", "cap_bcs", -40.0),
    "ss_m40c": Corner("ss_m40c", "mos_ss", "res_wcs", "cap_wcs", -40.0),
    "ff_85c": Corner("ff_85c", "mos_ff", "res_bcs", "cap_bcs", 85.0),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}, known: {', '.join(CORNERS)}") from None


def kit_root(kit="ihp-sg13g2"):
    """Folder of the kit under PDK_ROOT, which must exist."""
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}, known: {', '.join(KITS)}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / "libs.tech/ngspice/.spiceinit").is_file():
        raise KitError(f"kit {kit} has no ngspice set-up under {root}")
    return root
