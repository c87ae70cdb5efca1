"""Transconductor sizing study"""

import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import gmid, passives, ratios, spec
from .corners import CORNERS

BOLTZMANN = 1.380649e-23

# Excess noise factor of the gyrator resonator, the value of the Voorman survey's Figure 25
# (section 4), with v^2 = (kT / C) (1 + F Q)
NOISE_FACTOR = 4.0

# Bias cell and the two bias inputs, as in the plan's current budget
BIAS_UA = 1.5
CELLS = 6
SPAN_SPARE = 0.10
TUNE_LOW, TUNE_HIGH = 0.3, 3.5
CU_PF = np.round(np.arange(1.0, 4.001, 0.25), 3)

# Loaded z-node Q of the present cell's regulating loop with 0.8 pF on each z input, from
# schematic gm bench runs (signoff sim signoff/bpf400k.toml gm --schematic --corner C).
# The z input is a parallel RLC with Q^2 = Cz gm_a / (Cg gm_c), so Q follows sqrt(Cz).
LOOP_Q_REF = {"tt": 0.5591, "ss_85c": 0.5411, "ff_m40c": 0.5630}
Z_REF_PF = 0.8
LOOP_Q_LIMIT = 0.7
SIGNOFF_CORNERS = ("tt", "ss_85c", "ff_m40c")


class SizeError(ValueError):
    pass


def load_synth(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no synthesis output, run make synth")
    try:
        data = json.loads(path.read_text())
        block = data["block"]
        sections = block["decompositions"]["left_inverse_2"]["sections"]
        prototype = block["prototype"]
        phase_window = block["window"]["phase_window_deg"]
        window = block["window"]["window_over_phases"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"{path}: unreadable synthesis output ({error})") from None
    if not sections or not isinstance(sections, list):
        raise SizeError(f"{path}: the block has no sections")
    return {"sections": sections, "prototype": prototype, "phase_window": phase_window,
            "window": window}


def z_coupling(sections):
    """Per-side coupling capacitance into each cell's z inputs, in units of Cu."""
    out = {}
    for row in sections:
        capacitive = row.get("capacitive", {})
        try:
            out[row["node"]] = 2 * sum(abs(float(k)) for k in capacitive.values())
        except (KeyError, TypeError, ValueError) as error:
            raise SizeError(f"section row {row!r} is unreadable ({error})") from None
    return out


def noise_uvrms(cu_pf, quality):
    """Output noise of one resonator, sqrt(kT/C (1 + F Q)), at 300 K."""
    return math.sqrt(BOLTZMANN * 300.0 / (cu_pf * 1e-12) * (1 + NOISE_FACTOR * quality)) * 1e6


def loop_q(z_pf, corner, amplifier_ratio=1.0):
    """Loaded Q at z_pf per side, with the amplifier current scaled by amplifier_ratio."""
    if not z_pf > 0 or not amplifier_ratio > 0:
        raise SizeError(f"z load {z_pf!r} pF and amplifier ratio {amplifier_ratio!r} must be positive")
    return LOOP_Q_REF[corner] * math.sqrt(z_pf / Z_REF_PF * amplifier_ratio)


def budget(sizes_path):
    data = tomllib.loads(Path(sizes_path).read_text())
    try:
        return {key: float(data["budget"][key]) for key in ("tail", "cascode", "regulator", "cmfb")}
    except KeyError as error:
        raise SizeError(f"{sizes_path}: budget lacks {error}") from None


def cell_current_ua(tail_ua, branches):
    """Supply current of one cell, both sides of every branch."""
    return 2 * (tail_ua + branches["cascode"] + branches["regulator"] + branches["cmfb"])


def filter_current_ua(tail_ua, branches):
    return CELLS * cell_current_ua(tail_ua, branches) + BIAS_UA


def trade(pair, branches, centre_hz, quality, z_per_cu, corners=SIGNOFF_CORNERS):
    """Tail, cell and filter current, noise and loop Q against Cu, with the cmim corner applied.

    Every z input is padded to the largest coupling capacitance, z_per_cu times Cu per side.
    """
    rows = []
    for cu_pf in CU_PF:
        g = 2 * math.pi * centre_hz * cu_pf * 1e-12
        z_pf = z_per_cu * cu_pf
        row = {"cu_pf": float(cu_pf), "g_us": g * 1e6, "z_pf": z_pf,
               "noise_uvrms": noise_uvrms(cu_pf, quality),
               "loop_q": max(loop_q(z_pf, corner) for corner in LOOP_Q_REF)}
        try:
            for corner in corners:
                tail = pair.tail_for(corner, g * pair.cap[corner])
                row[f"tail_ua_{corner}"] = tail
                row[f"filter_ua_{corner}"] = filter_current_ua(tail, branches)
        except (SizeError, ratios.RatioError) as error:
            row["error"] = str(error)
        rows.append(row)
    return rows


def choose(rows, limit_ua, q_limit=LOOP_Q_LIMIT):
    """Largest Cu whose slow-corner filter current and loaded loop Q fit their limits."""
    fitting = [row for row in rows if "error" not in row and row["filter_ua_ss_85c"] <= limit_ua]
    if not fitting:
        raise SizeError(f"filter current at ss_85c: no Cu from {CU_PF[0]:g} to {CU_PF[-1]:g} pF "
                        f"fits {limit_ua:g} uA")
    damped = [row for row in fitting if row["loop_q"] <= q_limit]
    if not damped:
        raise SizeError(f"loop Q: no Cu that fits {limit_ua:g} uA keeps the loaded Q within "
                        f"{q_limit:g} at the present loop currents")
    return max(damped, key=lambda row: row["cu_pf"])


def check_span(pair, corner, tail_tt_ua, cu_pf, low_hz=300e3, high_hz=530e3):
    """Centre frequency at the ends of the itune sweep, with 10% of current to spare."""
    def centre(tail):
        return pair.g(corner, tail) / (2 * math.pi * cu_pf * 1e-12 * pair.cap[corner])
    bottom = centre(TUNE_LOW * tail_tt_ua * (1 + SPAN_SPARE))
    top = centre(TUNE_HIGH * tail_tt_ua / (1 + SPAN_SPARE))
    if bottom > low_hz:
        raise SizeError(f"tuning span at {corner}: {bottom / 1e3:.1f} kHz at the low end, "
                        f"above {low_hz / 1e3:g} kHz with 10% of current to spare")
    if top < high_hz:
        raise SizeError(f"tuning span at {corner}: {top / 1e3:.1f} kHz at the high end, "
                        f"below {high_hz / 1e3:g} kHz with 10% of current to spare")
    return bottom, top


def check_limit(name, value, limit, above=True):
    """Stop with a message naming the figure when it passes its limit."""
    if (value > limit) if above else (value < limit):
        sense = "above" if above else "below"
        raise SizeError(f"{name}: {value:.4g} is {sense} its limit of {limit:.4g}")
    return value


def run(spec_path="specs/bpf400k.toml", synth_path=None, tables="build/gmid",
        sizes_path="cells/gm_fc.sizes.toml", build="build", say=print):
    filter_spec = spec.read(spec_path)
    synth_path = Path(synth_path or Path(build) / "synth" / f"{filter_spec.name}.json")
    synth = load_synth(synth_path)
    branches = budget(sizes_path)
    pair = ratios.Pair(tables, sizes_path, list(CORNERS))
    centre = filter_spec.centre_hz
    prototype = synth["prototype"]
    quality = centre / prototype["bandwidth_hz"]
    say(f"drylad size: {filter_spec.name}, block prototype of {prototype['bandwidth_hz'] / 1e3:g} kHz "
        f"(Q {quality:.2f}), tables in {tables}")

    # Find the largest coupling capacitance that a z input carries
    coupling = z_coupling(synth["sections"])
    worst = max(coupling, key=coupling.get)
    say(f"coupling capacitance per side into the z inputs: largest {coupling[worst]:.3f} Cu on "
        f"{worst}, the padding target of every z input")

    # Trade Cu against current, noise and loop Q
    rows = trade(pair, branches, centre, quality, coupling[worst])
    say(f"{'Cu pF':>6} {'g uS':>7} {'z pF':>6} {'loop Q':>7} {'noise uV':>9} {'tail tt':>8} "
        f"{'tail ss':>8} {'tail ff':>8} {'filter tt':>10} {'filter ss':>10}")
    for row in rows:
        head = (f"{row['cu_pf']:6.2f} {row['g_us']:7.3f} {row['z_pf']:6.3f} {row['loop_q']:7.3f} "
                f"{row['noise_uvrms']:9.1f}")
        if "error" in row:
            say(f"{head}  {row['error']}")
            continue
        say(f"{head} {row['tail_ua_tt']:8.3f} {row['tail_ua_ss_85c']:8.3f} "
            f"{row['tail_ua_ff_m40c']:8.3f} {row['filter_ua_tt']:10.2f} {row['filter_ua_ss_85c']:10.2f}")
    chosen = choose(rows, filter_spec.budget.supply_ss_ua)
    say(f"largest Cu with the ss_85c filter current within {filter_spec.budget.supply_ss_ua:g} uA "
        f"and the loaded Q within {LOOP_Q_LIMIT:g}: {chosen['cu_pf']:g} pF, g "
        f"{chosen['g_us']:.3f} uS, z inputs padded to {chosen['z_pf']:.3f} pF")

    # Check the span and the z-node capacitance that the prototype puts on each cell
    spans = {corner: check_span(pair, corner, chosen["tail_ua_tt"], chosen["cu_pf"])
             for corner in SIGNOFF_CORNERS}
    for corner, (bottom, top) in spans.items():
        say(f"tuning span at {corner}: {bottom / 1e3:.1f} to {top / 1e3:.1f} kHz over "
            f"{TUNE_LOW:g} to {TUNE_HIGH:g} times the tt tail, 10% of current to spare")
    z_pf = chosen["z_pf"]

    # Predict the present cell at its nominal tail
    nominal = branches["tail"]
    predictions = {corner: {"g_us": pair.g(corner, nominal) * 1e6,
                            "idd_ua": cell_current_ua(nominal, branches)}
                   for corner in SIGNOFF_CORNERS}
    for corner, value in predictions.items():
        say(f"present cell at {nominal:g} uA per tail, {corner}: g {value['g_us']:.3f} uS, "
            f"cell current {value['idd_ua']:.2f} uA")

    result = {"generated_by": "drylad size", "spec": str(spec_path), "synth": str(synth_path),
              "noise_factor": NOISE_FACTOR, "quality": quality, "trade": rows,
              "chosen": chosen, "spans_hz": spans, "z_coupling_cu": coupling,
              "z_coupling_pf": z_pf, "predictions": predictions,
              "phase_window_deg": synth["phase_window"], "window": synth["window"]}
    out = Path(build) / "size" / f"{filter_spec.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    say(f"drylad size: wrote {out}")
    return result
