"""Filter block schematic from the sections and the sizes"""

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import gmfc, netlist, passives, spec

PORTS = ("inp", "inn", "outp", "outn", "itune", "ibias", "vcm", "vdd", "vss")
BIAS_PORTS = ("itune", "ibias", "vcp", "vcn", "vdd", "vss")
BIAS_GROUPS = ("diode", "vbp", "vcn_source", "vcn", "vcp_upper", "vcp_lower", "vcp_sink")

# Bias devices as (name, group, drain gate source bulk); ibias is the vbp diode's own node
BIAS_TOPOLOGY = (
    ("* itune diode, the reference half of every tail mirror", None, None),
    ("xdiode", "diode", "itune itune vdd vdd"),
    ("* vbp diode at the ibias input, and vcn fed from it", None, None),
    ("xvbp", "vbp", "ibias ibias vdd vdd"),
    ("xvcnsrc", "vcn_source", "vcn ibias vdd vdd"),
    ("xvcn", "vcn", "vcn vcn vss vss"),
    ("* vcp stack sunk by one vcn unit", None, None),
    ("xvcpup", "vcp_upper", "vc1 vc1 vdd vdd"),
    ("xvcplo", "vcp_lower", "vcp vcp vc1 vdd"),
    ("xvcpsink", "vcp_sink", "vcp vcn vss vss"),
)

GM_FC = netlist.Master("gm_fc", tuple(gmfc.PORTS.split()))


class FilterError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    """One cap_cmim of the block with its design and drawn value at tt."""
    name: str
    role: str
    plus: str
    minus: str
    design_ff: float
    side_um: float
    drawn_ff: float


def _read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise FilterError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FilterError(f"{path}: unreadable {what} ({error})") from None


def read_bias_sizes(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FilterError(f"{path}: no bias cell sizes, run make size") from None
    except tomllib.TOMLDecodeError as error:
        raise FilterError(f"{path}: not valid TOML ({error})") from None
    devices = data.get("device", {})
    for group in BIAS_GROUPS:
        device = devices.get(group)
        if not isinstance(device, dict) or device.get("kind") not in ("nmos", "pmos"):
            raise FilterError(f"{path}: device.{group} is missing or not a MOS device")
        for key in ("w", "l", "ng"):
            value = device.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise FilterError(f"{path}: device.{group}.{key} must be a positive number")
    unknown = set(devices) - set(BIAS_GROUPS)
    if unknown:
        raise FilterError(f"{path}: device.{', '.join(sorted(unknown))} is not part of the bias cell")
    return data


def bias_subcircuit(sizes, name):
    cell = netlist.Subcircuit(f"{name}_bias", BIAS_PORTS)
    for label, group, nets in BIAS_TOPOLOGY:
        if group is None:
            cell.comment(label[2:])
        else:
            cell.add(gmfc.instance(label, sizes["device"][group], nets))
    return cell


def cmim_square(capacitance_f, passive, grid=passives.GRID_UM):
    """Side in um, on the grid, of the square cmim nearest a capacitance at tt."""
    area, edge = passive.cmim_area * 1e-12, passive.cmim_perimeter * 1e-6
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance_f)) / (2 * area)
    side = round(round(side / grid) * grid, 3)
    least = passives.least_cmim_side()
    if side < least:
        raise FilterError(f"a cmim of {capacitance_f * 1e15:.3f} fF is below the kit's smallest, "
                          f"{least:g} um square")
    return side


def _nodes(sections, output):
    """Nets of every section node: the output node is the block's outp and outn."""
    nodes = {"in": ("inp", "inn")}
    for row in sections:
        base = row["node"].lower()
        nodes[row["node"]] = ("outp", "outn") if row["node"] == output else (f"{base}p", f"{base}n")
    return nodes


def _sign(coefficient, where):
    value = float(coefficient)
    if abs(abs(value) - 1) > 1e-9:
        raise FilterError(f"{where}: a transconductance of {value:g} g needs a ratioed cell")
    return value > 0


def block(synth_data, cu_pf, z_pf, cell_pf, load_pf, passive, name):
    """The filter subcircuit and its capacitor list.

    cell_pf is the differential capacitance that one driving cell's output and one reading
    cell's input already put across a node, which its floating capacitor leaves out."""
    try:
        decomposition = synth_data["block"]["decompositions"]["left_inverse_2"]
        sections, output = decomposition["sections"], decomposition["output"]
    except (KeyError, TypeError):
        raise FilterError("the synthesis output has no left_inverse_2 sections") from None
    nodes = _nodes(sections, output)
    if output not in nodes:
        raise FilterError(f"the output node {output} is not a section")

    # Add up the coupling that each node drives and that each z input takes
    loading = {row["node"]: 0.0 for row in sections}
    z_sum = {}
    for row in sections:
        z_sum[row["node"]] = 0.0
        for source, k in row.get("capacitive", {}).items():
            if source not in nodes:
                raise FilterError(f"row {row['node']}: unknown coupling source {source}")
            if source != "in":
                loading[source] += abs(float(k))
            z_sum[row["node"]] += 2 * abs(float(k)) * cu_pf
    largest = max(z_sum.values())
    if z_pf + 1e-6 < largest:
        raise FilterError(f"the z padding target {z_pf:.4g} pF is below the largest coupling "
                          f"{largest:.4g} pF")

    cell = netlist.Subcircuit(name, PORTS)
    capacitors = []

    def capacitor(label, role, plus, minus, design_pf):
        side = cmim_square(design_pf * 1e-12, passive)
        drawn = passive.cmim(side, side) * 1e15
        capacitors.append(Capacitor(label, role, plus, minus, design_pf * 1e3, side, drawn))
        cell.add(netlist.Instance(label, netlist.CMIM, {"plus": plus, "minus": minus},
                                  f"w={side:g}u l={side:g}u"))

    cell.comment("bias cell: ibias is the vbp line, itune the tails' gate line")
    cell.add(netlist.Instance("xbias", netlist.Master(f"{name}_bias", BIAS_PORTS),
                              {port: port for port in BIAS_PORTS}))
    for row in sections:
        node, base = row["node"], row["node"].lower()
        plus, minus = nodes[node]
        zp, zn = f"{base}_zp", f"{base}_zn"
        terms = row.get("transconductance", {})
        if len(terms) != 1:
            raise FilterError(f"row {node}: {len(terms)} transconductance terms, one cell takes one")
        (source, coefficient), = terms.items()
        if source not in nodes:
            raise FilterError(f"row {node}: unknown source {source}")
        inp, inn = nodes[source] if _sign(coefficient, f"row {node}") else nodes[source][::-1]
        cell.comment(f"row {node}")
        cell.add(netlist.Instance(f"x{base}", GM_FC, {
            "inp": inp, "inn": inn, "zp": zp, "zn": zn, "outp": plus, "outn": minus,
            "vcm": "vcm", "itail": "itune", "vbp": "ibias", "vcp": "vcp", "vcn": "vcn",
            "vdd": "vdd", "vss": "vss"}))

        # Floating capacitor in two antiparallel halves, less the cells' own capacitance
        floating = cu_pf * (float(row.get("integrating", 1.0)) - loading[node]) - cell_pf
        if node == output:
            floating -= load_pf / 2
        if floating <= 0:
            raise FilterError(f"floating capacitor on {node} comes out at {floating:.4g} pF")
        capacitor(f"xc{base}a", "floating", plus, minus, floating / 2)
        capacitor(f"xc{base}b", "floating", minus, plus, floating / 2)

        # Coupling capacitors with the bottom plate on the z side, and the z padding
        for source, k in row.get("capacitive", {}).items():
            source_plus, source_minus = nodes[source] if float(k) > 0 else nodes[source][::-1]
            label = source.lower()
            value = 2 * abs(float(k)) * cu_pf
            capacitor(f"xk{base}_{label}p", "coupling", source_plus, zp, value)
            capacitor(f"xk{base}_{label}n", "coupling", source_minus, zn, value)
        pad = z_pf - z_sum[node]
        if pad > 1e-6:
            capacitor(f"xz{base}p", "padding", zp, "vss", pad)
            capacitor(f"xz{base}n", "padding", zn, "vss", pad)
    return cell, capacitors


def write(synth_path, size_path, bias_path, spec_path, tables, out, bias_out):
    """Write the bias cell and the filter, each generated, and return the capacitor list."""
    filter_spec = spec.read(spec_path)
    synth_data = _read_json(synth_path, "synthesis output, run make synth")
    size_data = _read_json(size_path, "sizing output, run make size")
    try:
        chosen = size_data["chosen"]
        tt = size_data["predictions"]["tt"]
        cu_pf, z_pf = float(chosen["cu_pf"]), float(chosen["z_pf"])
        cell_pf = (float(tt["c_out_ff"]) + float(tt["c_in_ff"])) / 1e3
    except (KeyError, TypeError, ValueError) as error:
        raise FilterError(f"{size_path}: unreadable sizing output ({error})") from None
    try:
        passive = passives.load("tt", tables)
    except passives.PassiveError as error:
        raise FilterError(str(error)) from None
    name = filter_spec.name
    bias = bias_subcircuit(read_bias_sizes(bias_path), name)
    cell, capacitors = block(synth_data, cu_pf, z_pf, cell_pf, filter_spec.ideal.output_load_pf,
                             passive, name)

    head = f"Generated by drylad filter (drylad/filter.py) from {synth_path}, {size_path}"
    Path(bias_out).write_text("\n".join([
        f"* {name}_bias tail and cascode bias", f"* {head} and {bias_path}. Do not edit.", "",
        bias.text(), ""]))
    lines = [f"* {name} transconductor-C band-pass filter", f"* {head}. Do not edit.",
             f"* Cu {cu_pf:g} pF, z inputs padded to {z_pf:.4g} pF per side, output load "
             f"{filter_spec.ideal.output_load_pf:g} pF per side outside the block",
             "* Capacitors as design and drawn value at tt, fF:"]
    lines += [f"*   {item.name:<14} {item.role:<9} {item.design_ff:10.3f} {item.drawn_ff:10.3f}"
              for item in capacitors]
    lines += ["", cell.text(), ""]
    Path(out).write_text("\n".join(lines))
    return capacitors
