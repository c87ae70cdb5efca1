"""gm_fc schematic writer tests"""

import re
from pathlib import Path

import pytest

from drylad import gmfc

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells/gm_fc.sizes.toml"


def test_committed_schematic_is_current():
    assert (ROOT / "cells/gm_fc.spice").read_text() == gmfc.schematic(gmfc.read_sizes(SIZES))


def test_only_kit_devices_and_no_multiplier():
    text = gmfc.schematic(gmfc.read_sizes(SIZES))
    for line in text.splitlines():
        if line.startswith("x"):
            assert re.search(r" (sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim) ", line), line
            assert " m=" not in line


def test_bench_references_match_sizes():
    sizes = gmfc.read_sizes(SIZES)["device"]
    bench = (ROOT / "benches/gm.sp").read_text()
    tail = sizes["tail"]
    pair = sizes["pair"]
    assert f"xtail itail itail vdd vdd sg13_hv_pmos w={tail['w']:g}u l={tail['l']:g}u" in bench
    assert f"sg13_hv_pmos w={pair['w']:g}u l={pair['l']:g}u ng={pair['ng']}" in bench
    degeneration = sizes["degeneration"]
    assert f"rppd w={degeneration['w']:g}u l={degeneration['l']:g}u" in bench


def test_bench_currents_and_loads_agree():
    budget = gmfc.read_sizes(SIZES)["budget"]
    bench = (ROOT / "benches/gm.sp").read_text()
    loops_text = (ROOT / "benches/loops.py").read_text()
    tail = f"{budget['tail']:g}u"

    # Every tail source and the lone pair device run at the budget's tail current
    sources = re.findall(r"^(?:itail\w+ it\w+ 0|is[78] vdd[78] s[78]) (\S+)$", bench, re.M)
    assert len(sources) == 9
    assert set(sources) == {tail}
    assert f'TAIL = "{tail}"' in loops_text

    # Every z input carries the same padding, and the deck takes that value back off
    loads = re.findall(r"^cz\w+ z\w+ 0 (\S+)$", bench, re.M)
    assert len(loads) == 14
    assert set(loads) == {"0.8p"}
    assert "2*pi*frequency*0.8e-12" in bench
    assert 'Z_LOAD = "0.8p"' in loops_text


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
    path.write_text(SIZES.read_text().replace("w = 20.0", "w = -20.0"))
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
