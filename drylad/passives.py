"""Passive tables of cap_cmim and rppd"""

import argparse
import json
import math
import os
import re
import sys
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .corners import CORNERS, KITS, Corner, KitError

FORMAT = 1
FREQUENCY = 1e6
DRIVE = 1.0
TEMPS = np.arange(-40.0, 126.0, 5.0)
TREF = 27.0

# Largest relative misfit a table may carry. The rppd line R = Rs l/w + Rend misses by up to
# 1.7% (bcs at -40 C) because the kit's head resistance scales as 1/w, which a single Rend
# cannot follow.
CMIM_LIMIT = 0.005

# The kit's least cmim, from its DRC deck: MIM.a, least width 1.14 um, and MIM.f, least
# area 1.30 um2 per device, on the 5 nm grid
MIM_WIDTH_UM = 1.14
MIM_AREA_UM2 = 1.30
GRID_UM = 0.005
RPPD_LIMIT = 0.02

NAME = re.compile(r"^[A-Za-z0-9_]+$")


class PassiveError(RuntimeError):
    pass


# Device sets

@dataclass(frozen=True)
class DeviceSet:
    subcircuit: str
    netlist: Path
    ports: tuple
    names: tuple
    node_ports: tuple
    w_um: np.ndarray
    l_um: np.ndarray


def subcircuit_ports(path, name):
    """Port order of a subcircuit, read from its .SUBCKT line and the lines that continue it."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            tokens = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                tokens += more[1:].split()
            return tuple(token for token in tokens if "=" not in token)
    raise PassiveError(f"{path}: no subcircuit {name}")


def device_set(dut_folder, label, fixed_ports):
    dut_folder = Path(dut_folder).resolve()
    path = dut_folder / "index.json"
    if not path.is_file():
        raise PassiveError(f"{path}: no device index, run the Hdl21 generator first")
    try:
        entry = json.loads(path.read_text())[label]
        subcircuit = entry["subcircuit"]
        netlist = dut_folder / entry["netlist"]
        instances = entry["instances"]
        names = tuple(str(item["name"]) for item in instances)
        node_ports = tuple(str(item["port"]) for item in instances)
        w_um = np.array([float(item["w_um"]) for item in instances])
        l_um = np.array([float(item["l_um"]) for item in instances])
    except (ValueError, KeyError, TypeError) as error:
        raise PassiveError(f"{path}: unreadable entry for {label} ({error!r})") from None
    if not netlist.is_file():
        raise PassiveError(f"{netlist}: netlist of {label} is missing")
    if len(names) < 3:
        raise PassiveError(f"{path}: {label} has {len(names)} sizes, the fit needs at least 3")
    bad = [n for n in (subcircuit,) + names + node_ports if not NAME.match(n)]
    if bad:
        raise PassiveError(f"{path}: names unfit for a deck: {', '.join(bad)}")
    if not (np.all(np.isfinite(w_um) & (w_um > 0)) and np.all(np.isfinite(l_um) & (l_um > 0))):
        raise PassiveError(f"{path}: {label} has a size that is not a positive number")
    ports = subcircuit_ports(netlist, subcircuit)
    missing = [p for p in fixed_ports + node_ports if p not in ports]
    if missing or len(ports) != len(fixed_ports) + len(node_ports):
        raise PassiveError(f"{netlist}: ports of {subcircuit} are {' '.join(ports)}, "
                           f"expected {' '.join(fixed_ports + node_ports)}")
    return DeviceSet(subcircuit, netlist, ports, names, node_ports, w_um, l_um)


def device_sets(dut_folder):
    return device_set(dut_folder, "cap_cmim", ("minus",)), device_set(dut_folder, "rppd", ("ret", "bn"))


# Deck and its results

def deck(cmim, rppd, corner):
    """One deck per corner: AC on every cmim, DC and a temperature sweep on every rppd."""
    cmim_nets = {"minus": "0", **{p: f"c_{n}" for p, n in zip(cmim.node_ports, cmim.names)}}
    rppd_nets = {"ret": "0", "bn": "0", **{p: f"r_{n}" for p, n in zip(rppd.node_ports, rppd.names)}}
    lines = [
        f"* passives at {corner.name}",
        f".lib cornerRES.lib {corner.res}",
        f".lib cornerCAP.lib {corner.cap}",
        f".include {cmim.netlist}",
        f".include {rppd.netlist}",
        f".temp {corner.temp:g}",
        "",
        f"xcmim {' '.join(cmim_nets[p] for p in cmim.ports)} {cmim.subcircuit}",
    ]
    lines += [f"vc_{n} c_{n} 0 dc 0 ac 1" for n in cmim.names]
    lines += [
        "",
        f"xrppd {' '.join(rppd_nets[p] for p in rppd.ports)} {rppd.subcircuit}",
        f"vdrive drive 0 dc {DRIVE:g}",
    ]
    lines += [f"vr_{n} drive r_{n} dc 0" for n in rppd.names]
    currents = " ".join(f"i(vr_{n})" for n in rppd.names)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    lines += [f"let cap_{n} = imag(-i(vc_{n})) / (2 * pi * {FREQUENCY:g})" for n in cmim.names]
    lines += [
        f"wrdata cmim.txt {' '.join(f'cap_{n}' for n in cmim.names)}",
        f"dc vdrive {DRIVE:g} {DRIVE:g} 1",
        f"wrdata rppd.txt {currents}",
        f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}",
        f"wrdata rppd_temp.txt {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def collect(folder, cmim, rppd):
    """Capacitances and resistances of one run, each checked for a positive finite value."""
    folder = Path(folder)
    try:
        caps = ngspice.read_columns(folder / "cmim.txt", [f"cap_{n}" for n in cmim.names])
        currents = [f"i(vr_{n})" for n in rppd.names]
        dc = ngspice.read_columns(folder / "rppd.txt", currents)
        sweep = ngspice.read_columns(folder / "rppd_temp.txt", currents)
    except ngspice.RunError as error:
        raise PassiveError(str(error)) from None
    if len(caps["frequency"]) != 1 or len(dc["v-sweep"]) != 1:
        raise PassiveError(f"{folder}: expected one AC and one DC point")
    temps = sweep["temp-sweep"]
    if len(temps) != len(TEMPS) or not np.allclose(temps, TEMPS):
        raise PassiveError(f"{folder}: temperature sweep does not run {TEMPS[0]:g} to {TEMPS[-1]:g} C")
    capacitance = np.array([caps[f"cap_{n}"][0] for n in cmim.names])
    resistance = np.array([DRIVE / dc[c][0] for c in currents])
    table = np.array([DRIVE / sweep[c] for c in currents]).T
    for label, values in (("capacitance", capacitance), ("resistance", resistance),
                          ("resistance over temperature", table)):
        if not np.all(np.isfinite(values) & (values > 0)):
            raise PassiveError(f"{folder}: {label} is not positive everywhere")
    return {"cmim_f": capacitance, "rppd_ohm": resistance, "rppd_temp_ohm": table}


def measure(dut_folder, folder, corner, kit="ihp-sg13g2"):
    cmim, rppd = device_sets(dut_folder)
    try:
        ngspice.run(deck(cmim, rppd, corner), folder, kit, name=f"passives_{corner.name}")
    except (ngspice.RunError, KitError) as error:
        raise PassiveError(str(error)) from None
    return collect(folder, cmim, rppd)


# Fits

def least_cmim_side():
    """Side in um of the smallest square cmim that MIM.a and MIM.f allow, on the grid."""
    side = max(MIM_WIDTH_UM, math.sqrt(MIM_AREA_UM2))
    return round(math.ceil(side / GRID_UM - 1e-9) * GRID_UM, 3)


def fit_cmim(w_um, l_um, capacitance, limit=CMIM_LIMIT):
    """Capacitance per area (F/m^2) and per perimeter (F/m), and the largest relative misfit."""
    w = np.asarray(w_um, float) * 1e-6
    l = np.asarray(l_um, float) * 1e-6
    capacitance = np.asarray(capacitance, float)
    terms = np.column_stack([w * l, 2 * (w + l)])
    area, perimeter = _weighted_fit(terms, capacitance, "cmim")
    residual = _residual(terms @ (area, perimeter), capacitance, limit, "cmim")
    return area, perimeter, residual


def fit_rppd(w_um, l_um, resistance, limit=RPPD_LIMIT):
    """Sheet resistance (ohm/sq), end resistance (ohm) and the largest relative misfit."""
    squares = np.asarray(l_um, float) / np.asarray(w_um, float)
    resistance = np.asarray(resistance, float)
    terms = np.column_stack([squares, np.ones_like(squares)])
    sheet, end = _weighted_fit(terms, resistance, "rppd")
    residual = _residual(terms @ (sheet, end), resistance, limit, "rppd")
    return sheet, end, residual


def _weighted_fit(terms, values, label):
    # Weight each row by 1/value so that every size counts alike in relative terms
    unknowns = terms.shape[1]
    if len(values) != len(terms) or len(values) <= unknowns or np.linalg.matrix_rank(terms) < unknowns:
        raise PassiveError(f"{label}: the sizes do not determine the fit")
    weights = 1.0 / values
    solution = np.linalg.lstsq(terms * weights[:, None], values * weights, rcond=None)[0]
    return tuple(float(x) for x in solution)


def _residual(fitted, values, limit, label):
    errors = np.abs(fitted / values - 1.0)
    worst = int(np.argmax(errors))
    if errors[worst] > limit:
        raise PassiveError(f"{label}: size {worst} misses the fit by {errors[worst]:.2%}, "
                           f"limit {limit:.2%}")
    return float(errors[worst])


def fit_temperature(temps, sheet):
    """Sheet resistance at 27 C and its linear and quadratic coefficients about 27 C."""
    offset = np.asarray(temps, float) - TREF
    quadratic, linear, constant = np.polyfit(offset, np.asarray(sheet, float), 2)
    return float(constant), float(linear / constant), float(quadratic / constant)


def tables(corner, kit, cmim, rppd, data):
    area, perimeter, cmim_residual = fit_cmim(cmim.w_um, cmim.l_um, data["cmim_f"])
    sheet, end, rppd_residual = fit_rppd(rppd.w_um, rppd.l_um, data["rppd_ohm"])
    fits = [fit_rppd(rppd.w_um, rppd.l_um, row) for row in data["rppd_temp_ohm"]]
    sheet_table = np.array([f[0] for f in fits])
    sheet_27, tc1, tc2 = fit_temperature(TEMPS, sheet_table)
    return {
        "format": FORMAT, "kit": kit, "corner": corner.name, "res": corner.res,
        "cap": corner.cap, "temp": corner.temp,
        "cmim_w_um": cmim.w_um, "cmim_l_um": cmim.l_um, "cmim_f": data["cmim_f"],
        "cmim_area": area, "cmim_perimeter": perimeter, "cmim_residual": cmim_residual,
        "rppd_w_um": rppd.w_um, "rppd_l_um": rppd.l_um, "rppd_ohm": data["rppd_ohm"],
        "rppd_sheet": sheet, "rppd_end": end, "rppd_residual": rppd_residual,
        "temps": TEMPS, "rppd_temp_ohm": data["rppd_temp_ohm"],
        "sheet_table": sheet_table, "end_table": np.array([f[1] for f in fits]),
        "table_residual": max(f[2] for f in fits),
        "sheet_27": sheet_27, "tc1": tc1, "tc2": tc2,
    }


# Look-up

STRINGS = ("kit", "corner", "res", "cap")
SCALARS = ("temp", "cmim_area", "cmim_perimeter", "cmim_residual", "rppd_sheet", "rppd_end",
           "rppd_residual", "table_residual", "sheet_27", "tc1", "tc2")
ARRAYS = ("cmim_w_um", "cmim_l_um", "cmim_f", "rppd_w_um", "rppd_l_um", "rppd_ohm", "temps",
          "rppd_temp_ohm", "sheet_table", "end_table")


@dataclass(frozen=True)
class Passives:
    format: int
    kit: str
    corner: str
    res: str
    cap: str
    temp: float
    cmim_area: float
    cmim_perimeter: float
    cmim_residual: float
    rppd_sheet: float
    rppd_end: float
    rppd_residual: float
    table_residual: float
    sheet_27: float
    tc1: float
    tc2: float
    cmim_w_um: np.ndarray
    cmim_l_um: np.ndarray
    cmim_f: np.ndarray
    rppd_w_um: np.ndarray
    rppd_l_um: np.ndarray
    rppd_ohm: np.ndarray
    temps: np.ndarray
    rppd_temp_ohm: np.ndarray
    sheet_table: np.ndarray
    end_table: np.ndarray

    def cmim(self, w_um, l_um):
        """Capacitance in F at the corner's temperature."""
        w, l = _size(w_um, l_um)
        return self.cmim_area * w * l * 1e-12 + self.cmim_perimeter * 2 * (w + l) * 1e-6

    def sheet(self, temp=None):
        return self._line(temp)[0]

    def end(self, temp=None):
        return self._line(temp)[1]

    def rppd(self, w_um, l_um, temp=None):
        """Resistance in ohm, at the corner's temperature unless temp (C) is given."""
        w, l = _size(w_um, l_um)

        # Refuse resistors shorter than the fit set. With a few squares the heads dominate,
        # and the line then misses the kit by 4% at 4 squares and 11% at 2.
        shortest = float(np.min(self.rppd_l_um / self.rppd_w_um))
        if l / w < shortest * (1 - 1e-9):
            raise PassiveError(f"rppd {w:g} x {l:g} um has {l / w:.4g} squares, "
                               f"fewer than the {shortest:g} of the fit set")
        sheet, end = self._line(temp)
        return sheet * l / w + end

    def _line(self, temp):
        if temp is None:
            return self.rppd_sheet, self.rppd_end
        temp = float(temp)
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise PassiveError(f"rppd table covers {self.temps[0]:g} to {self.temps[-1]:g} C, "
                               f"not {temp:g} C")
        return (float(np.interp(temp, self.temps, self.sheet_table)),
                float(np.interp(temp, self.temps, self.end_table)))


def _size(w_um, l_um):
    try:
        w, l = float(w_um), float(l_um)
    except (TypeError, ValueError):
        raise PassiveError(f"size {w_um!r} x {l_um!r} um is not a number") from None
    if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
        raise PassiveError(f"size {w_um!r} x {l_um!r} um is not positive")
    return w, l


def table_path(folder, corner):
    return Path(folder) / f"passives_{corner}.npz"


def save(fields, folder):
    path = table_path(folder, fields["corner"])
    # Write beside the table and rename so that a stopped run leaves no half file
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as out:
        np.savez(out, **{key: np.asarray(value) for key, value in fields.items()})
    os.replace(partial, path)
    return path


def load(corner, folder="build/gmid", kit="ihp-sg13g2"):
    if kit not in KITS:
        raise PassiveError(f"unknown kit {kit!r}, known: {', '.join(KITS)}")
    if corner not in CORNERS:
        raise PassiveError(f"unknown corner {corner!r}, known: {', '.join(CORNERS)}")
    return _read(table_path(folder, corner), corner, kit)


def _read(path, corner, kit):
    if not path.is_file():
        raise PassiveError(f"{path}: no passive table, run python -m drylad.passives first")
    try:
        with np.load(path, allow_pickle=False) as stored:
            raw = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise PassiveError(f"{path}: unreadable table ({error})") from None
    return _fields(raw, path, corner, kit)


def _fields(raw, path, corner, kit):
    missing = [k for k in ("format",) + STRINGS + SCALARS + ARRAYS if k not in raw]
    if missing:
        raise PassiveError(f"{path}: fields {', '.join(missing)} are missing")
    fields = {}
    try:
        fields["format"] = int(raw["format"].item())
        for key in STRINGS:
            fields[key] = str(raw[key].item())
        for key in SCALARS:
            fields[key] = float(raw[key].item())
        for key in ARRAYS:
            fields[key] = np.asarray(raw[key], float)
    except (ValueError, TypeError) as error:
        raise PassiveError(f"{path}: garbled field ({error})") from None
    if fields["format"] != FORMAT:
        raise PassiveError(f"{path}: format {fields['format']}, expected {FORMAT}")
    if fields["kit"] != kit or fields["corner"] != corner:
        raise PassiveError(f"{path}: holds {fields['kit']} {fields['corner']}, not {kit} {corner}")
    sizes = [fields[k].shape for k in ("cmim_w_um", "cmim_l_um", "cmim_f")]
    sizes += [fields[k].shape for k in ("rppd_w_um", "rppd_l_um", "rppd_ohm")]
    temps = fields["temps"]
    shapes_ok = (len(set(sizes[:3])) == 1 and len(set(sizes[3:])) == 1
                 and temps.ndim == 1 and len(temps) >= 2 and np.all(np.diff(temps) > 0)
                 and fields["sheet_table"].shape == temps.shape
                 and fields["end_table"].shape == temps.shape
                 and fields["rppd_temp_ohm"].shape == temps.shape + sizes[3])
    if not shapes_ok:
        raise PassiveError(f"{path}: table shapes do not agree")
    if not all(np.all(np.isfinite(fields[k])) for k in SCALARS + ARRAYS):
        raise PassiveError(f"{path}: table holds a value that is not finite")
    positive = ("cmim_area", "rppd_sheet", "sheet_27", "cmim_f", "rppd_ohm", "sheet_table")
    if not all(np.all(np.asarray(fields[k]) > 0) for k in positive):
        raise PassiveError(f"{path}: table holds a capacitance or resistance that is not positive")
    return Passives(**fields)


# Corner ratios

def ratios(tables):
    """rppd sheet and cmim per area of each corner over tt, each at its own temperature."""
    if "tt" not in tables:
        raise PassiveError("ratios need the tt table")
    typical = tables["tt"]
    return {name: {"rppd": t.rppd_sheet / typical.rppd_sheet, "cmim": t.cmim_area / typical.cmim_area}
            for name, t in tables.items()}


def load_all(folder="build/gmid", corners=None, kit="ihp-sg13g2"):
    return {name: load(name, folder, kit) for name in (corners or CORNERS)}


def ratio_lines(tables):
    lines = [f"{'corner':<9} {'temp C':>7} {'rppd/tt':>8} {'cmim/tt':>8}"]
    for name, ratio in ratios(tables).items():
        lines.append(f"{name:<9} {tables[name].temp:7.0f} {ratio['rppd']:8.4f} {ratio['cmim']:8.4f}")
    return lines


def summary_lines(tables):
    lines = [f"{'corner':<9} {'temp C':>7} {'cmim fF/um2':>12} {'cmim aF/um':>11} {'misfit':>7} "
             f"{'rppd ohm/sq':>12} {'rppd end':>9} {'misfit':>7} {'tc1 ppm/K':>10} {'tc2 ppm/K2':>11}"]
    for name, t in tables.items():
        lines.append(f"{name:<9} {t.temp:7.0f} {t.cmim_area * 1e3:12.5f} "
                     f"{t.cmim_perimeter * 1e12:11.3f} {t.cmim_residual:7.2%} "
                     f"{t.rppd_sheet:12.3f} {t.rppd_end:9.2f} {t.rppd_residual:7.2%} "
                     f"{t.tc1 * 1e6:10.2f} {t.tc2 * 1e6:11.4f}")
    if "tt" in tables:
        lines += [""] + ratio_lines(tables)
    return lines


# Sweep

def sweep(dut_folder, out_folder, corners=None, kit="ihp-sg13g2", workers=None, progress=print):
    """Measure, fit and write the passive table of every corner."""
    if kit not in KITS:
        raise PassiveError(f"unknown kit {kit!r}, known: {', '.join(KITS)}")
    chosen = []
    for item in corners or CORNERS:
        if isinstance(item, Corner):
            chosen.append(item)
        elif item in CORNERS:
            chosen.append(CORNERS[item])
        else:
            raise PassiveError(f"unknown corner {item!r}, known: {', '.join(CORNERS)}")
    cmim, rppd = device_sets(dut_folder)
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)

    # Run one deck per corner
    jobs = [(measure, (dut_folder, out_folder / "runs" / f"passives_{c.name}", c, kit))
            for c in chosen]
    progress(f"passives: {len(jobs)} runs under {out_folder / 'runs'}")
    results = ngspice.run_all(jobs, workers, lambda message: progress(f"passives: {message}"))

    # Fit and write each corner
    written = {}
    for corner, data in zip(chosen, results):
        fields = tables(corner, kit, cmim, rppd, data)
        path = save(fields, out_folder)
        written[corner.name] = _read(path, corner.name, kit)
        progress(f"passives: {corner.name} rppd {fields['rppd_sheet']:.2f} ohm/sq, "
                 f"cmim {fields['cmim_area'] * 1e3:.4f} fF/um2, wrote {path}")

    summary = out_folder / "passives_summary.txt"
    summary.write_text("\n".join(summary_lines(written)) + "\n")
    progress(f"passives: wrote {summary}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drylad.passives")
    parser.add_argument("--dut", default="build/gmid/dut")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=None, choices=list(CORNERS))
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        written = sweep(args.dut, args.out, args.corners, args.kit, args.workers)
        tables = written if "tt" in written else {**written, "tt": load("tt", args.out, args.kit)}
        print("\n".join(ratio_lines(tables)))
    except PassiveError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
