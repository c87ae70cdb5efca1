"""gm_fc loop margins"""

import os
import re
import sys
from pathlib import Path

# Put the project first on the path, because signoff may start any python3
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drylad import ngspice  # noqa: E402
from drylad.corners import KitError  # noqa: E402

# Output loads per side, (floating between outp and outn, to ground)
REG_LOADS = {
    "held": None,
    "light": ("0.76p", "0.1p"),
    "heavy": ("3.8p", "2p"),
}
CMFB_LOADS = {"light": "0.1p", "heavy": "2p"}

# Bias replicas, z-input pad side and nominal tail current, as sized
BENCH_PARAMETERS = Path("build/size/gm_bench.inc")

# Figures read for every copy
MEASURES = ("t0", "ugf", "ph")


class LoopError(RuntimeError):
    pass


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_device(line):
    """Return (name, nets, model) of an instance line, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() not in "xm":
        return None
    for index, token in enumerate(tokens):
        if "=" in token:
            break
    else:
        index = len(tokens)
    if index < 3:
        return None
    return tokens[0], tokens[1:index - 1], tokens[index - 1]


def subcircuit(text, name):
    """Return the ports and body lines of one subcircuit."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            break
    else:
        raise LoopError(f"no subcircuit {name} in the netlist")
    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return ports, lines[start + 1:end]
    raise LoopError(f"subcircuit {name} has no .ends")


def break_gate(text, cell, new_name, new_port, gates, drains, sources=None,
               model="sg13_hv_nmos", expose=()):
    """Copy a subcircuit with the gates of the matching devices moved to a new port."""
    ports, body = subcircuit(text, cell)
    moved = 0
    lines = []
    for line in body:
        device = split_device(line)
        if device and device[2] == model and len(device[1]) >= 4:
            nets = device[1]
            # An extracted device may name either diffusion as its drain
            forward = nets[0] in drains and (sources is None or nets[2] in sources)
            backward = nets[2] in drains and (sources is None or nets[0] in sources)
            if nets[1] in gates and (forward or backward):
                tokens = line.split()
                tokens[2] = new_port
                line = " ".join(tokens)
                moved += 1
        lines.append(line)
    if moved == 0:
        raise LoopError(f"no {model} with gate in {sorted(gates)} and drain in {sorted(drains)} "
                        f"in {cell}")
    header = " ".join([".subckt", new_name, *ports, new_port, *expose])
    return "\n".join([header, *lines, f".ends {new_name}", ""]), moved


def bias_subcircuit(text):
    """The sized bench parameters, which must hold the bias generator, tail current and pad side."""
    if not re.search(r"^\.subckt gmbias\b.*?^\.ends gmbias\s*$", text, re.S | re.M):
        raise LoopError(f"{BENCH_PARAMETERS} has no gmbias subcircuit")
    for name in ("itail_nom", "cz_side"):
        if not re.search(rf"^\.param {name}=\S+", text, re.M):
            raise LoopError(f"{BENCH_PARAMETERS} has no .param {name}")
    return text


def copy_lines(tag, cell, outputs, returned):
    """One loop copy with its own supply and bias, broken with a 1T inductor."""
    ports = f"brk_{tag} ret_{tag}" if returned is None else f"brk_{tag}"
    if returned is None:
        closing = [f"l_{tag} brk_{tag} ret_{tag} 1T"]
    else:
        closing = [f"l1_{tag} brk_{tag} op_{tag} 2T", f"l2_{tag} brk_{tag} on_{tag} 2T"]
    return [
        f"* {tag}",
        f"vdd_{tag} vdd_{tag} 0 {{vdd}}",
        f"xb_{tag} it_{tag} vbp_{tag} vcp_{tag} vcn_{tag} vdd_{tag} 0 gmbias",
        f"i_{tag} it_{tag} 0 {{itail_nom}}",
        f"xcz1_{tag} zp_{tag} 0 cap_cmim w={{cz_side}} l={{cz_side}}",
        f"xcz2_{tag} zn_{tag} 0 cap_cmim w={{cz_side}} l={{cz_side}}",
        *outputs,
        f"x_{tag} vcm vcm zp_{tag} zn_{tag} op_{tag} on_{tag} vcm it_{tag} vbp_{tag} vcp_{tag} "
        f"vcn_{tag} vdd_{tag} 0 {ports} {cell}",
        *closing,
        f"c_{tag} brk_{tag} inj_{tag} 1T",
        f"v_{tag} inj_{tag} 0 dc 0 ac 1",
    ]


def output_lines(tag, load):
    if load is None:
        return [f"ch1_{tag} op_{tag} vcm 1", f"ch2_{tag} on_{tag} vcm 1"]
    floating, grounded = load
    return [f"cf_{tag} op_{tag} on_{tag} {floating}",
            f"cg1_{tag} op_{tag} 0 {grounded}", f"cg2_{tag} on_{tag} 0 {grounded}"]


def measure_lines(tag, ret):
    return [
        f"let t_{tag} = -({ret})/v(brk_{tag})",
        f"let tdb_{tag} = db(t_{tag})",
        f"let tph_{tag} = 180/pi*cph(t_{tag})",
        f"meas ac t0_{tag} find tdb_{tag} at=10",
        f"meas ac ugf_{tag} when tdb_{tag}=0 fall=1",
        f"meas ac ph_{tag} find tph_{tag} when tdb_{tag}=0 fall=1",
    ]


def copy_tags():
    return [f"reg_{tag}" for tag in REG_LOADS] + [f"cm_{tag}" for tag in CMFB_LOADS]


def deck(header, netlist, bias):
    """Return the deck and the broken copies of the cell."""
    reg, _ = break_gate(netlist, "gm_fc", "gm_fc_reg", "gpb", {"gp"}, {"outp"}, {"zp"},
                        expose=("gp",))
    cmfb, moved = break_gate(netlist, "gm_fc", "gm_fc_cm", "cmi", {"outp", "outn"}, {"x"},
                             model="sg13_hv_pmos")
    if moved < 2:
        raise LoopError("the CMFB input devices of both outputs were not found")
    lines = ["* gm_fc loop gains", f".include {header}", ".include cells_broken.spice", bias,
             "vcm vcm 0 1.4"]
    measures = []
    for tag, load in REG_LOADS.items():
        lines += copy_lines(f"reg_{tag}", "gm_fc_reg", output_lines(f"reg_{tag}", load), None)
        measures += measure_lines(f"reg_{tag}", f"v(ret_reg_{tag})")
    for tag, load in CMFB_LOADS.items():
        outputs = [f"cg1_cm_{tag} op_cm_{tag} 0 {load}", f"cg2_cm_{tag} on_cm_{tag} 0 {load}"]
        lines += copy_lines(f"cm_{tag}", "gm_fc_cm", outputs, "outputs")
        measures += measure_lines(f"cm_{tag}", f"(v(op_cm_{tag})+v(on_cm_{tag}))/2")
    lines += [f".nodeset v(op_{tag})=1.4 v(on_{tag})=1.4 v(zp_{tag})=0.7 v(zn_{tag})=0.7"
              for tag in copy_tags()]
    lines += [".option gmin=1e-15 rshunt=1e15", ".control", "set num_threads=1", "op",
              "ac dec 40 1 1g", *measures, ".endc", ".end", ""]
    return "\n".join(lines), reg + "\n" + cmfb


def read_measures(text):
    """The figures of every copy, each of which must be printed as a number."""
    return ngspice.read_figures(text, [f"{kind}_{tag}" for tag in copy_tags() for kind in MEASURES])


def margins(values):
    """Least phase margin and its UGF over the loads of each loop."""
    results = {}
    for loop, loads in (("reg", REG_LOADS), ("cmfb", CMFB_LOADS)):
        prefix = "reg" if loop == "reg" else "cm"
        worst = None
        for tag in loads:
            key = f"{prefix}_{tag}"
            if f"ph_{key}" not in values or f"ugf_{key}" not in values:
                raise LoopError(f"loop {key}: no unity-gain crossing was measured")
            if values.get(f"t0_{key}", 0) <= 0:
                raise LoopError(f"loop {key}: the loop gain at 10 Hz is not above 0 dB")
            margin = 180 + values[f"ph_{key}"]
            results[f"pm_{key}_deg"] = margin
            if worst is None or margin < worst[0]:
                worst = (margin, values[f"ugf_{key}"], values[f"t0_{key}"])
        results[f"pm_{loop}_deg"] = worst[0]
        results[f"ugf_{loop}_mhz"] = worst[1] / 1e6
        results[f"t0_{loop}_db"] = worst[2]
    return results


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "loops"
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        print(f"loops: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    try:
        text, broken = deck(header, netlist, bias_subcircuit(BENCH_PARAMETERS.read_text()))
        print(f"loops: running ngspice in {folder}", flush=True)
        # The extracted cell's unit devices leave internal nodes that ngspice calls singular
        # at ff_m40c before gmin stepping settles them, so that warning alone does not fail
        # the run. The loop gain at 10 Hz and both crossings are still checked.
        ngspice.run(text, folder, name="loops", singular_ok=True,
                    files={"cells_broken.spice": netlist + "\n" + broken})
        results = margins(read_measures((folder / "loops.log").read_text()))
    except (LoopError, ngspice.RunError, KitError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
