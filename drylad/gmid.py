"""gm/ID tables of the thick-oxide devices"""

import json
import math
import zipfile
import zlib
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from .corners import CORNERS, KitError, corner as corner_of, kit_root

DEVICES = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}

# Intrinsic capacitances of the gate, drain and bulk rows, which leave out the overlap
# and junction capacitances, so those come as quantities of their own
CAPACITANCES = ("cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cbb", "cbg", "cbd", "cbs",
                "cgsol", "cgdol", "cjs", "cjd")
QUANTITIES = ("ids", "gm", "gds", "gmb", "vth", "vdss", "sid", "sfl") + CAPACITANCES

# Quantities that scale with width; the others are voltages
PER_WIDTH = ("ids", "gm", "gds", "gmb", "sid", "sfl") + CAPACITANCES
VDS = (0.2, 0.5, 1.0, 1.6, 2.2)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0)
VGS_STOP = 3.3
VGS_STEP = 0.01
FORMAT = 2

# The table devices have one finger, and the kit's overlap and junction capacitances per
# width change with the finger count (shared diffusions, and NMOS overlap edges), so a
# run at tt gives their ratio to one finger against the count
EXTRINSIC = ("cgsol", "cgdol", "cjs", "cjd")
FINGER_COUNTS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48)
FINGER_BIAS = {"sg13_hv_nmos": "d g 0 0", "sg13_hv_pmos": "dp gp vdd vdd"}
FINGERS_FILE = "fingers.json"

# Surface potential 2 phi used to mix across vsb points
BODY_POTENTIAL = 0.7

# Least current density (A per um of width) that a look-up uses
DENSITY_FLOOR = 1e-11

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class TableError(ValueError):
    pass


def _device(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, known: {', '.join(DEVICES)}")
    return DEVICES[device]


def _vector(device, instance, quantity):
    return f"@n.xdut.x{instance}.n{device}[{quantity}]"


def sweep_one(device, corner_name, finger_set, dut_folder, run_folder, kit):
    """One ngspice run: every length at one finger width, over VSB, VDS and VGS."""
    sign = _device(device)
    corner = corner_of(corner_name)
    instances = [item["name"] for item in finger_set["instances"]]
    saves = [_vector(device, name, q) for name in instances for q in QUANTITIES]
    deck = TEMPLATES.get_template("gmid_sweep.sp.j2").render(
        device=device, corner=corner, finger_width=finger_set["finger_width_um"],
        dut=str(Path(dut_folder).resolve() / finger_set["netlist"]),
        subcircuit=finger_set["subcircuit"], sign=sign, saves=saves,
        vsb_values=VSB, vds_values=VDS, vgs_stop=VGS_STOP, vgs_step=VGS_STEP)
    ngspice.run(deck, run_folder, kit, name="sweep")

    # Read every sweep into (length, vds, vsb, vgs) per quantity
    points = int(round(VGS_STOP / VGS_STEP)) + 1
    data = {q: np.zeros((len(instances), len(VDS), len(VSB), points)) for q in QUANTITIES}
    vgs = None
    for b in range(len(VSB)):
        for d in range(len(VDS)):
            columns = ngspice.read_columns(Path(run_folder) / f"sweep_{b}_{d}.txt", saves)
            scale = next(iter(columns.values()))
            if len(scale) != points:
                raise TableError(f"{run_folder}: sweep {b} {d} has {len(scale)} points, not {points}")
            vgs = np.abs(scale)
            for i, name in enumerate(instances):
                for q in QUANTITIES:
                    data[q][i, d, b] = columns[_vector(device, name, q)]

            # Drop the text data once read, the deck and log stay in the run folder
            (Path(run_folder) / f"sweep_{b}_{d}.txt").unlink()
    return vgs, data


def sweep(dut_folder, out_folder, devices=None, corners=None, kit="ihp-sg13g2", workers=None,
          progress=print):
    """Sweep every device at every corner and write one table per device and corner."""
    kit_root(kit)
    dut_folder, out_folder = Path(dut_folder), Path(out_folder)
    index_path = dut_folder / "index.json"
    if not index_path.is_file():
        raise TableError(f"{index_path}: no device index, run the Hdl21 generator first")
    index = json.loads(index_path.read_text())
    devices = list(DEVICES) if devices is None else devices
    corners = list(CORNERS) if corners is None else corners
    jobs, keys = [], []
    for device in devices:
        _device(device)
        if device not in index:
            raise TableError(f"{index_path}: no devices for {device}")
        for corner_name in corners:
            corner_of(corner_name)
            for finger_set in index[device]["sets"]:
                folder = out_folder / "runs" / f"{device}_{corner_name}_w{finger_set['finger_width_um']:g}"
                jobs.append((sweep_one, (device, corner_name, finger_set, dut_folder, folder, kit)))
                keys.append((device, corner_name, finger_set))
    progress(f"gmid: {len(jobs)} ngspice runs for {len(devices)} devices at {len(corners)} corners")
    results = ngspice.run_all(jobs, workers, progress=lambda text: progress(f"gmid: {text}"))

    # Assemble and write one table per device and corner
    written = []
    for device in devices:
        for corner_name in corners:
            parts = [(key[2], result) for key, result in zip(keys, results)
                     if key[0] == device and key[1] == corner_name]
            parts.sort(key=lambda part: part[0]["finger_width_um"])
            lengths = [item["l_um"] for item in parts[0][0]["instances"]]
            widths = [part[0]["finger_width_um"] for part in parts]
            vgs = parts[0][1][0]
            arrays = {q: np.stack([result[1][q] for _, result in parts], axis=1)
                      for q in QUANTITIES}
            # Take magnitudes of currents, conductances, noise and voltages so that both
            # types read alike. Every capacitance keeps the model's own sign, because the
            # transcapacitances (cds, cdg, cbd) change sign with the region.
            for q in QUANTITIES:
                if q not in CAPACITANCES:
                    arrays[q] = np.abs(arrays[q])
            for q in PER_WIDTH:
                arrays[q] = arrays[q] / np.array(widths)[None, :, None, None, None]
            path = out_folder / f"{device}_{corner_name}.npz"
            corner = corner_of(corner_name)
            np.savez_compressed(path, format=FORMAT, kit=kit, device=device, corner=corner_name,
                                temp=corner.temp, mos=corner.mos, l_um=np.array(lengths),
                                finger_width_um=np.array(widths), vds=np.array(VDS),
                                vsb=np.array(VSB), vgs=vgs,
                                **{q: arrays[q].astype(np.float32) for q in QUANTITIES})
            written.append(path)
            progress(f"gmid: wrote {path}")
    written.append(sweep_fingers(out_folder, kit, devices, progress))
    return written


def _finger_name(device, width, count):
    return f"x{device[-4]}_{str(width).replace('.', 'p')}_{count}"


def sweep_fingers(out_folder, kit="ihp-sg13g2", devices=None, progress=print):
    """Finger count and layout ratios of the capacitances, from one deck at tt.

    The finger count ratio is each extrinsic capacitance per width at a count over one
    finger's. The layout ratio is each capacitance with pre_layout=0, as the extracted
    devices run, over the kit's default pre_layout=1, whose overlaps include an allowance
    for the wiring that the extraction then adds itself."""
    devices = list(DEVICES) if devices is None else devices
    widths = sorted({width for device in devices
                     for width in _table_axis(out_folder, device, "finger_width_um")})
    lengths = {device: _table_axis(out_folder, device, "l_um") for device in devices}
    lines = ["* finger count and layout study at tt", f".lib cornerMOShv.lib {CORNERS['tt'].mos}",
             ".temp 27", "vd d 0 0.8", "vg g 0 0.75", "vdp dp 0 2.5", "vgp gp 0 2.3",
             "vdd vdd 0 3.3"]
    prints = []
    for device in devices:
        for width in widths:
            for count in FINGER_COUNTS:
                name = _finger_name(device, width, count)
                lines.append(f"{name} {FINGER_BIAS[device]} {device} w={width * count:g}u l=1u "
                             f"ng={count}")
                prints += [f"print @n.{name}.n{device}[{q}]" for q in EXTRINSIC]
            for length in lengths[device]:
                for layout in (1, 0):
                    name = _layout_name(device, width, length, layout)
                    lines.append(f"{name} {FINGER_BIAS[device]} {device} w={width:g}u "
                                 f"l={length:g}u ng=1 pre_layout={layout}")
                    prints += [f"print @n.{name}.n{device}[{q}]" for q in CAPACITANCES]
    lines += [".control", "set num_threads=1", "option numdgt=7", "op", *prints, ".endc", ".end"]
    folder = Path(out_folder) / "runs" / "fingers"
    ngspice.run("\n".join(lines) + "\n", folder, kit, name="fingers")
    log = (folder / "fingers.log").read_text()

    # Collect the printed values
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("@n."):
            values[parts[0].strip()] = float(parts[1])

    def value(name, device, q):
        key = f"@n.{name}.n{device}[{q}]"
        if key not in values:
            raise TableError(f"{folder}: {key} was not printed")
        return values[key]

    # Divide each count's value per width by one finger's
    ratios, layout = {}, {}
    for device in devices:
        for q in EXTRINSIC:
            for width in widths:
                one = value(_finger_name(device, width, 1), device, q) / width
                if not one > 0:
                    raise TableError(f"{folder}: {device} {q} of one {width:g} um finger is {one}")
                ratios.setdefault(device, {}).setdefault(q, {})[f"{width:g}"] = [
                    value(_finger_name(device, width, count), device, q) / (width * count) / one
                    for count in FINGER_COUNTS]

        # Take the layout ratio of each capacitance, or 1 where the default is near zero
        for q in CAPACITANCES:
            for length in lengths[device]:
                row = []
                for width in widths:
                    before = value(_layout_name(device, width, length, 1), device, q)
                    after = value(_layout_name(device, width, length, 0), device, q)
                    scale = abs(value(_layout_name(device, width, length, 1), device, "cgg"))
                    row.append(after / before if abs(before) > 1e-3 * scale else 1.0)
                layout.setdefault(device, {}).setdefault(q, {})[f"{length:g}"] = row
    path = Path(out_folder) / FINGERS_FILE
    path.write_text(json.dumps({"format": FORMAT, "counts": FINGER_COUNTS, "ratios": ratios,
                                "widths": widths, "lengths": lengths, "layout": layout},
                               indent=1) + "\n")
    progress(f"gmid: wrote {path}")
    return path


def _layout_name(device, width, length, layout):
    return (f"xl{device[-4]}_{str(width).replace('.', 'p')}_{str(length).replace('.', 'p')}"
            f"_{layout}")


def _table_axis(out_folder, device, axis):
    """One axis of a device's tt table, which the finger deck follows."""
    path = Path(out_folder) / f"{device}_tt.npz"
    if not path.is_file():
        raise TableError(f"{path}: no tt table to take the {axis} from")
    with np.load(path) as data:
        return sorted(float(value) for value in data[axis])


class Table:
    """Per-width quantities of one device at one corner against gm/ID, L, VDS, VSB and finger width."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no such table, run make tables")
        try:
            with np.load(self.path) as data:
                content = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{self.path}: unreadable table ({error})") from None
        required = ("format", "device", "corner", "l_um", "finger_width_um", "vds", "vsb",
                    "vgs") + QUANTITIES
        missing = [key for key in required if key not in content]
        if missing:
            raise TableError(f"{self.path}: table lacks {', '.join(missing)}")
        if int(content["format"]) != FORMAT:
            raise TableError(f"{self.path}: format {int(content['format'])}, expected {FORMAT}")
        self.device = str(content["device"])
        self.corner = str(content["corner"])
        self.lengths = content["l_um"].astype(float)
        self.widths = content["finger_width_um"].astype(float)
        self.vds = content["vds"].astype(float)
        self.vsb = content["vsb"].astype(float)
        self.vgs = content["vgs"].astype(float)
        shape = (len(self.lengths), len(self.widths), len(self.vds), len(self.vsb), len(self.vgs))
        self.data = {}
        for q in QUANTITIES:
            array = content[q].astype(float)
            if array.shape != shape:
                raise TableError(f"{self.path}: {q} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{self.path}: {q} holds values that are not finite")
            self.data[q] = array
        self._branches = {}
        self.fingers = None

    @classmethod
    def load(cls, device, corner, folder="build/gmid", kit="ihp-sg13g2"):
        _device(device)
        corner_of(corner)
        if kit not in ("ihp-sg13g2",):
            raise KitError(f"unknown kit {kit!r}, known: ihp-sg13g2")
        table = cls(Path(folder) / f"{device}_{corner}.npz")
        if (table.device, table.corner) != (device, corner):
            raise TableError(f"{table.path}: holds {table.device} at {table.corner}")
        table.fingers = _read_fingers(Path(folder) / FINGERS_FILE, device)
        return table

    def layout_ratio(self, quantity, length, finger_width):
        """A capacitance of an extracted device (pre_layout=0) over the table's."""
        if self.fingers is None:
            raise TableError(f"{self.path}: loaded without {FINGERS_FILE}")
        lengths = np.array(self.fingers["lengths"])
        widths = np.array(self.fingers["widths"])
        rows = self.fingers["layout"][quantity]
        out = 0.0
        for i, weight_l in _weights("L", length, lengths, True):
            for j, weight_w in _weights("finger width", finger_width, widths, True):
                out += weight_l * weight_w * rows[f"{lengths[i]:g}"][j]
        return out

    def finger_ratio(self, quantity, finger_width, count):
        """Extrinsic capacitance per width at count fingers over that of one finger."""
        if self.fingers is None:
            raise TableError(f"{self.path}: loaded without {FINGERS_FILE}")
        counts = np.array(self.fingers["counts"], dtype=float)
        widths = sorted(self.fingers["ratios"][quantity], key=float)
        grid = np.array([float(w) for w in widths])
        count = float(min(max(count, counts[0]), counts[-1]))

        # Mix across finger widths in log, across counts in 1 / count
        out = 0.0
        for k, weight in _weights("finger width", finger_width, grid, True):
            curve = np.array(self.fingers["ratios"][quantity][widths[k]])
            out += weight * float(np.interp(1 / count, 1 / counts[::-1], curve[::-1]))
        return out

    def _branch(self, i, j, d, b):
        """Start and end of the grid curve on which gm/ID falls with VGS, cached."""
        key = (i, j, d, b)
        if key not in self._branches:
            ids = self.data["ids"][i, j, d, b]
            gm = self.data["gm"][i, j, d, b]
            ratio = np.where(ids > 0, gm / np.maximum(ids, 1e-30), 0.0)

            # Start at the peak of gm/ID. Below the density floor the junction leakage
            # makes gm/ID meaningless, so that part is left out.
            valid = np.nonzero(ids >= DENSITY_FLOOR)[0]
            if len(valid) < 2:
                raise TableError(f"{self.device} at L {self.lengths[i]:g} um never reaches "
                                 f"{DENSITY_FLOOR:g} A/um")
            top = int(valid[0] + np.argmax(ratio[valid[0]:]))
            rising = np.nonzero(np.diff(ratio[top:]) >= 0)[0]
            end = len(ratio) if len(rising) == 0 else top + rising[0] + 1
            if end - top < 2:
                raise TableError(f"{self.path}: the curve at L {self.lengths[i]:g} um has no "
                                 "falling gm/ID branch")
            logs = np.log(np.maximum(ids[top:end], 1e-300))
            self._branches[key] = (top, end, ratio[top:end], logs)
        return self._branches[key]

    def _curve(self, i, j, d, b, gm_id=None, density=None):
        """Every quantity at one grid point where gm/ID, or else the current density, is met."""
        top, end, ratio, logs = self._branch(i, j, d, b)
        where = (f"{self.device} at L {self.lengths[i]:g} um, finger width {self.widths[j]:g} um, "
                 f"vds {self.vds[d]:g} V, vsb {self.vsb[b]:g} V")
        if gm_id is not None:
            if not ratio[-1] <= gm_id <= ratio[0]:
                raise TableError(f"gm/ID {gm_id:g} is outside {ratio[-1]:.3g} to {ratio[0]:.3g} /V "
                                 f"for {where}")
            k = int(np.clip(np.searchsorted(-ratio, -gm_id, side="right") - 1, 0, len(ratio) - 2))
            fraction = (ratio[k] - gm_id) / (ratio[k] - ratio[k + 1])
        else:
            target = np.log(density)
            if np.any(np.diff(logs) <= 0):
                raise TableError(f"the current of {where} does not rise along its gm/ID branch")
            if not logs[0] <= target <= logs[-1]:
                raise TableError(f"{density:g} A/um is outside {np.exp(logs[0]):.3g} to "
                                 f"{np.exp(logs[-1]):.3g} A/um for {where}")
            k = int(np.clip(np.searchsorted(logs, target, side="right") - 1, 0, len(logs) - 2))
            fraction = (target - logs[k]) / (logs[k + 1] - logs[k])
        k += top
        out = {"vgs": self.vgs[k] + fraction * (self.vgs[k + 1] - self.vgs[k])}
        for q in QUANTITIES:
            low, high = self.data[q][i, j, d, b, k], self.data[q][i, j, d, b, k + 1]
            out[q] = low + fraction * (high - low)
            if q in PER_WIDTH and low > 0 and high > 0:
                out[q] = np.exp(np.log(low) + fraction * (np.log(high) - np.log(low)))
        return out

    def _mix(self, length, vds, vsb, finger_width, **target):
        """Mix the grid points around the device, in logs for the positive per-width quantities."""
        weights = [_weights("L", length, self.lengths, True),
                   _weights("finger width", finger_width, self.widths, True),
                   _weights("vds", vds, self.vds, False),
                   _weights("vsb", vsb, self.vsb, "body")]
        total, logs = {}, {}
        for i, wi in weights[0]:
            for j, wj in weights[1]:
                for d, wd in weights[2]:
                    for b, wb in weights[3]:
                        weight = wi * wj * wd * wb
                        if weight == 0:
                            continue
                        for key, value in self._curve(i, j, d, b, **target).items():
                            total[key] = total.get(key, 0.0) + weight * value
                            if key in PER_WIDTH and value > 0 and logs.get(key, 0.0) is not None:
                                logs[key] = logs.get(key, 0.0) + weight * np.log(value)
                            elif key in PER_WIDTH:
                                logs[key] = None
        for key, value in logs.items():
            if value is not None:
                total[key] = float(np.exp(value))
        total = {key: float(value) for key, value in total.items()}
        total["gm_id"] = total["gm"] / total["ids"]
        total["ft_hz"] = total["gm"] / (2 * np.pi * total["cgg"])
        total["gain"] = total["gm"] / total["gds"]
        return total

    def at(self, gm_id, length, vds, vsb=0.0, finger_width=5.0):
        """Every quantity at a gm/ID: per-width ones per um of total width, voltages in V."""
        return self._mix(length, vds, vsb, finger_width, gm_id=gm_id)

    def at_current(self, current, width, length, vds, vsb=0.0, finger_width=5.0):
        """Every quantity of a device of total width (um) that carries current (A)."""
        if not current > 0 or not width > 0:
            raise TableError(f"current {current!r} and width {width!r} must be positive")
        return self._mix(length, vds, vsb, finger_width, density=current / width)

    def lookup(self, quantity, gm_id, length, vds, vsb=0.0, finger_width=5.0):
        values = self.at(gm_id, length, vds, vsb, finger_width)
        if quantity not in values:
            raise TableError(f"unknown quantity {quantity!r}, known: {', '.join(values)}")
        return values[quantity]

    def width(self, current, gm_id, length, vds, vsb=0.0, finger_width=5.0):
        """Total width in um that carries current (A) at gm/ID."""
        if not current > 0:
            raise TableError(f"current {current!r} must be positive")
        return current / self.lookup("ids", gm_id, length, vds, vsb, finger_width)


def _read_fingers(path, device):
    if not path.is_file():
        raise TableError(f"{path}: no finger count ratios, run make tables")
    try:
        data = json.loads(path.read_text())
        if data["format"] != FORMAT:
            raise TableError(f"{path}: format {data['format']}, expected {FORMAT}")
        counts = [int(count) for count in data["counts"]]
        ratios = data["ratios"][device]
        for q in EXTRINSIC:
            for curve in ratios[q].values():
                if len(curve) != len(counts) or not all(
                        isinstance(value, (int, float)) and value > 0 for value in curve):
                    raise TableError(f"{path}: {device} {q} has a bad ratio curve")
        widths = [float(width) for width in data["widths"]]
        lengths = [float(length) for length in data["lengths"][device]]
        layout = data["layout"][device]
        for q in CAPACITANCES:
            for row in (layout[q][f"{length:g}"] for length in lengths):
                if len(row) != len(widths) or not all(
                        isinstance(value, (int, float)) and math.isfinite(value) for value in row):
                    raise TableError(f"{path}: {device} {q} has a bad layout ratio row")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: unreadable finger count ratios ({error})") from None
    return {"counts": counts, "ratios": ratios, "widths": widths, "lengths": lengths,
            "layout": layout}


def _weights(axis, value, grid, log):
    """Linear interpolation weights on a grid, never beyond its ends."""
    if not grid[0] - 1e-12 <= value <= grid[-1] + 1e-12:
        raise TableError(f"{axis} {value:g} is outside the table, {grid[0]:g} to {grid[-1]:g}")
    if len(grid) == 1:
        return [(0, 1.0)]
    k = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    low, high = grid[k], grid[k + 1]
    if log == "body":
        # Threshold moves with sqrt(2 phi + vsb), so vgs mixes straight in that variable
        def body(v):
            return np.sqrt(v + BODY_POTENTIAL)
        fraction = (body(value) - body(low)) / (body(high) - body(low))
    elif log:
        fraction = (np.log(value) - np.log(low)) / (np.log(high) - np.log(low))
    else:
        fraction = (value - low) / (high - low)
    fraction = float(np.clip(fraction, 0.0, 1.0))
    return [(k, 1 - fraction), (k + 1, fraction)]
