"""Sizing study tests"""

import json
import math
import shutil
from pathlib import Path

import pytest

from drylad import cli, ratios, size

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
SIZES = ROOT / "cells/gm_fc.sizes.toml"
SYNTH = ROOT / "build/synth/bpf400k.json"
BRANCHES = {"tail": 0.5, "cascode": 1.6, "regulator": 0.05, "cmfb": 0.15}


@pytest.fixture(scope="module")
def pair():
    return ratios.Pair(TABLES, SIZES, ["tt", "ss_85c", "ff_m40c"])


def test_currents_match_the_plan():
    # 6 cells of 4.6 uA and 1.5 uA of bias give the plan's 29 uA
    assert size.cell_current_ua(0.5, BRANCHES) == pytest.approx(4.6)
    assert size.filter_current_ua(0.5, BRANCHES) == pytest.approx(29.1)


def test_noise_against_the_survey_formula():
    value = size.noise_uvrms(2.0, 10.0)
    closed = math.sqrt(1.380649e-23 * 300 / 2e-12 * (1 + 4 * 10)) * 1e6
    print(f"2 pF, Q 10: {value:.2f} uV, closed form {closed:.2f} uV")
    assert value == pytest.approx(closed, rel=1e-12)
    assert size.noise_uvrms(4.0, 10.0) == pytest.approx(value / math.sqrt(2), rel=1e-12)


def test_z_coupling_is_twice_the_sum_per_side():
    rows = [{"node": "X1", "capacitive": {"V1": -0.1, "in": 0.05}},
            {"node": "X2", "capacitive": {"V2": 0.2}}, {"node": "V1", "capacitive": {}}]
    assert size.z_coupling(rows) == pytest.approx({"X1": 0.3, "X2": 0.4, "V1": 0.0})
    with pytest.raises(size.SizeError):
        size.z_coupling([{"node": "X1", "capacitive": {"V1": "x"}}])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_choose_takes_the_largest_cu_that_fits(order):
    rows = [{"cu_pf": 1.0, "filter_ua_ss_85c": 30.0, "loop_q": 0.5},
            {"cu_pf": 2.0, "filter_ua_ss_85c": 37.99, "loop_q": 0.6},
            {"cu_pf": 3.0, "filter_ua_ss_85c": 38.01, "loop_q": 0.6}]
    picked = size.choose([rows[i] for i in order], 38.0)
    assert picked["cu_pf"] == 2.0


def test_choose_with_nothing_inside_is_an_error():
    with pytest.raises(size.SizeError, match="ss_85c"):
        size.choose([{"cu_pf": 1.0, "filter_ua_ss_85c": 38.01, "loop_q": 0.5}], 38.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_choose_keeps_the_loop_q_limit(order):
    rows = [{"cu_pf": 1.0, "filter_ua_ss_85c": 30.0, "loop_q": 0.6},
            {"cu_pf": 2.0, "filter_ua_ss_85c": 31.0, "loop_q": 0.7},
            {"cu_pf": 3.0, "filter_ua_ss_85c": 32.0, "loop_q": 0.7001}]
    assert size.choose([rows[i] for i in order], 38.0)["cu_pf"] == 2.0
    with pytest.raises(size.SizeError, match="loop Q"):
        size.choose([rows[2]], 38.0)


def test_loop_q_scaling():
    # Q^2 = Cz gm_a / (Cg gm_c): four times the load or the amplifier current doubles Q
    for corner, reference in size.LOOP_Q_REF.items():
        assert size.loop_q(0.8, corner) == pytest.approx(reference)
        assert size.loop_q(3.2, corner) == pytest.approx(2 * reference)
        assert size.loop_q(0.8, corner, 4.0) == pytest.approx(2 * reference)
    with pytest.raises(size.SizeError):
        size.loop_q(0.0, "tt")


@pytest.mark.parametrize("value, above, fails", [
    (38.01, True, True), (38.0, True, False), (0.099, False, True), (0.1, False, False)])
def test_check_limit_just_past(value, above, fails):
    limit = 38.0 if above else 0.1
    if fails:
        with pytest.raises(size.SizeError, match="figure"):
            size.check_limit("figure", value, limit, above)
    else:
        assert size.check_limit("figure", value, limit, above) == value


def test_tail_for_inverts_g(pair):
    for corner in ("tt", "ss_85c", "ff_m40c"):
        tail = pair.tail_for(corner, 5e-6)
        print(f"{corner}: 5 uS at {tail:.4f} uA")
        assert pair.g(corner, tail) == pytest.approx(5e-6, rel=1e-6)
    with pytest.raises(ratios.RatioError, match="needs more"):
        pair.tail_for("tt", 1e-3)


def test_span_just_short_of_530_khz(pair):
    # Find the Cu at which the top of the ss_85c span sits at 530 kHz, then step past it
    tail_tt = pair.tail_for("tt", 2 * math.pi * 400e3 * 2e-12)
    _, top = size.check_span(pair, "ss_85c", tail_tt, 2.0)
    edge = 2.0 * top / 530e3
    size.check_span(pair, "ss_85c", tail_tt, edge * 0.999)
    with pytest.raises(size.SizeError, match="high end"):
        size.check_span(pair, "ss_85c", tail_tt, edge * 1.001)


def test_span_just_short_of_300_khz(pair):
    tail_tt = pair.tail_for("tt", 2 * math.pi * 400e3 * 2e-12)
    bottom, _ = size.check_span(pair, "ff_m40c", tail_tt, 2.0)
    edge = 2.0 * bottom / 300e3
    size.check_span(pair, "ff_m40c", tail_tt, edge * 1.001)
    with pytest.raises(size.SizeError, match="low end"):
        size.check_span(pair, "ff_m40c", tail_tt, edge * 0.999)


@pytest.mark.parametrize("text", [None, "", "{", "{\"block\": {}}"])
def test_bad_synthesis_output_stops_and_writes_nothing(tmp_path, capsys, text):
    synth = tmp_path / "synth.json"
    if text is not None:
        synth.write_text(text)
    code = cli.main(["size", str(ROOT / "specs/bpf400k.toml"), "--synth", str(synth),
                     "--tables", str(TABLES), "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and error.startswith("drylad size:")
    assert not (tmp_path / "build").exists()


def test_missing_tables_stop(tmp_path, capsys):
    code = cli.main(["size", str(ROOT / "specs/bpf400k.toml"), "--synth", str(SYNTH),
                     "--tables", str(tmp_path), "--build", str(tmp_path / "build")])
    assert code == 1
    assert "no such table" in capsys.readouterr().err


def test_run_writes_the_study(tmp_path):
    shutil.copy(SYNTH, tmp_path / "bpf400k.json")
    result = size.run(synth_path=tmp_path / "bpf400k.json", tables=TABLES, build=tmp_path,
                      say=print)
    data = json.loads((tmp_path / "size/bpf400k.json").read_text())
    assert data["chosen"]["filter_ua_ss_85c"] <= 38.0
    assert data["chosen"]["cu_pf"] == result["chosen"]["cu_pf"]

    # The present cell's g at 0.5 uA agrees with the schematic gm bench's 4.96 uS at tt
    assert data["predictions"]["tt"]["g_us"] == pytest.approx(4.96, rel=0.01)
    assert data["predictions"]["tt"]["idd_ua"] == pytest.approx(4.60, rel=1e-9)


@pytest.mark.xfail(strict=True, reason="the block prototype puts 0.53 Cu per side on the z "
                   "inputs of X2, 1.19 pF at the chosen Cu of 2.25 pF, above the 0.8 pF that the "
                   "gm and loops benches load the z inputs with")
def test_z_load_of_the_benches_covers_the_chosen_cu(tmp_path):
    bench = (ROOT / "benches/gm.sp").read_text()
    assert "0.8p" in bench
    result = size.run(synth_path=SYNTH, tables=TABLES, build=tmp_path, say=print)
    print(f"coupling per side {result['z_coupling_pf']:.3f} pF at Cu {result['chosen']['cu_pf']} pF")
    assert result["z_coupling_pf"] <= 0.8
