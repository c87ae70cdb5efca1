"""gm_fc schematic writer"""

import tomllib
from pathlib import Path

from . import netlist

PORTS = "inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss"

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MASTERS = {"nmos": netlist.NMOS, "pmos": netlist.PMOS, "rppd": netlist.RPPD, "cmim": netlist.CMIM}

KINDS = {
    "tail": "pmos", "pair": "pmos", "degeneration": "rppd",
    "sink": "nmos", "sink_cmfb": "nmos",
    "cascode_n": "nmos", "regulator": "nmos", "regulator_load": "pmos",
    "gate_cap": "cmim", "lead": "cmim", "neutral": "cmim",
    "source_p": "pmos", "cascode_p": "pmos",
    "cmfb_tail": "pmos", "cmfb_pair": "pmos", "cmfb_load": "nmos", "cmfb_comp": "cmim",
}

# Instances as (name, group, nets); MOS nets are drain gate source bulk
TOPOLOGY = [
    ("* tails and degeneration", None, None),
    ("xtailp", "tail", "s1 itail vdd vdd"),
    ("xtailn", "tail", "s2 itail vdd vdd"),
    ("xrdeg", "degeneration", "s1 s2 vss"),
    ("xpairp", "pair", "zn inp s1 vdd"),
    ("xpairn", "pair", "zp inn s2 vdd"),
    ("* phase-lead capacitors, each into the folding node of its own signal sign", None, None),
    ("xleadp", "lead", "zp inp"),
    ("xleadn", "lead", "zn inn"),
    ("* folding sinks", None, None),
    ("xsinkp", "sink", "zp vcn vss vss"),
    ("xsinkn", "sink", "zn vcn vss vss"),
    ("xsinkcp", "sink_cmfb", "zp cmc vss vss"),
    ("xsinkcn", "sink_cmfb", "zn cmc vss vss"),
    ("* regulated cascodes", None, None),
    ("xcasnp", "cascode_n", "outp gp zp vss"),
    ("xcasnn", "cascode_n", "outn gn zn vss"),
    ("xregp", "regulator", "gp zp vss vss"),
    ("xregn", "regulator", "gn zn vss vss"),
    ("xloadp", "regulator_load", "gp vbp vdd vdd"),
    ("xloadn", "regulator_load", "gn vbp vdd vdd"),
    ("xgatep", "gate_cap", "gp vss"),
    ("xgaten", "gate_cap", "gn vss"),
    ("* neutralising capacitors, each from a cascode gate to the other output", None, None),
    ("xneutp", "neutral", "gp outn"),
    ("xneutn", "neutral", "gn outp"),
    ("* pmos cascode sources", None, None),
    ("xsrcp", "source_p", "dp vbp vdd vdd"),
    ("xsrcn", "source_p", "dn vbp vdd vdd"),
    ("xcaspp", "cascode_p", "outp vcp dp vdd"),
    ("xcaspn", "cascode_p", "outn vcp dn vdd"),
    ("* common-mode feedback", None, None),
    ("xcmta", "cmfb_tail", "ta vbp vdd vdd"),
    ("xcmtb", "cmfb_tail", "tb vbp vdd vdd"),
    ("xcma1", "cmfb_pair", "x outp ta vdd"),
    ("xcma2", "cmfb_pair", "cmc vcm ta vdd"),
    ("xcmb1", "cmfb_pair", "x outn tb vdd"),
    ("xcmb2", "cmfb_pair", "cmc vcm tb vdd"),
    ("xcmdx", "cmfb_load", "x x vss vss"),
    ("xcmdy", "cmfb_load", "cmc x vss vss"),
    ("xcmcp", "cmfb_comp", "outp cmc"),
    ("xcmcn", "cmfb_comp", "outn cmc"),
]


class SizesError(ValueError):
    pass


def read_sizes(path):
    """Read and check a sizes file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None
    return check(data, path)


def check(data, path):
    """Every group of the topology once, with its kind and a positive size."""
    devices = data.get("device")
    if not isinstance(devices, dict):
        raise SizesError(f"{path}: no [device.*] tables")
    for group, kind in KINDS.items():
        device = devices.get(group)
        if device is None:
            raise SizesError(f"{path}: device.{group} is missing")
        if device.get("kind") != kind:
            raise SizesError(f"{path}: device.{group}.kind must be {kind}")
        for key in ("w", "l"):
            value = device.get(key)
            if not isinstance(value, (int, float)) or value <= 0:
                raise SizesError(f"{path}: device.{group}.{key} must be a positive number")
        if kind in MODELS:
            ng = device.get("ng")
            if not isinstance(ng, int) or ng < 1:
                raise SizesError(f"{path}: device.{group}.ng must be a whole number of at least 1")
            if device["w"] / ng < 0.15:
                raise SizesError(f"{path}: device.{group} has fingers under 0.15 um")
    for group in devices:
        if group not in KINDS:
            raise SizesError(f"{path}: device.{group} is not part of gm_fc")
    return data


def _um(value):
    return f"{value:g}u"


def device(name, sizes, nets):
    """A kit device of one group's sizes as an instance record; nets maps its ports."""
    kind = sizes["kind"]
    w, l = _um(sizes["w"]), _um(sizes["l"])
    if kind in MODELS:
        parameters = f"w={w} l={l} ng={sizes['ng']}"
    elif kind == "rppd":
        parameters = f"w={w} l={l} b=0"
    else:
        parameters = f"w={w} l={l}"
    return netlist.Instance(name, MASTERS[kind], dict(nets), parameters)


def instance(name, sizes, nets):
    """A device with its nets in the model's port order, as one line."""
    ports = MASTERS[sizes["kind"]].ports
    nets = nets.split()
    if len(nets) != len(ports):
        raise SizesError(f"{name}: {len(nets)} nets for the {len(ports)} ports of "
                         f"{MASTERS[sizes['kind']].name}")
    return device(name, sizes, zip(ports, nets))


def subcircuit(sizes):
    """gm_fc as a subcircuit of instance records."""
    devices = sizes["device"]
    cell = netlist.Subcircuit("gm_fc", tuple(PORTS.split()))
    for name, group, nets in TOPOLOGY:
        if group is None:
            cell.comment(name[2:])
        else:
            cell.add(instance(name, devices[group], nets))
    return cell


def schematic(sizes, source="cells/gm_fc.sizes.toml"):
    """Return the gm_fc subcircuit as SPICE text."""
    lines = [
        "* gm_fc folded cascode transconductor",
        f"* Generated by drylad netlist (drylad/gmfc.py) from {source}. Do not edit.",
        "",
        subcircuit(sizes).text(),
        "",
    ]
    return "\n".join(lines)


def write(sizes_path, out_path):
    sizes = read_sizes(sizes_path)
    text = schematic(sizes, source=str(sizes_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
