"""Cell model against ngspice"""

import math
from pathlib import Path

import pytest

from benchmods import post
from drylad import cellmodel, gmfc, gmid, ngspice, passives, size, spec

ROOT = Path(__file__).resolve().parents[1]
# The deck measures the cell at the centre of the specification
CENTRE_HZ = spec.read(ROOT / "specs/bpf400k.toml").centre_hz
STOPBAND_HZ = spec.read(ROOT / "specs/bpf400k.toml").stopband_hz
TABLES = ROOT / "build/gmid"
SIZES = ROOT / "cells/gm_fc.sizes.toml"
Z_PF = 1.0

# Side of the cmim that pads each z input to about Z_PF at tt
PAD_UM = 25.6

# Model nodes and the nets of the first copy that carry them
NODES = {"z": "zp1", "s": "xdut1.s1", "gp": "xdut1.gp", "dp": "xdut1.dp", "vcp": "vcp1",
         "ta": "xdut1.ta", "x": "xdut1.x"}

# Devices whose charges are read back, as group and instance in the schematic
DEVICES = {"pair": "xpairn", "sink": "xsinkp", "cascode_n": "xcasnp"}
CHARGES = ("cgg", "cgs", "cdg", "cds", "cgdol", "cgsol", "cjd", "cjs")

COPY = """xb{k} it{k} vbp{k} vcp{k} vcn{k} vdd 0 gmbias
itail{k} it{k} 0 {{itail_nom}}
xczp{k} zp{k} 0 cap_cmim w={{cz_side}} l={{cz_side}}
xczn{k} zn{k} 0 cap_cmim w={{cz_side}} l={{cz_side}}
xdut{k} {inputs} zp{k} zn{k} outp{k} outn{k} vcm it{k} vbp{k} vcp{k} vcn{k} vdd 0 gm_fc
"""


def build(sizes, tables, passive, layout=False):
    budget = sizes["budget"]
    sink_ua = budget["cascode"] - size.SINK_SPARE_UA
    pad = passive.cmim(PAD_UM, PAD_UM) * 1e12
    return cellmodel.Cell(sizes, tables, passive, budget, pad, size.replicas(tables, sink_ua),
                          layout)


def deck(cell, sizes, schematic, passive):
    """AC deck of three copies of the cell, each with the bias replicas of the gm bench."""
    c_out, c_in = cell.capacitance(CENTRE_HZ)
    chosen = {"sizes": sizes["device"], "budget": sizes["budget"], "z_pf": Z_PF,
              "pad_um": PAD_UM, "tails": {corner: sizes["budget"]["tail"]
                                          for corner in size.SIGNOFF_CORNERS},
              "tail_mirror": {"slope": 0.8},
              "cu_pf": abs(cell.g(1e3)) / (2 * math.pi * CENTRE_HZ) * 1e12}
    bench = size.bench_text(chosen, {"tt": {"c_out_ff": c_out * 1e15, "c_in_ff": c_in * 1e15}},
                             passive)
    lets = [f"let v_{node} = v({net})" for node, net in NODES.items()]
    for group, name in DEVICES.items():
        model = f"sg13_hv_{sizes['device'][group]['kind']}"
        lets += [f"let {group}_{charge} = @n.xdut1.{name}.n{model}[{charge}]" for charge in CHARGES]
    names = [line.split()[1] for line in lets]
    return "\n".join([
        "* gm_fc cell model check at tt",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".temp 27",
        f".include {schematic}",
        bench,
        "vdd vdd 0 3.3",
        "vcm vcm 0 1.4",
        "vip inp 0 dc 1.4 ac 0.5",
        "vin inn 0 dc 1.4 ac -0.5",
        "",
        "* Copy 1: short-circuit g, its phase and the operating point",
        COPY.format(k=1, inputs="inp inn"),
        "vop1 outp1 hp1 0",
        "von1 outn1 hn1 0",
        "chp1 hp1 vcm 1",
        "chn1 hn1 vcm 1",
        "",
        "* Copy 2: differential output conductance",
        COPY.format(k=2, inputs="vcm vcm"),
        "iop2 0 outp2 dc 0 ac 0.5",
        "ion2 0 outn2 dc 0 ac -0.5",
        "",
        "* Copy 3: loaded impedance of zp",
        COPY.format(k=3, inputs="vcm vcm"),
        "chp3 outp3 vcm 1",
        "chn3 outn3 vcm 1",
        "izp3 0 zp3 dc 0 ac 1",
        "",
        ".nodeset v(outp1)=1.4 v(outn1)=1.4 v(outp2)=1.4 v(outn2)=1.4 v(outp3)=1.4 v(outn3)=1.4",
        ".nodeset v(zp1)=0.7 v(zn1)=0.7 v(zp2)=0.7 v(zn2)=0.7 v(zp3)=0.7 v(zn3)=0.7",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *lets,
        "print " + " ".join(names),
        "show all : vds vdss ids",
        "ac lin 1 1k 1k",
        "let g_us = real(i(vop1))*1e6",
        "let gout_ns = real(1/(v(outp2)-v(outn2)))*1e9",
        "print g_us gout_ns",
        f"ac lin 1 {CENTRE_HZ:g} {CENTRE_HZ:g}",
        "let phase_deg = 180/pi*cph(i(vop1))",
        "let g400_us = mag(i(vop1))*1e6",
        "let gout400_ns = real(0.5/(v(outp2)-v(outn2)))*1e9",
        "print phase_deg g400_us gout400_ns",
        "let zfollow_re = real(v(zp2)/(v(outp2)-v(outn2)))",
        "let zfollow_im = imag(v(zp2)/(v(outp2)-v(outn2)))",
        "print zfollow_re zfollow_im",
        *[line for name, edge in zip(("zlow", "zhigh"), STOPBAND_HZ) for line in (
            f"ac lin 1 {edge:g} {edge:g}", f"let {name}_re_ohm = real(v(zp3))",
            f"print {name}_re_ohm")],
        "ac dec 100 100k 1g",
        "let zload = mag(v(zp3))",
        "wrdata zload.txt zload",
        ".endc",
        ".end",
        ""]), names + ["g_us", "gout_ns", "phase_deg", "g400_us", "gout400_ns", "zlow_re_ohm",
                       "zhigh_re_ohm", "zfollow_re", "zfollow_im"]


def simulate(sizes_path, folder, tables, passive, layout=False):
    """Model and ngspice figures of one sizes file at tt."""
    sizes = gmfc.read_sizes(sizes_path)
    print(f"building the model of {sizes_path}")
    cell = build(sizes, tables, passive, layout)
    schematic = gmfc.write(sizes_path, folder / "gm_fc.spice").resolve()

    # Run every device as an extracted one runs, with the kit's pre_layout=0
    if layout:
        lines = [line + " pre_layout=0" if " sg13_hv_" in line else line
                 for line in schematic.read_text().splitlines()]
        schematic.write_text("\n".join(lines) + "\n")
    text, names = deck(cell, sizes, schematic, passive)
    print(f"running ngspice in {folder / 'run'}", flush=True)
    run = ngspice.run(text, folder / "run", name="model")
    log = (run / "model.log").read_text()
    curve = ngspice.read_columns(run / "zload.txt", ["zload"])
    loop_q, peak = post.resonance_q(list(curve["frequency"]), list(curve["zload"]))
    margin, count = post.saturation_margin(log, copies=("xdut1",))
    print(f"ngspice z peak at {peak / 1e6:.3f} MHz, {count} devices in the margin")
    return {"cell": cell, "sizes": sizes, "figures": post.read_figures(log, names),
            "loop_q": loop_q, "margin": margin}


@pytest.fixture(scope="module")
def tt():
    print(f"loading the tt tables from {TABLES}")
    return cellmodel.load("tt", TABLES)


@pytest.fixture(scope="module")
def committed(tt, tmp_path_factory):
    return simulate(SIZES, tmp_path_factory.mktemp("committed"), *tt)


@pytest.fixture(scope="module")
def laid_out(tt, tmp_path_factory):
    return simulate(SIZES, tmp_path_factory.mktemp("laid_out"), *tt, layout=True)


def test_laid_out_phase_and_g(laid_out):
    model, spice = laid_out["cell"].phase_deg(CENTRE_HZ), laid_out["figures"]["phase_deg"]
    report("excess phase at 400 kHz, pre_layout=0", model, spice, "degree")
    assert model == pytest.approx(spice, abs=0.01)
    model, spice = laid_out["cell"].g(1e3).real * 1e6, laid_out["figures"]["g_us"]
    report("g at 1 kHz, pre_layout=0", model, spice, "uS")
    assert model == pytest.approx(spice, rel=0.02)


def test_laid_out_overlaps_match_ngspice(laid_out):
    for group in DEVICES:
        for charge in ("cgdol", "cgsol", "cgg"):
            model = model_charges(laid_out["cell"], group)[charge] * 1e15
            spice = laid_out["figures"][f"{group}_{charge}"] * 1e15
            report(f"{group} {charge}, pre_layout=0", model, spice, "fF")
            assert model == pytest.approx(spice, rel=0.05, abs=0)


def report(name, model, spice, unit):
    print(f"{name}: model {model:+.5g} {unit}, ngspice {spice:+.5g} {unit}")


# Figures of the committed cell
def test_operating_point_matches(committed):
    for node in NODES:
        model, spice = committed["cell"].nodes[node], committed["figures"][f"v_{node}"]
        report(f"v({node})", model, spice, "V")
        assert model == pytest.approx(spice, abs=0.01)


def test_g_at_1khz(committed):
    model, spice = committed["cell"].g(1e3).real * 1e6, committed["figures"]["g_us"]
    report("g at 1 kHz", model, spice, "uS")
    assert model == pytest.approx(spice, rel=0.02)


def test_excess_phase_at_400khz(committed):
    model, spice = committed["cell"].phase_deg(CENTRE_HZ), committed["figures"]["phase_deg"]
    report("excess phase at 400 kHz", model, spice, "degree")
    assert model == pytest.approx(spice, abs=0.03)


def test_output_admittance_at_400khz(committed):
    model = committed["cell"].output_admittance(CENTRE_HZ).real * 1e9
    spice = committed["figures"]["gout400_ns"]
    report("real output admittance at 400 kHz", model, spice, "nS")
    assert spice < 0
    assert model == pytest.approx(spice, rel=0.1)


@pytest.mark.parametrize("cell", ["committed", "laid_out"])
def test_integrator_phase_at_400khz(request, cell):
    run = request.getfixturevalue(cell)
    figures = run["figures"]
    spice = post.phase_sum_deg(figures["phase_deg"], figures["gout400_ns"], figures["g400_us"])
    model = run["cell"].integrator_phase_deg(CENTRE_HZ)
    report(f"integrator phase at 400 kHz, {cell}", model, spice, "degree")
    assert model == pytest.approx(spice, abs=0.02)


@pytest.mark.parametrize("side, name", [(0, "zlow_re_ohm"), (1, "zhigh_re_ohm")])
def test_z_input_real_part_at_the_stopband_edges(committed, side, name):
    edge = STOPBAND_HZ[side]
    model, spice = committed["cell"].z_loaded(edge).real, committed["figures"][name]
    report(f"real part of the padded z input at {edge / 1e3:g} kHz", model, spice, "ohm")
    assert spice > 0
    assert model == pytest.approx(spice, rel=0.1)


def test_z_follows_the_output_as_in_ngspice(committed):
    # Without its neutralising cmim the cell's zp follows the output by about 0.024 per volt
    # at 400 kHz, so 0.003 is an eighth of the effect the cmim cancels
    model = committed["cell"].z_follow(CENTRE_HZ)
    spice = complex(committed["figures"]["zfollow_re"], committed["figures"]["zfollow_im"])
    report("zp per volt of differential output", abs(model), abs(spice), "")
    print(f"model {model:.5f}, ngspice {spice:.5f}")
    assert abs(model - spice) < 0.003


def test_loop_q(committed):
    model, spice = committed["cell"].loop_q(), committed["loop_q"]
    report("loop Q", model, spice, "")
    print(f"the model's loop Q is {100 * (model / spice - 1):+.1f}% against ngspice")
    assert model == pytest.approx(spice, rel=0.2)


def test_output_conductance(committed):
    model, spice = committed["cell"].output_conductance() * 1e9, committed["figures"]["gout_ns"]
    report("output conductance", model, spice, "nS")
    assert spice > 0
    assert 1 / 1.5 < model / spice < 1.5


def test_least_saturation_margin(committed):
    model, spice = min(committed["cell"].margins().values()), committed["margin"]
    report("least saturation margin", model, spice, "V")
    assert model == pytest.approx(spice, abs=0.02)


def model_charges(cell, group):
    device = next(item for item in cell.instances if item.group == group)
    return device.values


# Compare charges in fF, because pytest.approx would pass any two values in F on its own
# absolute tolerance of 1e-12
def charge_ff(committed, group, charge):
    model = model_charges(committed["cell"], group)[charge] * 1e15
    spice = committed["figures"][f"{group}_{charge}"] * 1e15
    report(f"{group} {charge}", model, spice, "fF")
    return model, spice


def test_gate_charges_match_ngspice(committed):
    for group in DEVICES:
        for charge in ("cgg", "cgs", "cdg"):
            model, spice = charge_ff(committed, group, charge)
            assert model == pytest.approx(spice, rel=0.02, abs=0)


def test_drain_source_charge_matches_ngspice(committed):
    for group in DEVICES:
        model, spice = charge_ff(committed, group, "cds")
        assert model == pytest.approx(spice, rel=0.02, abs=0)


def test_overlap_and_junction_charges_match_ngspice(committed):
    # The tables hold one finger, and these four scale by the finger count ratios
    for group in DEVICES:
        for charge in ("cgdol", "cgsol", "cjd", "cjs"):
            if group == "cascode_n" and charge in ("cjd", "cjs"):
                continue
            model, spice = charge_ff(committed, group, charge)
            assert model == pytest.approx(spice, rel=0.05, abs=0)


@pytest.mark.parametrize("charge", ["cjd", "cjs"])
def test_cascode_junctions(committed, charge):
    model, spice = charge_ff(committed, "cascode_n", charge)
    assert model == pytest.approx(spice, rel=0.05, abs=0)


# Model inputs just past their checks
def linked_tables(folder, leave_out):
    for path in [*TABLES.glob("*.npz"), TABLES / gmid.FINGERS_FILE]:
        if path.name != leave_out:
            (folder / path.name).symlink_to(path)


def test_missing_finger_ratios_stop(tmp_path):
    linked_tables(tmp_path, gmid.FINGERS_FILE)
    with pytest.raises(gmid.TableError, match="finger count ratios"):
        cellmodel.load("tt", tmp_path)
    print("missing finger count ratios stop the model")


@pytest.mark.parametrize("text", ["", "{", '{"format": 2, "counts": [1, 2], "ratios": {}}'])
def test_garbled_finger_ratios_stop(tmp_path, text):
    linked_tables(tmp_path, gmid.FINGERS_FILE)
    (tmp_path / gmid.FINGERS_FILE).write_text(text)
    with pytest.raises(gmid.TableError, match="finger count ratios"):
        cellmodel.load("tt", tmp_path)


def test_missing_mos_table_stops(tmp_path):
    linked_tables(tmp_path, "sg13_hv_pmos_tt.npz")
    with pytest.raises(gmid.TableError, match="sg13_hv_pmos_tt.npz"):
        cellmodel.load("tt", tmp_path)
    print("a missing pmos table stops the model")


def test_missing_passive_table_stops(tmp_path):
    linked_tables(tmp_path, "passives_tt.npz")
    with pytest.raises(passives.PassiveError, match="passives_tt.npz"):
        cellmodel.load("tt", tmp_path)
    print("a missing passive table stops the model")


@pytest.mark.parametrize("change, fails", [
    ({"w": 0.5}, None), ({"w": 0.49}, "finger width"), ({"w": 0.3}, "finger width"),
    ({"l": 30.0}, None), ({"l": 30.5}, "L 30.5")])
def test_device_outside_the_table(tt, change, fails):
    sizes = gmfc.read_sizes(SIZES)
    sizes["device"]["regulator"].update(change)
    print(f"regulator {sizes['device']['regulator']}")
    if fails:
        with pytest.raises(cellmodel.ModelError, match=f"regulator: {fails}"):
            build(sizes, *tt)
    else:
        assert build(sizes, *tt).loop_q() > 0


def test_least_margin_in_both_orders(committed):
    margins = committed["cell"].margins()
    least = min(margins.values())
    for order in (list(margins.items()), list(reversed(margins.items()))):
        worst, value = size.check_margins(dict(order), limit=least)
        print(f"least margin {value:.4f} V at {worst}")
        assert value == least and margins[worst] == least
        with pytest.raises(size.SizeError, match=f"saturation margin of {worst}"):
            size.check_margins(dict(order), limit=least + 1e-3)

    # Move the widest margin just under the least, at each end of the order
    widest = max(margins, key=margins.get)
    lowered = dict(margins, **{widest: least - 1e-3})
    for order in (list(lowered.items()), list(reversed(lowered.items()))):
        assert size.check_margins(dict(order), limit=least - 1e-3) == (widest, least - 1e-3)
