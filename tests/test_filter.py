"""Filter netlist writer and bias cell tests"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from drylad import filter, gmfc, netlist, ngspice, passives, size, spec, window

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/bpf400k.toml"
SYNTH = ROOT / "build/synth/bpf400k.json"
SIZE = ROOT / "build/size/bpf400k.json"
BIAS = ROOT / "cells/bpf400k_bias.sizes.toml"
TABLES = ROOT / "build/gmid"


# Instance records

def test_instance_takes_exactly_its_ports():
    nets = {"d": "a", "g": "b", "s": "c", "b": "vss"}
    assert netlist.Instance("x1", netlist.NMOS, nets).line() == "x1 a b c vss sg13_hv_nmos"
    for bad in ({**nets, "x": "y"}, {key: nets[key] for key in "dgs"}):
        with pytest.raises(netlist.NetlistError, match="ports of sg13_hv_nmos"):
            netlist.Instance("x1", netlist.NMOS, bad)


def test_own_subcircuit_takes_no_multiplier():
    master = netlist.Master("gm_fc", ("a",))
    with pytest.raises(netlist.NetlistError, match="repeat the instance"):
        netlist.Instance("x1", master, {"a": "n"}, "m=2")


def test_subcircuit_refuses_twins_and_loose_ports():
    cell = netlist.Subcircuit("top", ("a", "b"))
    cell.add(netlist.Instance("x1", netlist.CMIM, {"plus": "a", "minus": "n"}))
    with pytest.raises(netlist.NetlistError, match="twice"):
        cell.add(netlist.Instance("x1", netlist.CMIM, {"plus": "a", "minus": "b"}))
    with pytest.raises(netlist.NetlistError, match="ports b reach no instance"):
        cell.text()
    cell.add(netlist.Instance("X1b", netlist.CMIM, {"plus": "b", "minus": "n"}))
    assert cell.text().splitlines()[0] == ".subckt top a b"


def test_gm_fc_from_records_is_the_committed_schematic():
    sizes = gmfc.read_sizes(ROOT / "cells/gm_fc.sizes.toml")
    assert gmfc.schematic(sizes) == (ROOT / "cells/gm_fc.spice").read_text()
    with pytest.raises(gmfc.SizesError, match="3 nets for the 4 ports"):
        gmfc.instance("xbad", sizes["device"]["tail"], "a b c")


# The filter block

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filter")
    out, bias_out = folder / "bpf400k.spice", folder / "bpf400k_bias.spice"
    capacitors = filter.write(SYNTH, SIZE, BIAS, SPEC, TABLES, out, bias_out)
    return {"folder": folder, "capacitors": capacitors, "text": out.read_text(),
            "bias": bias_out.read_text(), "size": json.loads(SIZE.read_text()),
            "synth": json.loads(SYNTH.read_text())}


def cards(text, name):
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    return [line.split() for line in body.splitlines()[1:] if line and not line.startswith("*")]


def test_committed_filter_is_current(written):
    assert written["text"].split("\n", 2)[2] == \
        (ROOT / "cells/bpf400k.spice").read_text().split("\n", 2)[2]
    assert written["bias"].split("\n", 2)[2] == \
        (ROOT / "cells/bpf400k_bias.spice").read_text().split("\n", 2)[2]


def test_only_kit_devices_and_own_cells(written):
    masters = {card[-1] if "=" not in card[-1] else
               next(word for word in card if word in ("cap_cmim", "gm_fc", "bpf400k_bias"))
               for card in cards(written["text"], "bpf400k")}
    print(masters)
    assert masters == {"gm_fc", "bpf400k_bias", "cap_cmim"}
    assert "m=" not in written["text"] and " rppd " not in written["text"]
    bias = {card[5] for card in cards(written["bias"], "bpf400k_bias")}
    assert bias == {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_six_cells_on_one_bias(written):
    cells = [card for card in cards(written["text"], "bpf400k") if card[-1] == "gm_fc"]
    assert len(cells) == 6
    ports = gmfc.PORTS.split()
    for card in cells:
        nets = dict(zip(ports, card[1:-1]))
        assert (nets["itail"], nets["vbp"], nets["vcp"], nets["vcn"]) == \
            ("itune", "ibias", "vcp", "vcn")


def test_cell_inputs_follow_the_sections(written):
    sections = written["synth"]["block"]["decompositions"]["left_inverse_2"]["sections"]
    ports = gmfc.PORTS.split()
    cells = {card[0]: dict(zip(ports, card[1:-1]))
             for card in cards(written["text"], "bpf400k") if card[-1] == "gm_fc"}
    for row in sections:
        (source, coefficient), = row["transconductance"].items()
        plus = "outp" if source == "V2" else f"{source.lower()}p"
        nets = cells[f"x{row['node'].lower()}"]
        assert nets["inp" if coefficient > 0 else "inn"] == plus, row["node"]


def test_floating_capacitors_are_antiparallel_halves(written):
    floating = {item.name: item for item in written["capacitors"] if item.role == "floating"}
    assert len(floating) == 12
    for name, item in floating.items():
        if name.endswith("a"):
            twin = floating[name[:-1] + "b"]
            assert (twin.plus, twin.minus) == (item.minus, item.plus)
            assert twin.side_um == item.side_um


def test_coupling_bottom_plates_on_the_z_side(written):
    coupling = [item for item in written["capacitors"] if item.role == "coupling"]
    assert len(coupling) == 20
    for item in coupling:
        assert re.fullmatch(r"\w+_z[pn]", item.minus), item


def test_every_z_input_carries_the_same_total(written):
    z_pf = written["size"]["chosen"]["z_pf"]
    totals = {}
    for item in written["capacitors"]:
        if item.role in ("coupling", "padding"):
            node = item.minus if item.role == "coupling" else item.plus
            totals[node] = totals.get(node, 0.0) + item.drawn_ff
    print({node: round(value, 2) for node, value in totals.items()})
    assert len(totals) == 12
    for node, total in totals.items():
        assert total == pytest.approx(z_pf * 1e3, rel=0.005), node


def test_drawn_capacitors_within_one_percent(written):
    worst = max(written["capacitors"], key=lambda item: abs(item.drawn_ff / item.design_ff - 1))
    print(f"{worst.name}: {worst.drawn_ff:.3f} fF drawn against {worst.design_ff:.3f} fF")
    for item in written["capacitors"]:
        assert item.drawn_ff == pytest.approx(item.design_ff, rel=0.01), item.name


def test_floating_capacitor_by_hand(written):
    # V1 drives |k| of 0.10150 (X1), 0.00453 (X2) and 0.09587 (X3): Cu (1 - 0.20190) less
    # the cells' own output and input capacitance, in two halves
    tt = written["size"]["predictions"]["tt"]
    cu_ff = written["size"]["chosen"]["cu_pf"] * 1e3
    sections = written["synth"]["block"]["decompositions"]["left_inverse_2"]["sections"]
    loading = sum(abs(row["capacitive"].get("V1", 0.0)) for row in sections)
    assert loading == pytest.approx(0.10150 + 0.00453 + 0.09587, abs=2e-5)
    hand = (cu_ff * (1 - 0.20190) - tt["c_out_ff"] - tt["c_in_ff"]) / 2
    item = next(item for item in written["capacitors"] if item.name == "xcv1a")
    assert item.design_ff == pytest.approx(hand, rel=1e-4)


def test_writer_with_ideal_cells_gives_the_prototype(written):
    """A second simulation: the written block with each gm_fc an ideal cell of the sized g
    and the cell's own capacitance, and each cmim the kit's capacitance at tt."""
    tt = written["size"]["predictions"]["tt"]
    g = written["size"]["chosen"]["g_us"] * 1e-6
    passive = passives.load("tt", TABLES)
    deck = "\n".join([
        "* writer check with ideal cells",
        ".subckt gm_fc inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss",
        f"gp 0 outp inp inn {g:.9e}", f"gn 0 outn inn inp {g:.9e}",
        "vzp zp 0 0", "vzn zn 0 0", "fp 0 outp vzp 1", "fn 0 outn vzn 1",
        f"cout outp outn {tt['c_out_ff']:.6f}f", f"cin inp inn {tt['c_in_ff']:.6f}f",
        "rp outp vcm 1e12", "rn outn vcm 1e12", ".ends",
        ".subckt bpf400k_bias itune ibias vcp vcn vdd vss",
        "r1 itune 0 1", "r2 ibias 0 1", "r3 vcp 0 1", "r4 vcn 0 1", ".ends",
        ".subckt cap_cmim plus minus w=1u l=1u",
        f"c1 plus minus {{{passive.cmim_area:.9e} * w * l * 1e-12 / 1e-12"
        f" + {passive.cmim_perimeter:.9e} * 2 * (w + l) * 1e-6 / 1e-6}}", ".ends",
        written["text"],
        "vcm vcm 0 1.4", "vdd vdd 0 3.3", "vip inp 0 dc 1.4 ac 0.5", "vin inn 0 dc 1.4 ac -0.5",
        "xdut inp inn outp outn itune ibias vcm vdd 0 bpf400k",
        "cloadp outp 0 0.2p", "cloadn outn 0 0.2p",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "ac dec 2000 300k 550k",
        "let gain_db = db(v(outp)-v(outn))", "wrdata ideal.txt gain_db", ".endc", ".end", ""])
    folder = written["folder"] / "ideal"
    print(f"running ngspice in {folder}", flush=True)
    ngspice.run(deck, folder, name="ideal")
    columns = ngspice.read_columns(folder / "ideal.txt", ["gain_db"])
    frequency, gain = columns["frequency"], columns["gain_db"]
    data = written["synth"]["block"]["prototype"]
    prototype = window.Prototype(data["approximation"], data["order"], data["ripple_db"],
                                 data["stopband_db"], data["bandwidth_hz"], data["centre_hz"])
    expected = prototype.gain_db(frequency)
    offset = np.interp(400e3, frequency, gain) - np.interp(400e3, frequency, expected)
    band = (frequency >= 380e3) & (frequency <= 420e3)
    error = np.max(np.abs(gain[band] - offset - expected[band]))
    print(f"gain offset {offset:.3f} dB, largest difference over 380 to 420 kHz {error:.4f} dB")
    assert error < 0.01
    for edge in spec.read(SPEC).stopband_hz:
        difference = np.interp(edge, frequency, gain) - offset - float(prototype.gain_db(edge))
        print(f"at {edge / 1e3:g} kHz {difference:+.3f} dB")
        assert abs(difference) < 0.2


@pytest.mark.parametrize("change, message", [
    (lambda data: data["block"]["decompositions"].pop("left_inverse_2"), "no left_inverse_2"),
    (lambda data: data["block"]["decompositions"]["left_inverse_2"]["sections"][3]
     ["transconductance"].update({"V2": 1.0}), "2 transconductance terms"),
    (lambda data: data["block"]["decompositions"]["left_inverse_2"]["sections"][0]
     ["transconductance"].update({"X1": 2.0}), "ratioed cell"),
    (lambda data: data["block"]["decompositions"]["left_inverse_2"]["sections"][4]
     ["capacitive"].update({"Q9": 0.1}), "unknown coupling source Q9"),
], ids=["no_sections", "two_terms", "ratioed", "unknown_source"])
def test_bad_sections_stop_the_writer(written, change, message):
    data = json.loads(json.dumps(written["synth"]))
    change(data)
    passive = passives.load("tt", TABLES)
    with pytest.raises(filter.FilterError, match=message):
        filter.block(data, 1.0, 0.531, 0.478, 0.2, passive, "bpf400k")


def test_z_target_below_the_largest_coupling_stops(written):
    passive = passives.load("tt", TABLES)
    largest = written["size"]["chosen"]["z_pf"] / written["size"]["chosen"]["cu_pf"]
    filter.block(written["synth"], 1.0, largest + 0.01, 0.478, 0.2, passive, "bpf400k")
    with pytest.raises(filter.FilterError, match="padding target"):
        filter.block(written["synth"], 1.0, largest * 0.999, 0.478, 0.2, passive, "bpf400k")


def test_floating_capacitor_at_or_below_zero_stops(written):
    passive = passives.load("tt", TABLES)
    with pytest.raises(filter.FilterError, match="floating capacitor on"):
        filter.block(written["synth"], 1.0, 0.531, 0.9, 0.2, passive, "bpf400k")


def test_coupling_below_the_least_cmim_stops(written):
    passive = passives.load("tt", TABLES)
    with pytest.raises(filter.FilterError, match="below the kit's smallest"):
        filter.block(written["synth"], 0.5, 0.27, 0.2, 0.2, passive, "bpf400k")


@pytest.mark.parametrize("text, message", [
    (None, "no bias cell sizes"), ("[device", "not valid TOML"),
    ("[device.vbp]\nkind = \"pmos\"\nw = 2\nl = 10\nng = 4\n", "device.diode is missing"),
])
def test_bad_bias_sizes_stop(tmp_path, text, message):
    path = tmp_path / "bias.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(filter.FilterError, match=message):
        filter.read_bias_sizes(path)


def test_bias_sizes_with_an_unknown_group_stop(tmp_path):
    path = tmp_path / "bias.toml"
    path.write_text(BIAS.read_text() + "\n[device.extra]\nkind = \"nmos\"\nw = 1\nl = 1\nng = 1\n")
    with pytest.raises(filter.FilterError, match="device.extra is not part"):
        filter.read_bias_sizes(path)


# The bias cell's sizing

def test_itune_diode_is_one_tail_device(written):
    sizes = gmfc.read_sizes(ROOT / "cells/gm_fc.sizes.toml")
    diode = next(card for card in cards(written["bias"], "bpf400k_bias") if card[0] == "xdiode")
    tail = sizes["device"]["tail"]
    assert diode[1:5] == ["itune", "itune", "vdd", "vdd"]
    assert diode[6:] == [f"w={tail['w']:g}u", f"l={tail['l']:g}u", f"ng={tail['ng']}"]


@pytest.fixture(scope="module")
def tables_tt():
    return size.Study(TABLES, 400e3, (300e3, 530e3)).tables["tt"]


def test_current_at_vgs_inverts_the_table(tables_tt):
    pmos = tables_tt["sg13_hv_pmos"]
    vgs = pmos.at_current(0.2e-6, 2.0, 10.0, 0.9, 0.0, 0.5)["vgs"]
    current = size.current_at_vgs(pmos, vgs, 2.0, 10.0, 0.9, 0.5)
    assert current == pytest.approx(0.2e-6, rel=1e-6)


def test_bias_cell_against_ngspice(tables_tt, written, tmp_path):
    """A second simulation: the bias cell's operating point at tt against the sizing's."""
    itune = written["size"]["chosen"]["tails"]["tt"]
    predicted = size.bias_cell(tables_tt, itune)
    deck = "\n".join([
        "* bias cell operating point", ".lib cornerMOShv.lib mos_tt", ".temp 27",
        written["bias"], "vdd vdd 0 3.3", f"itune itune 0 {itune:.6g}u", "ibias ibias 0 0.2u",
        "xb itune ibias vcp vcn vdd 0 bpf400k_bias",
        ".control", "set num_threads=1", "op",
        "let vbp = v(ibias)", "let vcn = v(vcn)", "let vcp = v(vcp)",
        "let ivcn_ua = -@n.xb.xvcnsrc.nsg13_hv_pmos[ids]*1e6",
        "let ivcp_ua = @n.xb.xvcpsink.nsg13_hv_nmos[ids]*1e6",
        "print vbp vcn vcp ivcn_ua ivcp_ua", ".endc", ".end", ""])
    folder = ngspice.run(deck, tmp_path / "bias", name="bias")
    figures = ngspice.read_figures((folder / "bias.log").read_text(),
                                   ("vbp", "vcn", "vcp", "ivcn_ua", "ivcp_ua"))
    print(f"sizing {predicted}, ngspice {figures}")
    for key in ("vbp", "vcn", "vcp"):
        assert predicted[key] == pytest.approx(figures[key], abs=0.015), key
    assert predicted["currents_ua"]["vcn"] == pytest.approx(abs(figures["ivcn_ua"]), rel=0.05)
    assert predicted["currents_ua"]["vcp"] == pytest.approx(abs(figures["ivcp_ua"]), rel=0.05)


def test_bias_cell_current_by_hand(tables_tt):
    # itune, then 0.2 uA of ibias and about 0.2 and 0.1 uA in the vcn and vcp branches
    result = size.bias_cell(tables_tt, 0.212)
    print(result)
    assert result["total_ua"] == pytest.approx(0.212 + 0.2 + 0.2 + 0.1, rel=0.03)
