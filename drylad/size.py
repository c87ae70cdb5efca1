"""Transconductor sizing"""

import cmath
import copy
import json
import math
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from . import (cellmodel, gmfc, gmid, margins, mismatch, passives, ratios, spec, synth, window,
               wiring)
from .corners import CORNERS

BOLTZMANN = 1.380649e-23

# Excess noise factor of the gyrator resonator, the value of the Voorman survey's Figure 25
# (section 4), with v^2 = (kT / C) (1 + F Q)
NOISE_FACTOR = 4.0

# Current held for the bias cell and the two bias inputs, as in the plan's current budget
BIAS_UA = 1.5
CELLS = 6
SPAN_SPARE = 0.10
TUNE_LOW, TUNE_HIGH = 0.3, 3.5
# Cu steps: 0.05 pF below 1 pF, 0.25 pF to 4 pF, then 0.5 pF, for centres from about
# 100 kHz to 1 MHz at the same currents
CU_PF = np.round(np.concatenate([np.arange(0.2, 0.951, 0.05), np.arange(1.0, 4.001, 0.25),
                                 np.arange(4.5, 8.001, 0.5)]), 3)
SIGNOFF_CORNERS = ("tt", "ss_85c", "ff_m40c")
LOOP_Q_LIMIT = 0.7
SATURATION_LIMIT = 0.1
PEAK_INPUT_V = 0.2

# Mirror units of the bias lines: one 0.5/10 um PMOS finger of vbp carries 0.05 uA and
# one 1/10 um NMOS finger of vcn carries 0.1 uA
VBP_UNIT = {"w": 0.5, "l": 10.0, "ua": 0.05}
VCN_UNIT = {"w": 1.0, "l": 10.0, "ua": 0.1}

# Bias cell replicas, the gm bench's gmbias with mirrors in place of its current sources:
# ibias sinks from the vbp diode of four vbp units, four more units feed the vcn diode of
# two vcn units, and one vcn unit sinks the vcp stack, drawn as two gmbias stacks in
# parallel so that every finger keeps the bench's current density
BIAS_UNITS = 4
BIAS_DEVICES = {
    "vbp": {"kind": "pmos", "w": BIAS_UNITS * VBP_UNIT["w"], "l": VBP_UNIT["l"], "ng": BIAS_UNITS},
    "vcn_source": {"kind": "pmos", "w": BIAS_UNITS * VBP_UNIT["w"], "l": VBP_UNIT["l"],
                   "ng": BIAS_UNITS},
    "vcn": {"kind": "nmos", "w": 2 * VCN_UNIT["w"], "l": VCN_UNIT["l"], "ng": 2},
    "vcp_upper": {"kind": "pmos", "w": 2 * VBP_UNIT["w"], "l": VBP_UNIT["l"], "ng": 2},
    "vcp_lower": {"kind": "pmos", "w": 2.0, "l": 1.0, "ng": 2},
    "vcp_sink": {"kind": "nmos", "w": VCN_UNIT["w"], "l": VCN_UNIT["l"], "ng": 1},
}

# Cascode branch steps, and what the fixed sinks leave to the CMFB sinks at the lowest tail
CASCODE_UA = np.round(np.arange(1.2, 3.001, 0.1), 3)
SINK_SPARE_UA = 0.2
CMFB_UA = 0.15
VCM = 1.4

# The loops bench read 55.5 to 62.3 degrees of regulating-loop margin at a loaded Q of
# 0.61 to 0.65, under the 60 degrees of gm_fc_pm_reg, so the gate capacitance is sized
# for a Q of 0.55
LOOP_Q_TARGET = 0.55

# Routing capacitance of the drawn layout, which the laid-out prediction adds
WIRING = "cells/gm_fc.wiring.toml"

# Room kept between the predicted phase and each edge of the window. On the Cu 1.5 pF
# layout the laid-out prediction with that layout's own wiring met the extracted gm
# bench's phi_g + Re(Yout) / g within 0.014 degree, and the bench's resonator read 0.019
# to 0.024 degree more lead than that sum.
PHASE_GUARD_DEG = 0.02

# Lengths, finger widths and gm/ID at tt of the groups that are not mirror units
PLAN = {
    "tail": {"kind": "pmos", "l": 4.0, "finger": 2.0, "gm_id": 8.0},
    "pair": {"kind": "pmos", "l": 1.0, "finger": 5.0, "ng": 4},
    "cascode_n": {"kind": "nmos", "l": 0.45, "finger": 3.0, "gm_id": 27.0},
    "cascode_p": {"kind": "pmos", "l": 1.0, "finger": 4.0, "gm_id": 10.5},
    "regulator": {"kind": "nmos", "l": 10.0, "finger": 0.5},
    "cmfb_pair": {"kind": "pmos", "l": 10.0, "finger": 1.0, "gm_id": 8.0},
    "cmfb_load": {"kind": "nmos", "l": 4.0, "finger": 1.0, "gm_id": 12.5},
}

# The tail mirror may take this share of the narrower side of the centre-frequency window
# at three sigma, and it grows over these steps of length and gm/ID until it does
TAIL_SHARE = 0.5
TAIL_STEPS = ((4.0, 8.0), (6.0, 8.0), (10.0, 8.0), (10.0, 10.0), (10.0, 12.0), (15.0, 6.0),
              (15.0, 8.0), (20.0, 6.0), (20.0, 8.0), (30.0, 4.0), (30.0, 5.0), (30.0, 6.0),
              (30.0, 8.0))

# Degeneration for the linearity row and CMFB compensation for its loop, as drawn
FIXED = {
    "degeneration": {"kind": "rppd", "w": 0.5, "l": 40.0},
    "cmfb_comp": {"kind": "cmim", "w": 24.0, "l": 24.0},
}
GATE_CAP_START_UM = 3.4
CMIM_LEAST_UM = 2.0
LEAD_GRID_UM = 0.005

# Largest neutralising cmim that the search tries, um
NEUTRAL_TOP_UM = 4.0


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
        phase_window = [float(value) for value in block["window"]["phase_window_deg"]]
        window = [float(value) for value in block["window"]["window_over_phases"]]
        peaks = {key: float(value) for key, value in block["node_peaks"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{path}: unreadable synthesis output ({error})") from None
    if not sections or not isinstance(sections, list):
        raise SizeError(f"{path}: the block has no sections")
    if len(phase_window) != 2 or not phase_window[0] < phase_window[1]:
        raise SizeError(f"{path}: the phase window {phase_window} is not a range")
    return {"sections": sections, "prototype": prototype, "phase_window": phase_window,
            "window": window, "peaks": peaks}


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


def cell_current_ua(tail_ua, branches):
    """Supply current of one cell, both sides of every branch."""
    return 2 * (tail_ua + branches["cascode"] + branches["regulator"] + branches["cmfb"])


def filter_current_ua(tail_ua, branches):
    return CELLS * cell_current_ua(tail_ua, branches) + BIAS_UA


def check_limit(name, value, limit, above=True):
    """Stop with a message naming the figure when it passes its limit."""
    if (value > limit) if above else (value < limit):
        sense = "above" if above else "below"
        raise SizeError(f"{name}: {value:.4g} is {sense} its limit of {limit:.4g}")
    return value


def check_span(pair, corner, tail_tt_ua, cu_pf, span_hz):
    """Centre frequency at the ends of the itune sweep, with 10% of current to spare, against
    the specification's tuning span."""
    low_hz, high_hz = span_hz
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


def check_phase(phases, window, guard=0.0):
    """Every corner's predicted excess phase inside the window, less the guard."""
    low, high = window
    for corner, value in phases.items():
        if not low + guard <= value <= high - guard:
            raise SizeError(f"excess phase at {corner}: {value:+.4f} degree is outside "
                            f"{low + guard:+.4f} to {high - guard:+.4f} degree")
    return phases


def check_cascode(cascode_ua, signal_ua, z_ua):
    """The cascode branch must carry the peak signal and z-input currents."""
    if cascode_ua < signal_ua + z_ua:
        raise SizeError(f"cascode branch: {cascode_ua:.3f} uA is below the peak signal "
                        f"{signal_ua:.3f} uA plus the z-input {z_ua:.3f} uA at ff_m40c")
    return cascode_ua


def check_margins(margins, limit=SATURATION_LIMIT):
    worst = min(margins, key=margins.get)
    if margins[worst] < limit:
        raise SizeError(f"saturation margin of {worst}: {margins[worst]:.3f} V is below "
                        f"{limit:g} V")
    return worst, margins[worst]


def cmim_side(capacitance, passive, grid=0.05):
    """Side in um, on the grid, of a square cmim of the capacitance (F)."""
    area, edge = passive.cmim_area * 1e-12, passive.cmim_perimeter * 1e-6
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance)) / (2 * area)
    return max(CMIM_LEAST_UM, round(round(side / grid) * grid, 3))


def _density(table, gm_id, length, finger, vds, vsb=0.0):
    try:
        return table.lookup("ids", gm_id, length, vds, vsb, finger)
    except gmid.TableError as error:
        raise SizeError(f"gm/ID {gm_id:g} at L {length:g} um: {error}") from None


def _free_group(plan, current_ua, table, vds, vsb):
    """Whole fingers of a group at its gm/ID and current."""
    width = current_ua * 1e-6 / _density(table, plan["gm_id"], plan["l"], plan["finger"], vds, vsb)
    fingers = max(1, round(width / plan["finger"]))
    return {"kind": plan["kind"], "w": round(fingers * plan["finger"], 3), "l": plan["l"],
            "ng": fingers}


def devices(budget, tables, passive, lead_ff, gate_cap_um, tail_step=TAIL_STEPS[0],
            neutral_um=None):
    """Device groups for the branch currents of the budget, from the tt tables."""
    nmos, pmos = tables["sg13_hv_nmos"], tables["sg13_hv_pmos"]
    out = {}
    plans = dict(PLAN, tail=dict(PLAN["tail"], l=tail_step[0], gm_id=tail_step[1]))

    # Size each free group from its gm/ID at the nominal current
    currents = {"tail": budget["tail"], "cascode_n": budget["cascode"],
                "cascode_p": budget["cascode"], "cmfb_pair": budget["cmfb"] / 2,
                "cmfb_load": budget["cmfb"]}
    bias = {"tail": (0.9, 0.0), "cascode_n": (0.6, 0.8),
            "cascode_p": (1.1, 0.8), "cmfb_pair": (1.6, 0.8), "cmfb_load": (0.7, 0.0)}
    for group, current in currents.items():
        plan = plans[group]
        out[group] = _free_group(plan, current, nmos if plan["kind"] == "nmos" else pmos,
                                 *bias[group])
    if out["cascode_p"]["ng"] == 1 and out["cascode_p"]["w"] < 0.5:
        raise SizeError("cascode_p came out under one finger of 0.5 um")

    # Mirror groups, whole units of the bias lines
    def units(current, unit, what):
        count = current / unit["ua"]
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise SizeError(f"{what}: {current:g} uA is not a whole number of "
                            f"{unit['ua']:g} uA units")
        return int(round(count))

    sink_ua = budget["cascode"] - SINK_SPARE_UA
    sink = units(sink_ua, VCN_UNIT, "sink")
    sink_cmfb = max(1, round((budget["tail"] + SINK_SPARE_UA) / VCN_UNIT["ua"]))
    for group, count, unit in (("sink", sink, VCN_UNIT), ("sink_cmfb", sink_cmfb, VCN_UNIT)):
        out[group] = {"kind": "nmos", "w": round(count * unit["w"], 3), "l": unit["l"], "ng": count}
    for group, current in (("source_p", budget["cascode"]), ("regulator_load", budget["regulator"]),
                           ("cmfb_tail", budget["cmfb"])):
        count = units(current, VBP_UNIT, group)
        out[group] = {"kind": "pmos", "w": round(count * VBP_UNIT["w"], 3), "l": VBP_UNIT["l"],
                      "ng": count}

    # Pair, amplifier, capacitors and resistor
    plan = PLAN["pair"]
    out["pair"] = {"kind": "pmos", "w": plan["finger"] * plan["ng"], "l": plan["l"], "ng": plan["ng"]}
    plan = PLAN["regulator"]
    out["regulator"] = {"kind": "nmos", "w": plan["finger"], "l": plan["l"], "ng": 1}
    # Draw Cf on the 5 nm grid, where one step moves the phase by about 0.0015 degree
    side = cmim_side(lead_ff * 1e-15, passive, LEAD_GRID_UM)
    out["lead"] = {"kind": "cmim", "w": side, "l": side}
    out["gate_cap"] = {"kind": "cmim", "w": gate_cap_um, "l": gate_cap_um}
    neutral_um = neutral_um or passives.least_cmim_side()
    out["neutral"] = {"kind": "cmim", "w": neutral_um, "l": neutral_um}
    out.update(copy.deepcopy(FIXED))
    return {group: out[group] for group in gmfc.KINDS}, sink_ua


def tail_mirror(pair, tables, tail_ua, window, say=None):
    """Shortest tail length whose spread between cells keeps its share of the centre window.

    Every tail mirrors the one itune diode, whose own error is common to every cell and to
    the tuning resonator and is tuned out, so a tail's spread is one device's, the mirror
    pair's over sqrt(2). A cell's g follows the mean of its two tails times d(ln g)/d(ln I),
    and its degeneration resistor's spread times d(ln g)/d(ln R). A resonator's centre moves
    by its two cells' mean over sqrt(2). The kit's mismatch coefficients give the device and
    resistor spreads. The pair's own mismatch moves the two branch currents apart through R
    and g only in second order, so it is left out."""
    slope = (math.log(pair.g("tt", tail_ua * 1.01)) - math.log(pair.g("tt", tail_ua / 1.01))) \
        / (2 * math.log(1.01))
    resistance = [ratios.pair_g(pair.tables["tt"], pair.resistance["tt"] * factor,
                                tail_ua * 1e-6, pair.sizes)[0] for factor in (1.01, 1 / 1.01)]
    degeneration = (math.log(resistance[0]) - math.log(resistance[1])) / (2 * math.log(1.01)) \
        * mismatch.rppd_sigma(pair.sizes["r_w"], pair.sizes["r_l"])
    target = TAIL_SHARE * min(abs(window[0]), abs(window[1])) / 3
    rows = []
    for step in TAIL_STEPS:
        plan = dict(PLAN["tail"], l=step[0], gm_id=step[1])
        tail = _free_group(plan, tail_ua, tables["sg13_hv_pmos"], 0.9, 0.0)
        gm_id = tables["sg13_hv_pmos"].at_current(tail_ua * 1e-6, tail["w"], tail["l"], 0.9, 0.0,
                                                  tail["w"] / tail["ng"])["gm_id"]
        spread = mismatch.mirror_sigma("sg13_hv_pmos", tail["w"], tail["l"], tail["ng"], gm_id)
        cell_sigma = math.hypot(slope * spread / 2, degeneration)
        sigma = cell_sigma / math.sqrt(2)
        rows.append((step, tail, spread, sigma, cell_sigma))
        if say:
            say(f"  tail {tail['w']:g}/{tail['l']:g} um at gm/ID {gm_id:.2f}: mirror sigma {spread:.3%}, g slope "
                f"{slope:.3f}, g sigma {cell_sigma:.3%} per cell, centre sigma {sigma:.3%} "
                f"against {target:.3%}")
        if sigma <= target:
            break
    return rows[-1][0], {"slope": slope, "target": target, "mirror_sigma": rows[-1][2],
                         "degeneration_sigma": abs(degeneration),
                         "centre_sigma": rows[-1][3], "g_sigma": rows[-1][4],
                         "met": rows[-1][3] <= target}


def replicas(tables, sink_ua):
    """Bias voltages that the replicas give: vcp two PMOS diodes below vdd."""
    pmos = tables["sg13_hv_pmos"]
    unit = pmos.at_current(VBP_UNIT["ua"] * 1e-6, VBP_UNIT["w"], VBP_UNIT["l"], 0.8, 0.0,
                           VBP_UNIT["w"])
    upper = cellmodel.VDD - unit["vgs"]
    lower = pmos.at_current(0.05e-6, 1.0, 1.0, 0.8, cellmodel.VDD - upper, 1.0)
    return {"vcp": upper - lower["vgs"], "sink_ua": sink_ua}


def current_at_vgs(table, vgs, width, length, vds, finger_width):
    """Drain current (A) of a device at a gate-source voltage, bisected in log current.

    A mirror output above the tables' largest vds is read there, because the long devices'
    output conductance adds well under 1% over the rest."""
    vds = min(vds, float(table.vds[-1]))
    low, high = math.log(1e-11), math.log(1e-4)
    for _ in range(60):
        middle = (low + high) / 2
        if table.at_current(math.exp(middle), width, length, vds, 0.0, finger_width)["vgs"] < vgs:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def bias_cell(tables, itune_ua, devices=BIAS_DEVICES):
    """Voltages and branch currents of the bias cell at one corner.

    The mirrors' outputs sit at other drain voltages than their diodes, so each output
    current is solved at its own vds, with vcn and vcp found from those currents."""
    pmos, nmos = tables["sg13_hv_pmos"], tables["sg13_hv_nmos"]

    def at(device, current, vds, vsb=0.0):
        table = pmos if device["kind"] == "pmos" else nmos
        return table.at_current(current, device["w"], device["l"], vds, vsb,
                                device["w"] / device["ng"])

    vbp_device, source = devices["vbp"], devices["vcn_source"]
    ibias = BIAS_UNITS * VBP_UNIT["ua"] * 1e-6
    vsg = at(vbp_device, ibias, 1.0)["vgs"]
    vsg = at(vbp_device, ibias, vsg)["vgs"]

    # vcn from the mirrored current at the vcn diode's own voltage
    vcn = at(devices["vcn"], ibias, 0.6)["vgs"]
    for _ in range(4):
        vcn_current = current_at_vgs(pmos, vsg, source["w"], source["l"], cellmodel.VDD - vcn,
                                     source["w"] / source["ng"])
        vcn = at(devices["vcn"], vcn_current, vcn)["vgs"]

    # vcp from the sink's current through the two diodes of the stack
    sink, upper, lower = devices["vcp_sink"], devices["vcp_upper"], devices["vcp_lower"]
    vcp = 1.5
    for _ in range(4):
        vcp_current = current_at_vgs(nmos, vcn, sink["w"], sink["l"], vcp,
                                     sink["w"] / sink["ng"])
        middle = cellmodel.VDD - at(upper, vcp_current, 0.8)["vgs"]
        vcp = middle - at(lower, vcp_current, 0.8, cellmodel.VDD - middle)["vgs"]
    currents = {"itune": itune_ua, "ibias": ibias * 1e6, "vcn": vcn_current * 1e6,
                "vcp": vcp_current * 1e6}
    return {"vbp": cellmodel.VDD - vsg, "vcn": vcn, "vcp": vcp, "currents_ua": currents,
            "total_ua": sum(currents.values())}


def bench_bias(tables):
    """Voltages of the gm bench's gmbias, whose replicas take ideal currents."""
    nmos = tables["sg13_hv_nmos"]
    vcn_device = BIAS_DEVICES["vcn"]
    vcn = 0.6
    for _ in range(4):
        vcn = nmos.at_current(BIAS_UNITS * VBP_UNIT["ua"] * 1e-6, vcn_device["w"],
                              vcn_device["l"], vcn, 0.0, vcn_device["w"] / vcn_device["ng"])["vgs"]
    replica = replicas(tables, 0.0)
    pmos = tables["sg13_hv_pmos"]
    unit = pmos.at_current(VBP_UNIT["ua"] * 1e-6, VBP_UNIT["w"], VBP_UNIT["l"], 0.8, 0.0,
                           VBP_UNIT["w"])
    return {"vbp": cellmodel.VDD - unit["vgs"], "vcn": vcn, "vcp": replica["vcp"]}


def bias_sizes_text(tail, source):
    """The bias cell's sizes: the itune diode is one tail device, the rest the replicas."""
    lines = ["# bpf400k_bias sizes",
             f"# Generated by drylad size (drylad/size.py) from {source} and the gm/ID tables.",
             "# Do not edit. The filter's netlist writer reads this file.",
             "# Widths and lengths in um, w is the total width over ng fingers.", "",
             "# Current sunk at the ibias input, uA", "[budget]",
             f"ibias = {BIAS_UNITS * VBP_UNIT['ua']:g}", ""]
    for group, device in {"diode": dict(tail), **BIAS_DEVICES}.items():
        lines += [f"[device.{group}]", f'kind = "{device["kind"]}"', f"w = {float(device['w']):g}",
                  f"l = {float(device['l']):g}", f"ng = {int(device['ng'])}", ""]
    return "\n".join(lines).rstrip() + "\n"


class Study:
    """The cell at the signoff corners, from the tables."""

    def __init__(self, folder, centre_hz, span_hz, corners=SIGNOFF_CORNERS, wiring_path=WIRING):
        self.corners = corners
        self.centre_hz = centre_hz
        self.span_hz = tuple(span_hz)
        try:
            self.wiring = wiring.load(wiring_path)
        except wiring.WiringError as error:
            raise SizeError(str(error)) from None
        self.tables, self.passive = {}, {}
        for corner in corners:
            self.tables[corner], self.passive[corner] = cellmodel.load(corner, folder)

    def cell(self, corner, sizes, budget, tail_ua, pad_um, sink_ua, layout=False):
        """The cell with each z input padded by a square cmim of pad_um, as the filter pads."""
        currents = dict(budget, tail=tail_ua)
        passive = self.passive[corner]
        try:
            return cellmodel.Cell({"device": sizes}, self.tables[corner], passive, currents,
                                  passive.cmim(pad_um, pad_um) * 1e12,
                                  replicas(self.tables[corner], sink_ua), layout,
                                  self.wiring if layout else ())
        except (cellmodel.ModelError, gmid.TableError) as error:
            raise SizeError(f"{corner}: {error}") from None


def neutral_side(study, sizes, budget, tail_ua, pad_um, sink_ua):
    """Side of the neutralising cmim at which zp stops following the output at the centre.

    The output reaches each regulating gate through its cascode's gate-drain capacitance,
    and the regulating amplifier holds that gate only weakly, so without this capacitor zp
    follows the output as j omega 9 ns. A cmim from each gate to the other output cancels it.
    The side is bisected on the laid-out cell at tt and taken on the 5 nm grid."""
    def follow(side):
        trial = dict(sizes, neutral={"kind": "cmim", "w": side, "l": side})
        cell = study.cell("tt", trial, budget, tail_ua, pad_um, sink_ua, layout=True)
        return cell.z_follow(study.centre_hz).imag

    low, high = passives.least_cmim_side(), NEUTRAL_TOP_UM
    if follow(low) <= 0:
        return low
    if follow(high) > 0:
        raise SizeError(f"a neutralising cmim of {high:g} um still leaves zp following the output")
    for _ in range(30):
        middle = (low + high) / 2
        if follow(middle) > 0:
            low = middle
        else:
            high = middle
    grid = [round(math.floor(low / LEAD_GRID_UM) * LEAD_GRID_UM, 3),
            round(math.ceil(high / LEAD_GRID_UM) * LEAD_GRID_UM, 3)]
    return min(grid, key=lambda side: abs(follow(side)))


def design(study, tails, cu_pf, z_pf, cascode_ua, window, tail_step, say=None):
    """Size one cell for Cu and a cascode branch; the integrator phase is centred by Cf."""
    g = 2 * math.pi * study.centre_hz * cu_pf * 1e-12
    budget = {"tail": round(tails["tt"], 3), "cascode": float(cascode_ua),
              "regulator": VBP_UNIT["ua"], "cmfb": CMFB_UA}
    tt = study.tables["tt"]
    gate = GATE_CAP_START_UM
    pad_um = cmim_side(z_pf * 1e-12, study.passive["tt"])

    # Neutralise the cascodes' gate-drain capacitance at the starting gate cmim
    sizes, sink_ua = devices(budget, tt, study.passive["tt"], 0.0, gate, tail_step)
    neutral = neutral_side(study, sizes, budget, tails["tt"], pad_um, sink_ua)

    # Set the loop Q at the padded load, then Cf from the lag without it
    start_quality = None
    for _ in range(4):
        sizes, sink_ua = devices(budget, tt, study.passive["tt"], 0.0, gate, tail_step, neutral)
        sizes["lead"] = {"kind": "cmim", "w": 1e-9, "l": 1e-9}
        cells = {corner: study.cell(corner, sizes, budget, tails[corner], pad_um, sink_ua)
                 for corner in study.corners}
        quality = {corner: cell.loop_q() for corner, cell in cells.items()}
        worst = max(quality.values())
        start_quality = start_quality or worst
        if abs(worst / LOOP_Q_TARGET - 1) < 0.02 or (gate <= CMIM_LEAST_UM and worst < LOOP_Q_TARGET):
            break
        gate_f = study.passive["tt"].cmim(gate, gate) * (worst / LOOP_Q_TARGET) ** 2
        gate = cmim_side(gate_f, study.passive["tt"])

    def phases(sizes):
        """Integrator phase of the schematic and the laid-out cell at each corner's tuned tail."""
        return ({corner: study.cell(corner, sizes, budget, tails[corner], pad_um, sink_ua,
                                    layout=layout).integrator_phase_deg(study.centre_hz)
                 for corner in study.corners} for layout in (False, True))

    # Centre Cf on the laid-out cell, which is the one signed off. Cf also loads the z
    # node, which adds a little output lag, so the centring is repeated on the drawn side
    # until it stops moving.
    _, lag_layout = phases(sizes)
    middle = (window[0] + window[1]) / 2
    lead_ff = 0.0
    for _ in range(4):
        lead_ff += 2 * cu_pf * 1e3 * math.radians(
            middle - (max(lag_layout.values()) + min(lag_layout.values())) / 2)
        if lead_ff <= 0:
            raise SizeError(f"the cell leads by {-lead_ff / (2 * cu_pf * 1e3):.4f} rad without Cf")
        drawn = sizes["lead"]["w"]
        sizes, sink_ua = devices(budget, tt, study.passive["tt"], lead_ff, gate, tail_step,
                                 neutral)
        phase, phase_layout = phases(sizes)
        if sizes["lead"]["w"] == drawn:
            break
        lag_layout = phase_layout

    # Take the neighbouring grid step of Cf when it leaves more room to the nearer edge
    def room(phase):
        return min(min(phase.values()) - window[0], window[1] - max(phase.values()))

    side = sizes["lead"]["w"]
    for step in (-LEAD_GRID_UM, LEAD_GRID_UM):
        trial = copy.deepcopy(sizes)
        trial["lead"] = dict(trial["lead"], w=round(side + step, 3), l=round(side + step, 3))
        trial_phase, trial_layout = phases(trial)
        if room(trial_layout) > room(phase_layout):
            sizes, phase, phase_layout = trial, trial_phase, trial_layout
    spread = max(phase_layout.values()) - min(phase_layout.values())
    if say:
        say(f"  Cu {cu_pf:g} pF, cascode {cascode_ua:.1f} uA: loop Q "
            + " ".join(f"{quality[c]:.3f}" for c in study.corners)
            + ", integrator phase laid out " + " ".join(f"{phase_layout[c]:+.3f}" for c in study.corners)
            + ", schematic " + " ".join(f"{phase[c]:+.3f}" for c in study.corners)
            + f" degree, laid-out spread {spread:.3f}, Cf {sizes['lead']['w']:g} um, "
            f"neutralising cmim {neutral:g} um")
    return {"cu_pf": cu_pf, "g_us": g * 1e6, "z_pf": z_pf, "pad_um": pad_um, "budget": budget,
            "tails": tails, "sizes": sizes, "sink_ua": sink_ua, "quality": quality,
            "phase_deg": phase, "phase_layout_deg": phase_layout, "lead_ff": lead_ff,
            "spread_deg": spread, "gate_um": gate, "start_quality": start_quality,
            "neutral_um": neutral}


def fits(candidate, window, limit_ua):
    """Whether a candidate holds the window, the loop Q and the ss_85c total."""
    width = window[1] - window[0] - 2 * PHASE_GUARD_DEG
    total = filter_current_ua(candidate["tails"]["ss_85c"], candidate["budget"])
    candidate["filter_ua_ss_85c"] = total
    candidate["filter_ua_tt"] = filter_current_ua(candidate["tails"]["tt"], candidate["budget"])
    reasons = []
    if candidate["spread_deg"] > width:
        reasons.append(f"phase spread {candidate['spread_deg']:.3f} above {width:.3f} degree")
    if max(candidate["quality"].values()) > LOOP_Q_LIMIT:
        reasons.append(f"loop Q {max(candidate['quality'].values()):.3f}")
    if total > limit_ua:
        reasons.append(f"ss_85c total {total:.2f} uA")
    return reasons


def trade(pair, centre_hz, quality, z_per_cu, cascode_ua=1.6):
    """Tail, filter current and noise against Cu at one cascode branch."""
    rows = []
    branches = {"cascode": cascode_ua, "regulator": VBP_UNIT["ua"], "cmfb": CMFB_UA}
    for cu_pf in CU_PF:
        g = 2 * math.pi * centre_hz * cu_pf * 1e-12
        row = {"cu_pf": float(cu_pf), "g_us": g * 1e6, "z_pf": z_per_cu * cu_pf,
               "noise_uvrms": noise_uvrms(cu_pf, quality)}
        try:
            for corner in SIGNOFF_CORNERS:
                tail = pair.tail_for(corner, g * pair.cap[corner])
                row[f"tail_ua_{corner}"] = tail
                row[f"cell_ua_{corner}"] = cell_current_ua(tail, branches)
                row[f"filter_ua_{corner}"] = filter_current_ua(tail, branches)
        except ratios.RatioError as error:
            row["error"] = str(error)
        rows.append(row)
    return rows


def search(study, pair, rows, z_per_cu, window, centre_window, limit_ua, say, edges=None):
    """Largest Cu that holds the phase, the loop Q and the z input at the stopband edges,
    with the largest cascode branch that fits.

    The lag spread and the z-input impedance both fall as the cascode branch grows, and the
    z-input row needs more than any branch inside the budget, so every Cu gets the largest.
    edges(candidate) gives what the candidate's z input misses at the stopband edges."""
    reasons = []
    for row in sorted(rows, key=lambda row: -row["cu_pf"]):
        if "error" in row:
            continue
        tails = {corner: row[f"tail_ua_{corner}"] for corner in SIGNOFF_CORNERS}
        allowed = [cascode for cascode in CASCODE_UA if filter_current_ua(
            tails["ss_85c"], {"cascode": cascode, "regulator": VBP_UNIT["ua"], "cmfb": CMFB_UA})
            <= limit_ua]
        if not allowed:
            say(f"  Cu {row['cu_pf']:g} pF: no cascode branch fits {limit_ua:g} uA")
            continue

        tail_step, mirror = tail_mirror(pair, study.tables["tt"], tails["tt"], centre_window)
        candidate = design(study, tails, row["cu_pf"], z_per_cu * row["cu_pf"], allowed[-1],
                           window, tail_step, say)
        candidate["tail_mirror"] = mirror
        reasons = fits(candidate, window, limit_ua)
        if not reasons and edges is not None:
            reasons = edges(candidate)
        if not reasons:
            return candidate
        reasons = [f"Cu {row['cu_pf']:g} pF misses {', '.join(reasons)}"]
        say("    misses: " + reasons[0].split(" misses ", 1)[1])
    raise SizeError(f"filter current at ss_85c: no Cu from {CU_PF[0]:g} to {CU_PF[-1]:g} pF "
                    f"holds the phase window, the loop Q and the z input within {limit_ua:g} uA"
                    + "".join(f"; the last, {reason}" for reason in reasons))


def laid_out_figures(study, candidate, stopband_hz):
    """The laid-out cell at each corner's tuned tail: its integrator phase, its z input
    fitted at the centre as R g and omega0 L g, and its R g at each stopband edge."""
    out = {}
    centre = study.centre_hz
    for corner in study.corners:
        cell = study.cell(corner, candidate["sizes"], candidate["budget"],
                          candidate["tails"][corner], candidate["pad_um"], candidate["sink_ua"],
                          layout=True)
        g = abs(cell.g(1e3))
        out[corner] = {
            "phase_layout_deg": cell.integrator_phase_deg(centre),
            "phase_g_layout_deg": cell.phase_deg(centre),
            "gout400_layout_ns": cell.output_admittance(centre).real * 1e9,
            **dict(zip(("z_rg", "z_xg"), margins.parallel_fit(cell.z_input(centre) * g, centre))),
            "z_edge_rg": [float((cell.z_input(edge) * g).real) for edge in stopband_hz],
        }
    return out


def predict(study, pair, chosen, stopband_hz):
    """Figures of the chosen cell at each corner, at the nominal and the tuned tails."""
    out = {}
    centre = study.centre_hz
    budget, sizes = chosen["budget"], chosen["sizes"]
    laid_out = laid_out_figures(study, chosen, stopband_hz)
    for corner in study.corners:
        nominal = study.cell(corner, sizes, budget, budget["tail"], chosen["pad_um"],
                             chosen["sink_ua"])
        tuned = study.cell(corner, sizes, budget, chosen["tails"][corner], chosen["pad_um"],
                           chosen["sink_ua"])
        g_tuned = abs(tuned.g(1e3))
        saturation = {**{f"nominal {k}": v for k, v in nominal.margins().items()},
                      **{f"tuned {k}": v for k, v in tuned.margins().items()}}
        c_out, c_in = tuned.capacitance(centre)
        out[corner] = {
            "g_us": float(nominal.g(1e3).real) * 1e6,
            "pair_g_us": pair.g(corner, budget["tail"]) * 1e6,
            "idd_ua": cell_current_ua(budget["tail"], budget),
            "tail_tuned_ua": chosen["tails"][corner],
            "g_tuned_us": g_tuned * 1e6,
            "phase_deg": tuned.integrator_phase_deg(centre),
            "phase_g_deg": tuned.phase_deg(centre),
            # gout400_ns is the gm bench's name for the real output admittance at the centre
            "gout400_ns": tuned.output_admittance(centre).real * 1e9,
            **laid_out[corner],
            "z_follow": [abs(tuned.z_follow(centre)),
                         math.degrees(cmath.phase(tuned.z_follow(centre)))],
            "loop_q": tuned.loop_q(),
            "rz_g": tuned.zg(g_tuned, *study.span_hz),
            "gout_ns": tuned.output_conductance() * 1e9,
            "sat_margin_v": min(saturation.values()),
            "sat_worst": min(saturation, key=saturation.get),
            "c_out_ff": c_out * 1e15, "c_in_ff": c_in * 1e15,
        }
    return out


def cell_figures(chosen, prediction, study):
    """Figures of the laid-out cell that the synthesis holds its prototype against.

    prediction gives phase_layout_deg, z_rg and z_xg at each corner."""
    side = chosen["pad_um"]
    tt = study.passive["tt"].cmim(side, side)
    corners = tuple(margins.Corner(corner, study.passive[corner].cmim(side, side) / tt,
                                   prediction[corner]["phase_layout_deg"],
                                   prediction[corner]["z_rg"], prediction[corner]["z_xg"])
                    for corner in SIGNOFF_CORNERS)
    return margins.CellFigures(chosen["cu_pf"], chosen["tail_mirror"]["g_sigma"], corners)


def check_coupling(sections, cu_pf, passive):
    """The smallest coupling capacitor of the block, 2 |k| Cu per side, against the smallest
    cmim that the kit's rules allow, both at tt."""
    side = passives.least_cmim_side()
    least_ff = passive.cmim(side, side) * 1e15
    smallest = None
    for row in sections:
        for source, k in row.get("capacitive", {}).items():
            value = 2 * abs(float(k)) * cu_pf * 1e3
            if value > 0 and (smallest is None or value < smallest[0]):
                smallest = (value, row["node"], source)
    if smallest is None:
        raise SizeError("the block has no coupling capacitor")
    value, node, source = smallest
    check_limit(f"smallest coupling capacitor, from {source} into {node} per side, in fF against "
                f"the kit's smallest cmim of {side:g} um square (MIM.a and MIM.f)", value,
                least_ff, above=False)
    return {"coupling_ff": value, "node": node, "source": source, "least_cmim_ff": least_ff,
            "least_cmim_um": side}


def prototype_evaluator(filter_spec, synth_data, figures, folder):
    """Evaluator of the synthesis's chosen prototype at the cell's figures."""
    limits = window.Limits(filter_spec.centre_hz, filter_spec.window.ripple_band_hz,
                           filter_spec.window.ripple_max_db, filter_spec.stopband_hz,
                           filter_spec.window.attenuation_min_db)
    data = synth_data["prototype"]
    try:
        prototype = window.Prototype(data["approximation"], int(data["order"]),
                                     float(data["ripple_db"]), float(data["stopband_db"]),
                                     float(data["bandwidth_hz"]), float(data["centre_hz"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"the synthesis prototype {data!r} is unreadable ({error})") from None
    level = filter_spec.level.internal_peak_v / filter_spec.level.input_peak_v
    candidates = margins.Candidates(
        lambda chosen: synth.sections_of(chosen, level, filter_spec.decomposition),
        filter_spec.name, filter_spec.centre_hz, filter_spec.ideal.output_load_pf, figures,
        filter_spec.tolerance, limits, filter_spec.window.phase_deg, folder)
    try:
        return candidates.evaluator(prototype)
    except margins.MarginError as error:
        raise SizeError(f"the synthesis prototype: {error}") from None


def check_z_edges(evaluator, figures, prediction, stopband_hz, say):
    """The laid-out cell's z-input R g at each stopband edge and corner against the most
    that the block bears there.

    The most is the factor on the corner's fitted R || L with which both rows still hold
    at nominal capacitors, times the fit's own R g at the edge."""
    centre = evaluator.block.centre_hz
    out = {}
    for corner in figures.corners:
        try:
            scale, row = margins.z_scale_limit(evaluator, corner)
        except margins.MarginError as error:
            raise SizeError(f"z input at {corner.name}: {error}") from None
        for label, edge, value in zip(("lower", "upper"), stopband_hz,
                                      prediction[corner.name]["z_edge_rg"]):
            limit = scale * margins.fitted_rg(corner, edge, centre)
            say(f"z input R g at the {label} stopband edge ({edge / 1e3:.1f} kHz) at "
                f"{corner.name}: {value:.4f}, the block bears {limit:.4f} ({scale:.2f} times "
                f"the fit, then the {row or 'no'} row misses)")
            check_limit(f"z input R g at the {label} stopband edge ({edge / 1e3:.1f} kHz) at "
                        f"{corner.name}, against the most with which the block holds its "
                        "ripple and stopband at nominal capacitors", value, limit)
            out[f"{corner.name}_{label}"] = {"rz_g": value, "limit": limit, "scale": scale,
                                             "row": row}
    return out


def ripple_yield(filter_spec, synth_data, figures, say, evaluator=None):
    """The draw of the synthesis on the chosen prototype at the cell's new figures."""
    with tempfile.TemporaryDirectory(prefix="drylad-size-") as folder:
        if evaluator is None:
            evaluator = prototype_evaluator(filter_spec, synth_data, figures, folder)
        try:
            result = margins.draw(evaluator, figures, filter_spec.tolerance)
        except margins.MarginError as error:
            raise SizeError(f"ripple yield: {error}") from None
    for corner, value in result.items():
        say(f"yield at {corner}: {value['yield']:.1%} of {filter_spec.tolerance.yield_samples} "
            f"samples hold both rows, {value['ripple_yield']:.1%} the ripple (worst "
            f"{value['ripple_worst_db']:.3f} dB) and {value['stopband_yield']:.1%} the stopband "
            f"(least {value['stopband_least_db']:.2f} dB)")
    worst = min(result, key=lambda corner: result[corner]["yield"])
    check_limit(f"yield of the ripple and stopband at {worst}", result[worst]["yield"],
                filter_spec.tolerance.yield_min, above=False)
    return result


def sizes_text(sizes, budget, source):
    lines = ["# gm_fc sizes",
             f"# Generated by drylad size (drylad/size.py) from {source} and the gm/ID tables.",
             "# Do not edit. The schematic writer and the layout script read this file.",
             "# Widths and lengths in um, w is the total width over ng fingers.", "",
             "# Branch currents at tt, uA, per side", "[budget]"]
    for key in ("tail", "cascode", "regulator", "cmfb"):
        lines.append(f"{key} = {budget[key]:g}")
    lines += [f"vcm = {VCM:g}", ""]
    for group, device in sizes.items():
        lines.append(f"[device.{group}]")
        lines.append(f'kind = "{device["kind"]}"')
        lines.append(f"w = {float(device['w']):g}")
        lines.append(f"l = {float(device['l']):g}")
        if "ng" in device:
            lines.append(f"ng = {int(device['ng'])}")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def bench_text(chosen, prediction, passive):
    """Parameters and bias replicas of the gm bench for the chosen cell."""
    tail = chosen["sizes"]["tail"]
    drawn = chosen["cu_pf"] - (prediction["tt"]["c_out_ff"] + prediction["tt"]["c_in_ff"]) / 1e3
    side = cmim_side(drawn * 1e-12, passive)
    sink_fingers = 2
    return "\n".join([
        "* gm bench parameters and bias replicas",
        "* Generated by drylad size (drylad/size.py). Do not edit.",
        f".param itail_nom={chosen['budget']['tail']:g}u",
        f".param ibias_nom={BIAS_UNITS * VBP_UNIT['ua']:g}u",
        f"* z inputs padded to {chosen['z_pf']:.4g} pF at tt by a cap_cmim of this side",
        f".param cz_side={chosen['pad_um']:g}u",
        "* Start of the tuning search at each corner's temperature, predicted tuned tail and",
        "* d ln f / d ln itail",
        *[f".csparam tune_temp_{k} = {CORNERS[corner].temp:g}\n"
          f".csparam tune_start_{k} = {chosen['tails'][corner] * 1e-6:.6g}"
          for k, corner in enumerate(SIGNOFF_CORNERS, 1)],
        f".csparam tune_slope = {chosen['tail_mirror']['slope']:.4g}",
        f"* Floating Cu of the resonator, {chosen['cu_pf']:g} pF less the cells' own "
        f"{chosen['cu_pf'] - drawn:.4g} pF",
        f"* as one cap_cmim of {side:g} um square, so that it follows the capacitor corner",
        f".param cu_side={side:g}u",
        "",
        ".subckt gmbias itail vbp vcp vcn vdd vss",
        f"xtail itail itail vdd vdd sg13_hv_pmos w={tail['w']:g}u l={tail['l']:g}u ng={tail['ng']}",
        f"xvbp vbp vbp vdd vdd sg13_hv_pmos w={4 * VBP_UNIT['w']:g}u l={VBP_UNIT['l']:g}u ng=4",
        f"ivbp vbp vss {4 * VBP_UNIT['ua']:g}u",
        f"xvcp1 vc1 vc1 vdd vdd sg13_hv_pmos w={VBP_UNIT['w']:g}u l={VBP_UNIT['l']:g}u ng=1",
        "xvcp2 vcp vcp vc1 vdd sg13_hv_pmos w=1u l=1u ng=1",
        f"ivcp vcp vss {VBP_UNIT['ua']:g}u",
        f"xvcn vcn vcn vss vss sg13_hv_nmos w={sink_fingers * VCN_UNIT['w']:g}u "
        f"l={VCN_UNIT['l']:g}u ng={sink_fingers}",
        f"ivcn vdd vcn {sink_fingers * VCN_UNIT['ua']:g}u",
        ".ends gmbias", ""])


def run(spec_path="specs/bpf400k.toml", synth_path=None, tables="build/gmid",
        sizes_path="cells/gm_fc.sizes.toml", build="build", say=print, wiring_path=WIRING,
        bias_path=None):
    filter_spec = spec.read(spec_path)
    synth_path = Path(synth_path or Path(build) / "synth" / f"{filter_spec.name}.json")
    synth = load_synth(synth_path)
    centre = filter_spec.centre_hz
    study = Study(tables, centre, filter_spec.tuning.span_hz, wiring_path=wiring_path)
    prototype = synth["prototype"]
    quality = centre / prototype["bandwidth_hz"]
    # Hold the cell's own phase row inside the filter's phase window
    cell_window = tuple(filter_spec.window.phase_deg)
    window = (max(cell_window[0], synth["phase_window"][0]), min(cell_window[1], synth["phase_window"][1]))
    if not window[0] < window[1]:
        raise SizeError(f"the cell's phase span {cell_window} misses the filter's phase window "
                        f"{synth['phase_window']}")
    limit = filter_spec.budget.supply_ss_ua
    say(f"drylad size: {filter_spec.name}, block prototype of {prototype['bandwidth_hz'] / 1e3:g} kHz "
        f"(Q {quality:.2f}), tables in {tables}")
    say(f"phase window of the prototype {synth['phase_window'][0]:+.3f} to "
        f"{synth['phase_window'][1]:+.3f} degree, of the cell {cell_window[0]:+.3f} to "
        f"{cell_window[1]:+.3f} degree, held {window[0]:+.3f} to {window[1]:+.3f} degree")

    # Find the largest coupling capacitance that a z input carries
    coupling = z_coupling(synth["sections"])
    worst = max(coupling, key=coupling.get)
    say(f"coupling capacitance per side into the z inputs: largest {coupling[worst]:.3f} Cu on "
        f"{worst}, the padding target of every z input")

    # Trade Cu against current and noise at the starting cascode branch
    plan = PLAN["pair"]
    pair = ratios.Pair(tables, {"w": plan["finger"] * plan["ng"], "l": plan["l"],
                                "ng": plan["ng"], "r_w": FIXED["degeneration"]["w"],
                                "r_l": FIXED["degeneration"]["l"], "vcm": VCM}, list(CORNERS))
    rows = trade(pair, centre, quality, coupling[worst])
    say(f"{'Cu pF':>6} {'g uS':>7} {'z pF':>6} {'noise uV':>9} {'tail tt':>8} {'tail ss':>8} "
        f"{'tail ff':>8} {'cell tt':>8} {'cell ss':>8} {'filter tt':>10} {'filter ss':>10}"
        "   uA, at a 1.6 uA cascode branch")
    for row in rows:
        head = f"{row['cu_pf']:6.2f} {row['g_us']:7.3f} {row['z_pf']:6.3f} {row['noise_uvrms']:9.1f}"
        if "error" in row:
            say(f"{head}  {row['error']}")
            continue
        say(f"{head} {row['tail_ua_tt']:8.3f} {row['tail_ua_ss_85c']:8.3f} "
            f"{row['tail_ua_ff_m40c']:8.3f} {row['cell_ua_tt']:8.3f} {row['cell_ua_ss_85c']:8.3f} "
            f"{row['filter_ua_tt']:10.2f} {row['filter_ua_ss_85c']:10.2f}")

    # Search Cu downwards, each with the largest cascode branch that fits, and hold each
    # candidate's z input at the stopband edges against what the prototype bears
    def edges(candidate):
        laid_out = laid_out_figures(study, candidate, filter_spec.stopband_hz)
        figures = cell_figures(candidate, laid_out, study)
        with tempfile.TemporaryDirectory(prefix="drylad-size-") as folder:
            evaluator = prototype_evaluator(filter_spec, synth, figures, folder)
        try:
            check_z_edges(evaluator, figures, laid_out, filter_spec.stopband_hz, lambda text: None)
        except SizeError as error:
            return [str(error)]
        return []

    say("cascode branch and Cf for each Cu, largest first:")
    chosen = search(study, pair, rows, coupling[worst], window, synth["window"], limit, say,
                    edges)
    say("tail mirror against the centre-frequency window:")
    _, chosen["tail_mirror"] = tail_mirror(pair, study.tables["tt"], chosen["tails"]["tt"],
                                           synth["window"], say)
    say(f"chosen: Cu {chosen['cu_pf']:g} pF, g {chosen['g_us']:.3f} uS, cascode "
        f"{chosen['budget']['cascode']:.1f} uA, tail {chosen['budget']['tail']:.3f} uA at tt, Cf "
        f"{chosen['lead_ff']:.2f} fF, gate cap {chosen['gate_um']:g} um, neutralising cmim "
        f"{chosen['neutral_um']:g} um, z inputs padded to "
        f"{chosen['z_pf']:.3f} pF, ss_85c total {chosen['filter_ua_ss_85c']:.2f} uA")

    # Check the span, the cascode branch, the saturation margins and the phase
    spans = {corner: check_span(pair, corner, chosen["tails"]["tt"], chosen["cu_pf"],
                                filter_spec.tuning.span_hz)
             for corner in SIGNOFF_CORNERS}
    for corner, (bottom, top) in spans.items():
        say(f"tuning span at {corner}: {bottom / 1e3:.1f} to {top / 1e3:.1f} kHz over "
            f"{TUNE_LOW:g} to {TUNE_HIGH:g} times the tt tail, 10% of current to spare")
    peak = max(synth["peaks"].values())
    omega = 2 * math.pi * centre
    signal = chosen["g_us"] * pair.cap["ff_m40c"] * peak
    z_current = omega * chosen["z_pf"] * 1e-12 * peak / 2 * 1e6
    check_cascode(chosen["budget"]["cascode"], signal, z_current)
    prediction = predict(study, pair, chosen, filter_spec.stopband_hz)
    check_margins({corner: value["sat_margin_v"] for corner, value in prediction.items()})
    check_phase({f"{corner} laid out": value["phase_layout_deg"]
                 for corner, value in prediction.items()}, window, PHASE_GUARD_DEG)
    outside = [corner for corner, value in prediction.items()
               if not window[0] <= value["phase_deg"] <= window[1]]
    if outside:
        say(f"the schematic's integrator phase, with the kit's pre-layout overlaps, is outside "
            f"the window at {', '.join(outside)}")
    check_limit("loop Q", max(value["loop_q"] for value in prediction.values()), LOOP_Q_LIMIT)
    check_limit("filter current at ss_85c", chosen["filter_ua_ss_85c"], limit)

    # Size the bias cell and hold its current inside what the budget keeps for it
    bias = {corner: bias_cell(study.tables[corner], chosen["tails"][corner])
            for corner in SIGNOFF_CORNERS}
    say(f"{'corner':<9} {'vbp V':>7} {'vcn V':>7} {'vcp V':>7} {'against gmbias mV':>20} "
        f"{'itune':>7} {'ibias':>7} {'vcn':>7} {'vcp':>7} {'bias uA':>8} {'filter uA':>10}")
    for corner, value in bias.items():
        bench = bench_bias(study.tables[corner])
        value["bench"] = bench
        value["filter_ua"] = CELLS * cell_current_ua(chosen["tails"][corner], chosen["budget"]) \
            + value["total_ua"]
        currents = value["currents_ua"]
        say(f"{corner:<9} {value['vbp']:7.3f} {value['vcn']:7.3f} {value['vcp']:7.3f} "
            + " ".join(f"{(value[key] - bench[key]) * 1e3:+6.1f}" for key in ("vbp", "vcn", "vcp"))
            + f" {currents['itune']:7.3f} {currents['ibias']:7.3f} {currents['vcn']:7.3f} "
            f"{currents['vcp']:7.3f} {value['total_ua']:8.3f} {value['filter_ua']:10.2f}")
    worst = max(bias, key=lambda corner: bias[corner]["total_ua"])
    check_limit(f"bias cell current at {worst}", bias[worst]["total_ua"], BIAS_UA)
    say(f"the search holds {BIAS_UA:g} uA for the bias cell, which draws "
        f"{bias['ss_85c']['total_ua']:.3f} uA at ss_85c, so the filter draws "
        f"{bias['ss_85c']['filter_ua']:.2f} uA there against the {limit:g} uA limit")
    say(f"cascode branch {chosen['budget']['cascode']:.2f} uA against {signal:.3f} uA of peak "
        f"signal and {z_current:.3f} uA into the z inputs at ff_m40c")
    say(f"{'corner':<9} {'g uS':>7} {'idd uA':>7} {'tuned uA':>9} {'phase g':>8} "
        f"{'gout f0':>8} {'phase':>8} {'laid out':>9} {'loop Q':>7} {'|Z| g':>7} {'gout nS':>8} "
        f"{'margin V':>9}   phases in degree, gout f0 in nS at the centre")
    for corner, value in prediction.items():
        say(f"{corner:<9} {value['g_us']:7.3f} {value['idd_ua']:7.3f} {value['tail_tuned_ua']:9.3f} "
            f"{value['phase_g_deg']:+8.4f} {value['gout400_ns']:+8.3f} {value['phase_deg']:+8.4f} "
            f"{value['phase_layout_deg']:+9.4f} {value['loop_q']:7.3f} {value['rz_g']:7.4f} "
            f"{value['gout_ns']:8.4f} {value['sat_margin_v']:9.3f}")

    # Print every group at tt and the amplifier current that the loop Q would allow
    cell = study.cell("tt", chosen["sizes"], chosen["budget"], chosen["budget"]["tail"],
                      chosen["pad_um"], chosen["sink_ua"])
    say(f"{'group':<15} {'w um':>6} {'l um':>6} {'ng':>3} {'id uA':>7} {'gm/ID':>6} "
        f"{'vdsat V':>8} {'margin V':>9}   tt, nominal tail, p side")
    seen = set()
    for device in cell.instances:
        if device.group in seen:
            continue
        seen.add(device.group)
        size_of, values = chosen["sizes"][device.group], device.values
        say(f"{device.group:<15} {size_of['w']:6g} {size_of['l']:6g} {size_of['ng']:3d} "
            f"{values['ids_ua']:7.3f} {values['gm_id']:6.2f} {values['vdss']:8.3f} "
            f"{values['vds'] - values['vdss']:9.3f}")
    allowed = VBP_UNIT["ua"] * (LOOP_Q_TARGET / chosen["start_quality"]) ** 2
    say(f"loop Q {chosen['start_quality']:.3f} at one {VBP_UNIT['ua']:g} uA amplifier unit and a "
        f"{GATE_CAP_START_UM:g} um gate cmim: a Q of {LOOP_Q_TARGET:g} would need "
        f"{allowed:.3f} uA, so the amplifier keeps one unit and the gate cmim is set to "
        f"{chosen['gate_um']:g} um (at a fixed Q the loop's lag does not depend on the "
        "amplifier current)")

    # The smallest coupling capacitor must be a legal cmim
    least = check_coupling(synth["sections"], chosen["cu_pf"], study.passive["tt"])
    say(f"smallest coupling capacitor {least['coupling_ff']:.2f} fF per side, from "
        f"{least['source']} into {least['node']}, against {least['least_cmim_ff']:.2f} fF of the "
        f"kit's smallest cmim ({least['least_cmim_um']:g} um square)")

    # Hold the z input at the stopband edges and the ripple yield at the cell's own figures,
    # and keep the figures for the synthesis
    figures = cell_figures(chosen, prediction, study)
    say(f"g spread between cells {figures.g_sigma:.3%}; " + ", ".join(
        f"{corner.name} z input R g {corner.z_rg:.4f} and omega0 L g {corner.z_xg:.5f}"
        for corner in figures.corners))
    with tempfile.TemporaryDirectory(prefix="drylad-size-") as folder:
        evaluator = prototype_evaluator(filter_spec, synth, figures, folder)
    z_edges = check_z_edges(evaluator, figures, prediction, filter_spec.stopband_hz, say)
    draw = ripple_yield(filter_spec, synth, figures, say, evaluator)
    say(f"scaling: centre {centre / 1e3:g} kHz, Cu {chosen['cu_pf']:g} pF, g "
        f"{chosen['g_us']:.3f} uS (2 pi f0 Cu), Cu f0 {chosen['cu_pf'] * centre / 1e6:.4g} pF MHz, "
        f"tail {chosen['tails']['tt']:.3f} uA and filter {chosen['filter_ua_tt']:.2f} uA at tt, "
        f"filter {chosen['filter_ua_ss_85c']:.2f} uA at ss_85c")
    figures_path = Path(build) / "size" / Path(margins.FIGURES).name
    figures_path.parent.mkdir(parents=True, exist_ok=True)
    figures_path.write_text(margins.figures_text(figures, spec_path))

    # Write the sizes, the bench parameters and the study
    sizes_path = Path(sizes_path)
    bias_path = Path(bias_path or sizes_path.parent / f"{filter_spec.name}_bias.sizes.toml")
    text = sizes_text(chosen["sizes"], chosen["budget"], spec_path)
    gmfc.check(tomllib.loads(text), sizes_path)
    out = Path(build) / "size" / f"{filter_spec.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    result = {"generated_by": "drylad size", "spec": str(spec_path), "synth": str(synth_path),
              "noise_factor": NOISE_FACTOR, "quality": quality, "trade": rows,
              "chosen": chosen, "spans_hz": spans, "z_coupling_cu": coupling,
              "z_coupling_pf": chosen["z_pf"], "predictions": prediction,
              "phase_window_deg": window, "window": synth["window"], "ripple_yield": draw,
              "least_coupling": least, "z_edges": z_edges, "bias": bias,
              "noise_uvrms": noise_uvrms(chosen["cu_pf"], quality)}
    out.write_text(json.dumps(result, indent=1) + "\n")

    # Write the files that make reads as products of the study after it
    (out.parent / "gm_bench.inc").write_text(bench_text(chosen, prediction, study.passive["tt"]))
    sizes_path.write_text(text)
    bias_path.write_text(bias_sizes_text(chosen["sizes"]["tail"], spec_path))
    say(f"drylad size: wrote {sizes_path}, {bias_path}, {out} and {out.parent / 'gm_bench.inc'}")
    return result
