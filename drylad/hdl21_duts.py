"""Hdl21 generators of the characterisation devices"""

# This script runs in the Hdl21 environment (.venv-hdl21), not in the package's own, so it
# imports nothing from drylad. It writes one SPICE subcircuit per set of devices and a JSON
# file that names every instance and its geometry.

import argparse
import json
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosParams, MosType
from ihp_hdl21.pdk_data import IhpCapParams, IhpResParams
from ihp_hdl21.primitives.primitives import CAP_CMIM, RPPD

LENGTHS = {
    "sg13_hv_nmos": (0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 10.0, 15.0, 20.0, 30.0),
    "sg13_hv_pmos": (0.4, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 10.0, 15.0, 20.0, 30.0),
}
FINGER_WIDTHS = (0.5, 1.0, 2.0, 3.0, 5.0, 10.0)
TYPES = {"sg13_hv_nmos": MosType.NMOS, "sg13_hv_pmos": MosType.PMOS}

# Capacitors differ in area and perimeter so that both can be fitted
CMIM_SIZES = ((5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (5.0, 40.0), (40.0, 5.0))
RPPD_SIZES = ((0.5, 5.0), (0.5, 20.0), (1.0, 10.0), (1.0, 40.0), (2.0, 20.0), (2.0, 80.0))


def mos_set(device, index, width):
    """One device per length at one finger width, all on the same four nets."""
    module = h.Module(name=f"gmid_{device}_w{index}")
    for port in ("d", "g", "s", "b"):
        module.add(h.Input(name=port))
    instances = []
    for i, length in enumerate(LENGTHS[device]):
        params = MosParams(w=width * µ, l=length * µ, nf=1, tp=TYPES[device],
                           family=MosFamily.IO)
        name = f"m{i}"
        module.add(h.primitives.Mos(params)(d=module.d, g=module.g, s=module.s, b=module.b),
                   name=name)
        instances.append({"name": name, "l_um": length, "w_um": width})
    return module, instances


def cmim_set():
    """Each capacitor from its own port to the common minus net."""
    module = h.Module(name="cmim_set")
    module.add(h.Input(name="minus"))
    instances = []
    for k, (width, length) in enumerate(CMIM_SIZES):
        port = module.add(h.Input(name=f"p{k}"))
        params = IhpCapParams(w=width * µ, l=length * µ, m=1)
        module.add(CAP_CMIM(params)(p=port, n=module.minus), name=f"c{k}")
        instances.append({"name": f"c{k}", "port": f"p{k}", "w_um": width, "l_um": length})
    return module, instances


def rppd_set():
    """Each resistor between its own port and the common return, body on bn."""
    module = h.Module(name="rppd_set")
    module.add(h.Input(name="ret"))
    module.add(h.Input(name="bn"))
    instances = []
    for k, (width, length) in enumerate(RPPD_SIZES):
        port = module.add(h.Input(name=f"p{k}"))
        params = IhpResParams(w=width * µ, l=length * µ, m=1)
        module.add(RPPD(params)(p=port, n=module.ret, b=module.bn), name=f"r{k}")
        instances.append({"name": f"r{k}", "port": f"p{k}", "w_um": width, "l_um": length})
    return module, instances


def write(module, path):
    ihp_hdl21.compile(module)
    with open(path, "w") as out:
        h.netlist(module, out, fmt="spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hdl21_duts")
    parser.add_argument("--out", default="build/gmid/dut")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    index = {}
    sets = [(f"{device}_w{j}", device, lambda device=device, j=j, w=w: mos_set(device, j, w))
            for device in LENGTHS for j, w in enumerate(FINGER_WIDTHS)]
    sets += [("cap_cmim", "cap_cmim", cmim_set), ("rppd", "rppd", rppd_set)]
    for label, device, build in sets:
        module, instances = build()
        path = out / f"{label}.spice"
        write(module, path)
        entry = {"subcircuit": module.name, "netlist": path.name, "instances": instances}
        if device in LENGTHS:
            index.setdefault(device, {"sets": []})["sets"].append(
                dict(entry, finger_width_um=instances[0]["w_um"]))
        else:
            index[device] = entry
        print(f"hdl21_duts: wrote {path} ({len(instances)} devices)", flush=True)
    (out / "index.json").write_text(json.dumps(index, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
