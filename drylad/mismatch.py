"""Mismatch of the thick-oxide devices"""

import math
import re
from pathlib import Path

from .corners import KitError, kit_root as find_kit_root

# The coefficients come from ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib
# and are applied per instance by the agauss() terms of sg13g2_moshv_mod_mismatch.lib, which
# section mos_tt_mismatch of cornerMOShv.lib switches in.
MODELS = Path("libs.tech/ngspice/models")
COEFFICIENTS = MODELS / "sg13g2_moshv_mismatch.lib"
SUBCIRCUITS = MODELS / "sg13g2_moshv_mod_mismatch.lib"

# Device names and their prefix in the kit's parameter names
PREFIXES = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}
NAMES = ("delvto", "factuo", "dw", "dl")

# Area term the kit divides delvto_mm and factuo_mm by (w and l in m, so W L in um^2)
AREA_TERM = "m*l*w*1e12"

PARAMETER = re.compile(r"\s*\.param\s+(\w+)(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"\s*=\s*(\S+)\s*$")


def _prefix(device):
    try:
        return PREFIXES[device]
    except KeyError:
        raise KitError(f"no mismatch data for device {device!r}, known: "
                       f"{', '.join(PREFIXES)}") from None


def _read_parameters(path, names):
    """Values of the named .param lines of a kit file."""
    if not path.is_file():
        raise KitError(f"{path}: kit mismatch file is missing")

    # Collect every .param line by name
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = PARAMETER.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append((number, match.group(2)))

    # Read each wanted value
    values = {}
    for name in names:
        lines = found.get(name.lower())
        if not lines:
            raise KitError(f"{path}: no .param {name}")
        if len(lines) > 1:
            raise KitError(f"{path}: .param {name} is set on lines "
                           f"{', '.join(str(n) for n, _ in lines)}")
        number, rest = lines[0]
        match = ASSIGNMENT.match(rest)
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise KitError(f"{path}:{number}: cannot read .param {name} from {rest.strip()!r}")
        values[name] = value
    return values


def _check_scaling(path, prefix):
    """Make sure the kit still scales the draws as this module assumes."""
    if not path.is_file():
        raise KitError(f"{path}: kit mismatch model file is missing")
    text = re.sub(r"\s+", "", path.read_text().lower())

    # Check the area term of the threshold and mobility draws
    for name in ("delvto", "factuo"):
        terms = set(re.findall(rf"{prefix}_{name}_mm/sqrt\(([^)]*)\)", text))
        if terms != {AREA_TERM}:
            raise KitError(f"{path}: {prefix}_{name}_mm is not divided by sqrt({AREA_TERM}) "
                           f"alone (found {sorted(terms) or 'no use'})")

    # Check the width and length draws
    for name, size in (("dw", "w"), ("dl", "l")):
        if f"{size}='agauss({size},{prefix}_{name}_mm," not in text:
            raise KitError(f"{path}: no agauss draw of {size} with {prefix}_{name}_mm")


def kit_parameters(device, kit_root=None):
    """Mismatch coefficients of one device of the kit.

    The result holds a_vt_mv_um (sigma of delvto times sqrt(W L), mV um), a_beta_pct_um
    (sigma of factuo times sqrt(W L), % um), dw_nm and dl_nm (sigma of the drawn width and
    length, nm) and the file they were read from. The kit draws delvto and factuo for each
    device, so a_vt and a_beta are one device's figures and not those of a pair difference.
    """
    prefix = _prefix(device)
    root = Path(kit_root) if kit_root is not None else find_kit_root()
    path = root / COEFFICIENTS
    values = _read_parameters(path, [f"{prefix}_{name}_mm" for name in NAMES])
    _check_scaling(root / SUBCIRCUITS, prefix)
    return {
        "a_vt_mv_um": values[f"{prefix}_delvto_mm"] * 1e3,
        "a_beta_pct_um": values[f"{prefix}_factuo_mm"] * 1e2,
        "dw_nm": values[f"{prefix}_dw_mm"] * 1e9,
        "dl_nm": values[f"{prefix}_dl_mm"] * 1e9,
        "file": path,
    }


def _area(w_um, l_um, ng, m):
    """Gate area in um^2 that the kit scales the draws with."""
    for name, value in (("w_um", w_um), ("l_um", l_um)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive length, not {value!r}")
    for name, value in (("ng", ng), ("m", m)):
        if int(value) != value or value < 1:
            raise ValueError(f"{name} must be a whole number from 1, not {value!r}")

    # Leave ng out, because the kit's w is the total width of all fingers
    return w_um * l_um * m


def sigma_vth(device, w_um, l_um, ng=1, m=1, kit_root=None):
    """Sigma of one device's threshold voltage, in V."""
    area = _area(w_um, l_um, ng, m)
    kit = kit_parameters(device, kit_root)
    return kit["a_vt_mv_um"] * 1e-3 / math.sqrt(area)


def sigma_beta(device, w_um, l_um, ng=1, m=1, kit_root=None):
    """Relative sigma of one device's current factor.

    It adds the kit's drawn width and length spread (dW/W and dL/L) to the factuo term,
    because at the smallest sizes they are of the same order.
    """
    area = _area(w_um, l_um, ng, m)
    kit = kit_parameters(device, kit_root)
    mobility = kit["a_beta_pct_um"] * 1e-2 / math.sqrt(area)
    width = kit["dw_nm"] * 1e-3 / w_um
    length = kit["dl_nm"] * 1e-3 / l_um
    return math.sqrt(mobility ** 2 + width ** 2 + length ** 2)


def mirror_sigma(device, w_um, l_um, ng, gm_id, m=1, kit_root=None):
    """Relative sigma of the output current of a 1:1 mirror of two such devices.

    Each device draws its own threshold and current factor, so the pair difference is
    sqrt(2) times one device's spread:
    sigma(dI/I) = sqrt(2) * sqrt((gm/ID * sigma_vt)^2 + sigma_beta^2), with gm/ID in 1/V.
    """
    if not (math.isfinite(gm_id) and gm_id > 0):
        raise ValueError(f"gm_id must be positive, in 1/V, not {gm_id!r}")
    threshold = sigma_vth(device, w_um, l_um, ng, m, kit_root)
    beta = sigma_beta(device, w_um, l_um, ng, m, kit_root)
    return math.sqrt(2.0) * math.hypot(gm_id * threshold, beta)


RESISTORS = MODELS / "resistors_mod_mismatch.lib"


def rppd_parameters(kit_root=None):
    """smm_rsh (% um) and smm_w (um^1.5) of the kit's rppd mismatch model."""
    root = Path(kit_root) if kit_root is not None else find_kit_root()
    path = root / RESISTORS
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error})") from None
    match = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{path}: no rppd subcircuit")
    values = {}
    for name in ("smm_rsh", "smm_w"):
        found = re.findall(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", match.group(1), re.M)
        if len(found) != 1:
            raise KitError(f"{path}: rppd has {len(found)} values of {name}, not one")
        values[name] = float(found[0])
    return values


def rppd_sigma(w_um, l_um, kit_root=None):
    """Relative sigma of one rppd's resistance from its sheet and width terms (R3 model)."""
    area = _area(w_um, l_um, 1, 1)
    kit = rppd_parameters(kit_root)
    sheet = kit["smm_rsh"] * 1e-2 / math.sqrt(area)
    width = kit["smm_w"] / math.sqrt(l_um) / w_um
    return math.hypot(sheet, width)
