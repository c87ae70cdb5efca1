"""Spread of g between cells tests"""

import json
import math
from pathlib import Path

import pytest

from drylad import mismatch, spread

ROOT = Path(__file__).resolve().parents[1]
BENCH_INC = ROOT / "build/size/gm_bench.inc"
CELL = ROOT / "cells/gm_fc.spice"
SIZING = ROOT / "build/size/bpf400k.json"
BIAS = {"it": 2.1, "vbp": 2.5, "vcp": 1.9, "vcn": 0.6}


def test_summary_against_hand_values():
    # Mean 2, sample sigma 1, so 50%
    result = spread.summary([1.0, 2.0, 3.0])
    print(result)
    assert result["g_mean_us"] == 2.0
    assert result["g_sigma"] == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("values", [[2.5], [2.5, float("nan")], [2.5, -2.5], [2.5, 0.0], []])
def test_summary_refuses_garbled_values(values):
    with pytest.raises(spread.SpreadError) as caught:
        spread.summary(values)
    print(caught.value)


def test_cell_deck_turns_mismatch_on_with_its_seed():
    text = spread.cell_deck(BIAS, 11007, BENCH_INC, CELL)
    print(text)
    for library in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch"):
        assert f" {library}" in text
    assert ".option seed=11007" in text
    for name, value in BIAS.items():
        assert f"vbias_{name} {name} 0 {value:g}" in text
    assert "gmbias" not in text


def test_bias_deck_has_no_mismatch():
    text = spread.bias_deck(BENCH_INC, CELL)
    assert "mismatch" not in text
    assert "xb it vbp vcp vcn vdd 0 gmbias" in text


def test_one_cell_is_refused(tmp_path):
    with pytest.raises(spread.SpreadError, match="two cells"):
        spread.run(tmp_path, BENCH_INC, CELL, cells=1)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(spread.SpreadError, match="missing"):
        spread.run(tmp_path, BENCH_INC, tmp_path / "none.spice", cells=2)


def test_rppd_spread_against_hand_values():
    # 1.5 % um over sqrt(0.5 x 40 um^2), and 0.01 um^1.5 over sqrt(40 um) on 0.5 um
    sheet = 0.015 / math.sqrt(20.0)
    width = 0.01 / math.sqrt(40.0) / 0.5
    print(f"sheet {sheet:.4%}, width {width:.4%}")
    assert mismatch.rppd_sigma(0.5, 40.0) == pytest.approx(math.hypot(sheet, width), rel=1e-12)


def test_rppd_coefficients_garbled(tmp_path):
    models = tmp_path / "libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2 bn\n+smm_w=0.01\n.ends rppd\n")
    with pytest.raises(mismatch.KitError, match="smm_rsh"):
        mismatch.rppd_parameters(tmp_path)


def test_predicted_spread_against_80_cells(tmp_path):
    """The sizing's g spread between cells against an ngspice mismatch run of 80 cells on
    one bias, within 15%."""
    predicted = json.loads(SIZING.read_text())["chosen"]["tail_mirror"]["g_sigma"]
    result = spread.run(tmp_path, BENCH_INC, CELL, cells=80, seed=11)
    print(f"predicted {predicted:.4%}, ngspice {result['g_sigma']:.4%} over {result['cells']} "
          f"cells at {result['g_mean_us']:.4f} uS")
    assert result["g_sigma"] == pytest.approx(predicted, rel=0.15)

    # The same seed gives the same cells
    again = spread.run(tmp_path / "again", BENCH_INC, CELL, cells=4, seed=11)
    assert again["g_us"] == pytest.approx(result["g_us"][:4], rel=1e-9)
