"""gm_fc schematic writer tests"""

import re
import tomllib
from pathlib import Path

import pytest

from benchmods import loops
from drylad import gmfc

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells/gm_fc.sizes.toml"
BENCH_PARAMETERS = ROOT / "build/size/gm_bench.inc"


def test_committed_schematic_is_current():
    assert (ROOT / "cells/gm_fc.spice").read_text() == gmfc.schematic(gmfc.read_sizes(SIZES))


def test_only_kit_devices_and_no_multiplier():
    text = gmfc.schematic(gmfc.read_sizes(SIZES))
    for line in text.splitlines():
        if line.startswith("x"):
            assert re.search(r" (sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim) ", line), line
            assert " m=" not in line


def test_bench_references_match_sizes():
    tail = gmfc.read_sizes(SIZES)["device"]["tail"]
    bench = (ROOT / "benches/gm.sp").read_text()
    parameters = BENCH_PARAMETERS.read_text()

    # Check the bias replica's tail against the cell's own
    assert re.findall(r"^\.include (\S+)$", bench, re.M) == ["../build/size/gm_bench.inc"]
    replicas = re.findall(r"^xtail .*$", parameters, re.M)
    assert replicas == [f"xtail itail itail vdd vdd sg13_hv_pmos "
                        f"w={tail['w']:g}u l={tail['l']:g}u ng={tail['ng']}"]


def test_bench_currents_and_loads_agree():
    budget = gmfc.read_sizes(SIZES)["budget"]
    bench = (ROOT / "benches/gm.sp").read_text()
    parameters = BENCH_PARAMETERS.read_text()
    loops_text = (ROOT / "benches/loops.py").read_text()

    # Run every tail source at the sized nominal current, the budget's tail
    sources = re.findall(r"^itail\w+ it\w+ 0 (\S+)$", bench, re.M)
    assert len(sources) == 7
    assert set(sources) == {"{itail_nom}"}
    assert re.findall(r"^\.param itail_nom=(\S+)$", parameters, re.M) == [f"{budget['tail']:g}u"]

    # Pad every z input with the same cmim, and the reference that the deck takes back off
    loads = re.findall(r"^xcz\w+ z\w+ 0 cap_cmim (.*)$", bench, re.M)
    assert len(loads) == 15
    assert set(loads) == {"w={cz_side} l={cz_side}"}
    assert "{cz}" not in bench
    assert len(re.findall(r"^\.param cz_side=\S+$", parameters, re.M)) == 1
    assert "let zcell = 1/(1/v(zp5) - 1/v(zref) + 1/@rzref[resistance])" in bench

    # Give the loop copies the same current and pad the z inputs with the sized cmim
    assert 'f"i_{tag} it_{tag} 0 {{itail_nom}}"' in loops_text
    assert 'f"xcz1_{tag} zp_{tag} 0 cap_cmim w={{cz_side}} l={{cz_side}}"' in loops_text
    assert 'f"xcz2_{tag} zn_{tag} 0 cap_cmim w={{cz_side}} l={{cz_side}}"' in loops_text
    copy = loops.copy_lines("t", "gm_fc", [], None)
    assert "i_t it_t 0 {itail_nom}" in copy
    assert {"xcz1_t zp_t 0 cap_cmim w={cz_side} l={cz_side}",
            "xcz2_t zn_t 0 cap_cmim w={cz_side} l={cz_side}"} <= set(copy)
    assert not [line for line in copy if "{cz}" in line]


def test_missing_file_fails(tmp_path):
    with pytest.raises(gmfc.SizesError, match="no such sizes file"):
        gmfc.read_sizes(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[device.tail\nw = ")
    with pytest.raises(gmfc.SizesError, match="not valid TOML"):
        gmfc.read_sizes(path)


def test_negative_width_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text, count = re.subn(r"^(\[device\.pair\]\n(?:(?!\[).*\n)*?w = )", r"\1-", SIZES.read_text(),
                          flags=re.M)
    assert count == 1
    path.write_text(text)
    assert tomllib.loads(text)["device"]["pair"]["w"] < 0
    with pytest.raises(gmfc.SizesError, match="device.pair.w"):
        gmfc.read_sizes(path)


def test_wrong_kind_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace('kind = "rppd"', 'kind = "nokit"'))
    with pytest.raises(gmfc.SizesError, match="device.degeneration.kind"):
        gmfc.read_sizes(path)


def test_missing_group_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    path.write_text(text.replace("[device.cascode_p]", "[device.cascode_q]"))
    with pytest.raises(gmfc.SizesError, match="cascode_p is missing"):
        gmfc.read_sizes(path)
