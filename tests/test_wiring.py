"""Wiring capacitance kept from the extraction"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from drylad import wiring

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "cells/gm_fc.wiring.toml"

NETLIST = """* gm_fc, extracted
.subckt gm_fc inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss
X0 vdd vbp dp vdd sg13_hv_pmos w=0.5u l=10u
Cw0 cmc dn 6.63131e-15
Cw1 dn cmc 1f
Cw2 inp zp 0.5p
C3 inp net_1 2e-15
Rfloat0 net_1 0 1e15
.ends gm_fc
"""


def test_values_with_and_without_suffix():
    assert wiring.value_f("6.5e-15") == pytest.approx(6.5e-15)
    assert wiring.value_f("1f") == pytest.approx(1e-15)
    assert wiring.value_f("0.5p") == pytest.approx(5e-13)
    assert wiring.value_f("2.5fF") == pytest.approx(2.5e-15)


@pytest.mark.parametrize("text", ["", "1.2x", "f", "nan"])
def test_garbled_value_fails(text):
    with pytest.raises(wiring.WiringError, match="not a capacitance"):
        wiring.value_f(text)


def test_pairs_are_summed_in_either_order_and_other_nets_kept_apart():
    pairs, elsewhere = wiring.read_extracted(NETLIST)
    print(pairs, elsewhere)
    assert pairs[("cmc", "dn")] == pytest.approx(7.63131e-15)
    assert pairs[("inp", "zp")] == pytest.approx(5e-13)
    assert elsewhere == pytest.approx(2e-15)


def test_missing_cell_fails():
    with pytest.raises(wiring.WiringError, match="no complete subcircuit"):
        wiring.read_extracted(NETLIST.replace("gm_fc", "nokit_cell"))
    with pytest.raises(wiring.WiringError, match="no complete subcircuit"):
        wiring.read_extracted(NETLIST.replace(".ends gm_fc", ""))


def test_garbled_capacitor_line_fails():
    with pytest.raises(wiring.WiringError, match="unreadable capacitor line"):
        wiring.read_extracted(NETLIST.replace("Cw0 cmc dn 6.63131e-15", "Cw0 cmc dn"))
    with pytest.raises(wiring.WiringError, match="not a capacitance"):
        wiring.read_extracted(NETLIST.replace("6.63131e-15", "6.6x"))


def test_written_file_reads_back_in_model_names(tmp_path):
    source = tmp_path / "gm_fc.spice"
    source.write_text(NETLIST)
    path, _, _ = wiring.write(source, tmp_path / "wiring.toml")
    caps = {(a, b): farads for a, b, farads in wiring.load(path)}
    assert caps[("cmc", "dn")] == pytest.approx(7.63131e-15, rel=1e-4)
    assert caps[("inp", "zp")] == pytest.approx(5e-13, rel=1e-4)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="run make wiring"):
        wiring.load(tmp_path / "absent.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[capacitance_ff]\n\"inp zq\" = 1.0\n")
    with pytest.raises(wiring.WiringError, match="not a pair of gm_fc nets"):
        wiring.load(path)
    path.write_text("[capacitance_ff]\n\"inp zp\" = -1.0\n")
    with pytest.raises(wiring.WiringError, match="not a capacitance"):
        wiring.load(path)
    path.write_text("[capacitance_ff\n")
    with pytest.raises(wiring.WiringError, match="not valid TOML"):
        wiring.load(path)


def test_committed_wiring_is_that_of_the_drawn_layout(tmp_path):
    # Extract the layout that make drew from the committed sizes and compare
    gds = ROOT / "build/gds/gm_fc.gds"
    assert gds.is_file(), f"{gds} is missing, run make layout"
    assert shutil.which("signoff"), "signoff is not on PATH"

    # Extract into tmp_path, so that build/extracted and build/signoff stay as make wiring
    # and signoff run left them
    print("running signoff extract on gm_fc", flush=True)
    run = subprocess.run(["signoff", "extract", "signoff/bpf400k.toml", "gm_fc",
                          "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "signoff")],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    fresh, _ = wiring.read_extracted((tmp_path / "extracted/gm_fc.spice").read_text())
    kept = {tuple(sorted(key.split())): value
            for key, value in tomllib.loads(COMMITTED.read_text())["capacitance_ff"].items()}
    assert set(kept) == set(fresh)
    for pair, farads in fresh.items():
        assert kept[pair] == pytest.approx(farads * 1e15, rel=1e-3, abs=1e-4), pair
