"""Corner ratio, run and kit tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from drylad import corners, gmid, ngspice, passives, ratios

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
SIZES = ROOT / "cells/gm_fc.sizes.toml"


class Stub:
    """A table that returns fixed per-um values, to check the pair formula against its closed form."""

    def __init__(self, gm, gmb, vgs=1.0):
        self.values = {"gm": gm, "gmb": gmb, "vgs": vgs, "gm_id": 20.0}

    def at_current(self, current, width, length, vds, vsb, finger_width):
        return dict(self.values)


def test_pair_g_against_the_closed_form():
    sizes = ratios.pair_sizes(SIZES)
    # gm 6 uS and gmb 1.5 uS for the whole pair, 20 kohm between the sources
    stub = Stub(gm=6e-6 / sizes["w"], gmb=1.5e-6 / sizes["w"])
    g, _ = ratios.pair_g(stub, 20e3, 0.5e-6, sizes)
    closed = 6e-6 / (2 + 7.5e-6 * 20e3)
    print(f"g {g * 1e6:.5f} uS, closed form {closed * 1e6:.5f} uS")
    assert g == pytest.approx(closed, rel=1e-12)
    assert g != pytest.approx(6e-6 / (1 + 6e-6 * 20e3), rel=0.1)


def test_corner_ratios_from_the_tables():
    result = ratios.report(TABLES, SIZES)
    print("\n".join(ratios.lines(result)))
    _, resistance, cap, curves, tails = result
    assert resistance["ss_85c"] > resistance["tt"] > resistance["ff_m40c"]
    assert cap["ss_85c"] > 1 > cap["ff_m40c"]

    # g rises with the tail current at every corner
    for name, curve in curves.items():
        values = [g for g, _ in curve]
        assert all(b > a for a, b in zip(values, values[1:])), name

    # The slow corner needs more tail current and the fast one less, in either reference
    nominal = f"{ratios.pair_sizes(SIZES)['tail']:g} uA"
    for key in (nominal, "0.73 uA"):
        reference = tails[key]
        assert reference["tt"] == pytest.approx(1.0, abs=1e-6)
        assert 1.2 < reference["ss_85c"] < 1.8
        assert 0.5 < reference["ff_m40c"] < 0.8


def test_tail_solution_gives_the_same_centre_frequency():
    result = ratios.report(TABLES, SIZES, corners=["tt", "ss_85c"])
    sizes, resistance, cap, _, tails = result
    table_tt = gmid.Table.load("sg13_hv_pmos", "tt", TABLES)
    table_ss = gmid.Table.load("sg13_hv_pmos", "ss_85c", TABLES)
    nominal = sizes["tail"] * 1e-6
    g_tt, _ = ratios.pair_g(table_tt, resistance["tt"], nominal, sizes)
    g_ss, _ = ratios.pair_g(table_ss, resistance["ss_85c"],
                            nominal * tails[f"{sizes['tail']:g} uA"]["ss_85c"], sizes)
    print(f"tt {g_tt * 1e6:.4f} uS, ss_85c {g_ss * 1e6:.4f} uS with Cu x {cap['ss_85c']:.4f}")
    assert g_ss / cap["ss_85c"] == pytest.approx(g_tt, rel=1e-6)


def test_ratios_need_tt(tmp_path):
    with pytest.raises(ratios.RatioError):
        ratios.report(TABLES, SIZES, corners=["ss_85c"])


def test_ratios_with_missing_tables(tmp_path):
    with pytest.raises(gmid.TableError):
        ratios.report(tmp_path, SIZES)


# Runs and kit

def test_unknown_kit_is_refused():
    with pytest.raises(corners.KitError):
        corners.kit_root("nokit")
    with pytest.raises(corners.KitError):
        corners.corner("nocorner")


def test_failing_deck_raises(tmp_path):
    deck = "bad deck\n.lib cornerMOShv.lib mos_nosuch\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.run(deck, tmp_path / "run")
    print(caught.value)
    assert (tmp_path / "run/.spiceinit").is_file()


def test_good_deck_and_its_columns(tmp_path):
    deck = "\n".join(["divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "dc v1 0 2 1", "wrdata out.txt v(b)", ".endc", ".end", ""])
    folder = ngspice.run(deck, tmp_path / "run")
    columns = ngspice.read_columns(folder / "out.txt", ["v(b)"])
    print(columns)
    assert np.allclose(columns["v(b)"], [0.0, 0.75, 1.5])


@pytest.mark.parametrize("text", ["", "v-sweep v(b)\n", "v-sweep v(b)\n0 1 2\n",
                                  "v-sweep v(b)\n0 x\n", "v-sweep v(c)\n0 1\n"])
def test_bad_columns_raise(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.read_columns(path, ["v(b)"])
    print(caught.value)


def test_missing_columns_file_raises(tmp_path):
    with pytest.raises(ngspice.RunError):
        ngspice.read_columns(tmp_path / "none.txt", ["v(b)"])


def test_sweep_without_device_index_raises(tmp_path):
    with pytest.raises(gmid.TableError, match="index"):
        gmid.sweep(tmp_path, tmp_path / "out")


def test_missing_hdl21_netlist_stops_the_sweep(device_sets, tmp_path):
    dut = tmp_path / "dut"
    shutil.copytree(device_sets, dut)
    (dut / "sg13_hv_nmos_w2.spice").unlink()
    with pytest.raises(ngspice.RunError):
        gmid.sweep(dut, tmp_path / "out", devices=["sg13_hv_nmos"], corners=["tt"], workers=2)
    assert not (tmp_path / "out/sg13_hv_nmos_tt.npz").exists()


def test_passive_corners_match_the_mos_corners():
    for name, corner in corners.CORNERS.items():
        table = passives.load(name, TABLES)
        print(f"{name}: {corner.mos} {corner.res} {corner.cap} at {corner.temp:g} C")
        assert table.temp == corner.temp
