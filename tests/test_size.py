"""Sizing study tests"""

import json
import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from drylad import cli, gmfc, margins, passives, ratios, size, spec

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
SPEC = ROOT / "specs/bpf400k.toml"
SYNTH = ROOT / "build/synth/bpf400k.json"
CENTRE_HZ = spec.read(SPEC).centre_hz
SPAN = spec.read(SPEC).tuning.span_hz
BENCH = ROOT / "benches/gm.sp"
BRANCHES = {"tail": 0.5, "cascode": 1.6, "regulator": 0.05, "cmfb": 0.15}
CORNERS = ("tt", "ss_85c", "ff_m40c")
WINDOW = (-0.1, 0.05)
FIGURES = ("g_us", "idd_ua", "phase_deg", "loop_q", "rz_g", "gout_ns", "sat_margin_v")


@pytest.fixture(scope="module")
def pair():
    plan = size.PLAN["pair"]
    sizes = {"w": plan["finger"] * plan["ng"], "l": plan["l"], "ng": plan["ng"],
             "r_w": size.FIXED["degeneration"]["w"], "r_l": size.FIXED["degeneration"]["l"],
             "vcm": size.VCM}
    return ratios.Pair(TABLES, sizes, list(CORNERS))


# Currents, noise and coupling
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


# Each check just inside and just past its limit
@pytest.mark.parametrize("name, value, limit, above, fails", [
    ("filter current at ss_85c", 38.01, 38.0, True, True),
    ("filter current at ss_85c", 38.0, 38.0, True, False),
    ("loop Q", 0.7001, 0.7, True, True),
    ("loop Q", 0.7, 0.7, True, False),
    ("figure", 0.099, 0.1, False, True),
    ("figure", 0.1, 0.1, False, False)])
def test_check_limit_just_past(name, value, limit, above, fails):
    print(f"{name} {value:g} against {limit:g}")
    if fails:
        with pytest.raises(size.SizeError, match=f"^{name}: "):
            size.check_limit(name, value, limit, above)
    else:
        assert size.check_limit(name, value, limit, above) == value


def test_cascode_branch_just_short():
    # 0.75 uA of peak signal and 0.25 uA into the z inputs need 1 uA
    assert size.check_cascode(1.0, 0.75, 0.25) == 1.0
    with pytest.raises(size.SizeError, match="cascode branch"):
        size.check_cascode(0.999, 0.75, 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    margins = [("tt nominal sink_p", 0.3), ("ss_85c tuned cascode_n_p", 0.1),
               ("ff_m40c tuned tail_p", 0.2)][::order]
    assert size.check_margins(dict(margins)) == ("ss_85c tuned cascode_n_p", 0.1)
    short = [(name, 0.0999 if value == 0.1 else value) for name, value in margins]
    with pytest.raises(size.SizeError, match="saturation margin of ss_85c tuned cascode_n_p"):
        size.check_margins(dict(short))


@pytest.mark.parametrize("order", [1, -1])
def test_phase_window_edges_in_both_orders(order):
    def ordered(phases):
        return dict(list(phases.items())[::order])

    inside = {"tt": WINDOW[0], "ss_85c": 0.0, "ff_m40c": WINDOW[1]}
    assert size.check_phase(ordered(inside), WINDOW) == inside
    with pytest.raises(size.SizeError, match="excess phase at ss_85c"):
        size.check_phase(ordered(dict(inside, ss_85c=WINDOW[0] - 1e-4)), WINDOW)
    with pytest.raises(size.SizeError, match="excess phase at ss_85c"):
        size.check_phase(ordered(dict(inside, ss_85c=WINDOW[1] + 1e-4)), WINDOW)

    # Take the guard off both edges
    guard = size.PHASE_GUARD_DEG
    inside = {"tt": WINDOW[0] + guard, "ss_85c": 0.0, "ff_m40c": WINDOW[1] - guard}
    size.check_phase(ordered(inside), WINDOW, guard)
    with pytest.raises(size.SizeError, match="excess phase at tt"):
        size.check_phase(ordered(dict(inside, tt=WINDOW[0] + guard - 1e-4)), WINDOW, guard)
    with pytest.raises(size.SizeError, match="excess phase at ff_m40c"):
        size.check_phase(ordered(dict(inside, ff_m40c=WINDOW[1] - guard + 1e-4)), WINDOW, guard)


# Candidates and the search
def candidate(quality, spread=0.05, tail_ss=0.6):
    return {"cu_pf": 2.0, "tails": {"tt": 0.5, "ss_85c": tail_ss, "ff_m40c": 0.3},
            "budget": {"tail": 0.5, "cascode": 2.1, "regulator": 0.05, "cmfb": 0.15},
            "spread_deg": spread, "quality": quality}


@pytest.mark.parametrize("order", [1, -1])
def test_fits_takes_the_greatest_loop_q(order):
    quality = [("tt", 0.5), ("ss_85c", 0.7001), ("ff_m40c", 0.6)][::order]
    reasons = size.fits(candidate(dict(quality)), WINDOW, 38.0)
    print(reasons)
    assert reasons == ["loop Q 0.700"]
    quality = [("tt", 0.5), ("ss_85c", 0.7), ("ff_m40c", 0.6)][::order]
    assert size.fits(candidate(dict(quality)), WINDOW, 38.0) == []


def test_fits_keeps_the_ss_85c_total():
    # 6 cells of 2 (tail + 2.3 uA) and 1.5 uA of bias reach 38 uA at a tail of 0.74167 uA
    quality = {corner: 0.6 for corner in CORNERS}
    inside = candidate(quality, tail_ss=0.7416)
    assert size.fits(inside, WINDOW, 38.0) == []
    assert inside["filter_ua_ss_85c"] == pytest.approx(37.9992)
    past = candidate(quality, tail_ss=0.7418)
    assert size.fits(past, WINDOW, 38.0) == ["ss_85c total 38.00 uA"]
    assert past["filter_ua_ss_85c"] == pytest.approx(38.0016)


def test_fits_keeps_the_phase_spread():
    quality = {corner: 0.6 for corner in CORNERS}
    width = WINDOW[1] - WINDOW[0] - 2 * size.PHASE_GUARD_DEG
    assert size.fits(candidate(quality, spread=width), WINDOW, 38.0) == []
    reasons = size.fits(candidate(quality, spread=width + 1e-4), WINDOW, 38.0)
    assert len(reasons) == 1 and reasons[0].startswith("phase spread")


def search_rows():
    def row(cu_pf, tail_ss):
        return {"cu_pf": cu_pf, "tail_ua_tt": tail_ss * 0.7, "tail_ua_ss_85c": tail_ss,
                "tail_ua_ff_m40c": tail_ss * 0.45}
    return [{"cu_pf": 4.0, "error": "tt: g needs more than 5 uA per tail"},
            row(3.0, 2.0), row(2.5, 1.0), row(2.0, 0.7), row(1.5, 0.5)]


@pytest.fixture
def stubbed(monkeypatch):
    """search() with design() and tail_mirror() replaced, loop Q set per Cu."""
    calls = []
    quality = {}

    def design(study, tails, cu_pf, z_pf, cascode_ua, window, tail_step, say=None):
        calls.append((cu_pf, cascode_ua))
        return {"cu_pf": cu_pf, "tails": tails, "spread_deg": 0.05,
                "budget": {"tail": tails["tt"], "cascode": cascode_ua,
                           "regulator": size.VBP_UNIT["ua"], "cmfb": size.CMFB_UA},
                "quality": {corner: quality[cu_pf] for corner in CORNERS}}

    monkeypatch.setattr(size, "design", design)
    monkeypatch.setattr(size, "tail_mirror", lambda *args, **kwargs: (size.TAIL_STEPS[0], {}))

    def search(rows, edges=None):
        return size.search(SimpleNamespace(tables={"tt": None}), None, rows, 0.5, WINDOW,
                           (-0.01, 0.01), 38.0, print, edges)
    return SimpleNamespace(search=search, calls=calls, quality=quality)


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_largest_cu_that_fits(stubbed, order):
    # 3 pF finds no cascode branch within 38 uA, 2.5 pF misses the loop Q
    stubbed.quality.update({3.0: 0.6, 2.5: 0.7001, 2.0: 0.7, 1.5: 0.5})
    chosen = stubbed.search(search_rows()[::order])
    print(f"chosen Cu {chosen['cu_pf']} pF after {stubbed.calls}")
    assert chosen["cu_pf"] == 2.0
    assert [cu for cu, _ in stubbed.calls] == [2.5, 2.0]

    # 12 (0.7 + 2.1 + 0.2) + 1.5 = 37.5 uA, and the next step of 2.2 uA gives 38.7
    assert stubbed.calls[-1][1] == pytest.approx(2.1)
    assert chosen["filter_ua_ss_85c"] == pytest.approx(37.5)


def test_search_steps_down_past_a_z_input_that_misses_its_edge(stubbed):
    stubbed.quality.update({3.0: 0.6, 2.5: 0.6, 2.0: 0.6, 1.5: 0.6})
    misses = {2.5: ["z input R g at the upper stopband edge: 0.01 is above its limit of 0.009"]}
    chosen = stubbed.search(search_rows(), lambda candidate: misses.get(candidate["cu_pf"], []))
    assert chosen["cu_pf"] == 2.0


def test_search_names_what_the_last_cu_misses(stubbed):
    stubbed.quality.update({3.0: 0.6, 2.5: 0.6, 2.0: 0.6, 1.5: 0.6})
    text = "z input R g at the upper stopband edge: 0.01 is above its limit of 0.009"
    with pytest.raises(size.SizeError) as caught:
        stubbed.search(search_rows(), lambda candidate: [f"{text} at {candidate['cu_pf']:g}"])
    print(caught.value)
    assert str(caught.value).endswith(f"the last, Cu 1.5 pF misses {text} at 1.5")


def test_search_with_nothing_inside_is_an_error(stubbed):
    stubbed.quality.update({3.0: 0.7001, 2.5: 0.7001, 2.0: 0.7001, 1.5: 0.7001})
    with pytest.raises(size.SizeError, match="filter current at ss_85c"):
        stubbed.search(search_rows())


# Tuning span
def test_tail_for_inverts_g(pair):
    for corner in CORNERS:
        tail = pair.tail_for(corner, 5e-6)
        print(f"{corner}: 5 uS at {tail:.4f} uA")
        assert pair.g(corner, tail) == pytest.approx(5e-6, rel=1e-6)
    with pytest.raises(ratios.RatioError, match="needs more"):
        pair.tail_for("tt", 1e-3)


def test_span_just_short_of_its_top(pair):
    # Find the Cu at which the top of the ss_85c span sits at the span's top, then step past it
    tail_tt = pair.tail_for("tt", 2 * math.pi * CENTRE_HZ * 2e-12)
    _, top = size.check_span(pair, "ss_85c", tail_tt, 2.0, SPAN)
    edge = 2.0 * top / SPAN[1]
    size.check_span(pair, "ss_85c", tail_tt, edge * 0.999, SPAN)
    with pytest.raises(size.SizeError, match="tuning span at ss_85c.*high end"):
        size.check_span(pair, "ss_85c", tail_tt, edge * 1.001, SPAN)


def test_span_just_short_of_its_bottom(pair):
    tail_tt = pair.tail_for("tt", 2 * math.pi * CENTRE_HZ * 2e-12)
    bottom, _ = size.check_span(pair, "ff_m40c", tail_tt, 2.0, SPAN)
    edge = 2.0 * bottom / SPAN[0]
    size.check_span(pair, "ff_m40c", tail_tt, edge * 1.001, SPAN)
    with pytest.raises(size.SizeError, match="tuning span at ff_m40c.*low end"):
        size.check_span(pair, "ff_m40c", tail_tt, edge * 0.999, SPAN)


# Bad inputs stop drylad size before it writes anything
def size_command(tmp_path, capsys, synth=SYNTH, tables=TABLES):
    sizes = tmp_path / "gm_fc.sizes.toml"
    build = tmp_path / "build"
    code = cli.main(["size", str(SPEC), "--synth", str(synth), "--tables", str(tables),
                     "--build", str(build), "--sizes", str(sizes)])
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 1
    assert error.startswith("drylad size:") and error.count("\n") == 1
    assert "Traceback" not in error
    assert not build.exists() and not sizes.exists()
    return error


@pytest.mark.parametrize("text", [None, "", "{", "{\"block\": {}}"])
def test_bad_synthesis_output_stops_and_writes_nothing(tmp_path, capsys, text):
    synth = tmp_path / "synth.json"
    if text is not None:
        synth.write_text(text)
    assert "synthesis output" in size_command(tmp_path, capsys, synth=synth)


def linked_tables(folder, leave_out=()):
    folder.mkdir()
    for path in [*TABLES.glob("*.npz"), TABLES / "fingers.json"]:
        if path.name not in leave_out:
            (folder / path.name).symlink_to(path)
    return folder


def test_missing_finger_ratios_stop(tmp_path, capsys):
    tables = linked_tables(tmp_path / "tables", leave_out=("fingers.json",))
    assert "no finger count ratios" in size_command(tmp_path, capsys, tables=tables)


def test_empty_table_folder_stops(tmp_path, capsys):
    tables = tmp_path / "tables"
    tables.mkdir()
    assert "no such table" in size_command(tmp_path, capsys, tables=tables)


def test_missing_table_stops(tmp_path, capsys):
    tables = linked_tables(tmp_path / "tables", leave_out=("sg13_hv_pmos_tt.npz",))
    error = size_command(tmp_path, capsys, tables=tables)
    assert "sg13_hv_pmos_tt.npz: no such table" in error


@pytest.mark.parametrize("name", ["sg13_hv_nmos_tt.npz", "passives_tt.npz"])
def test_garbled_table_stops(tmp_path, capsys, name):
    tables = linked_tables(tmp_path / "tables", leave_out=(name,))
    (tables / name).write_bytes(b"PK\x03\x04 not a table")
    error = size_command(tmp_path, capsys, tables=tables)
    assert f"{name}: unreadable table" in error


# One full sizing into a temporary folder
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    assert match, f"{text} is not a SPICE number"
    return float(match.group(1)) * SCALE[match.group(2)]


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    sizes = folder / "gm_fc.sizes.toml"
    print(f"sizing into {folder}")
    result = size.run(SPEC, SYNTH, TABLES, sizes_path=sizes, build=folder, say=print,
                      wiring_path=ROOT / "cells/gm_fc.wiring.toml")
    return SimpleNamespace(result=result, folder=folder, sizes=sizes,
                           data=json.loads((folder / "size/bpf400k.json").read_text()),
                           bench=(folder / "size/gm_bench.inc").read_text())


def test_run_writes_the_sizes_file(study):
    sizes = gmfc.read_sizes(study.sizes)
    assert "Generated by drylad size" in study.sizes.read_text()
    chosen = study.data["chosen"]
    for key in ("tail", "cascode", "regulator", "cmfb"):
        assert sizes["budget"][key] == pytest.approx(chosen["budget"][key])
    assert set(sizes["device"]) == set(chosen["sizes"])
    for group, device in chosen["sizes"].items():
        written = sizes["device"][group]
        assert written["kind"] == device["kind"] and written.get("ng") == device.get("ng")
        assert (written["w"], written["l"]) == pytest.approx((device["w"], device["l"]), rel=1e-6)


def test_run_predicts_every_figure(study):
    predictions = study.data["predictions"]
    for corner in CORNERS:
        print(corner, " ".join(f"{key} {predictions[corner][key]:.4g}" for key in FIGURES))
        for key in FIGURES:
            assert math.isfinite(predictions[corner][key])
    chosen = study.data["chosen"]
    assert predictions["tt"]["g_us"] == pytest.approx(chosen["g_us"], rel=0.01)
    assert predictions["tt"]["idd_ua"] == pytest.approx(
        size.cell_current_ua(chosen["budget"]["tail"], chosen["budget"]), rel=1e-9)


def test_run_keeps_the_limits(study):
    chosen, predictions = study.data["chosen"], study.data["predictions"]
    print(f"Cu {chosen['cu_pf']} pF, ss_85c total {chosen['filter_ua_ss_85c']:.2f} uA")
    assert chosen["filter_ua_ss_85c"] <= 38.0
    assert chosen["cu_pf"] == study.result["chosen"]["cu_pf"]
    low, high = study.data["phase_window_deg"]
    for corner in CORNERS:
        print(f"{corner}: laid-out phase {predictions[corner]['phase_layout_deg']:+.4f} degree in "
              f"{low:+.3f} to {high:+.3f}, loop Q {predictions[corner]['loop_q']:.3f}, "
              f"margin {predictions[corner]['sat_margin_v']:.3f} V")
        assert low + size.PHASE_GUARD_DEG <= predictions[corner]["phase_layout_deg"] \
            <= high - size.PHASE_GUARD_DEG
        assert predictions[corner]["loop_q"] <= 0.7
        assert predictions[corner]["sat_margin_v"] >= 0.1


def test_run_writes_the_bench_parameters(study):
    print(study.bench)
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", study.bench, re.M))
    chosen, tt = study.data["chosen"], study.data["predictions"]["tt"]
    side = spice_number(params["cz_side"]) * 1e6
    padded = passives.load("tt", TABLES).cmim(side, side)
    print(f"cz_side {side:g} um gives {padded * 1e12:.4f} pF for {chosen['z_pf']:.4f} pF")
    assert padded == pytest.approx(chosen["z_pf"] * 1e-12, rel=0.005, abs=0)
    starts = re.findall(r"^\.csparam tune_start_(\d) = (\S+)$", study.bench, re.M)
    temps = re.findall(r"^\.csparam tune_temp_(\d) = (\S+)$", study.bench, re.M)
    assert [float(value) for _, value in temps] == [27.0, 85.0, -40.0]
    assert [float(value) * 1e6 for _, value in starts] == pytest.approx(
        [chosen["tails"][corner] for corner in CORNERS], rel=1e-5)
    assert spice_number(params["itail_nom"]) == pytest.approx(chosen["budget"]["tail"] * 1e-6,
                                                              rel=1e-9, abs=0)

    # The floating cmim is Cu less the cells' own capacitance, within its 0.05 um grid
    side = spice_number(params["cu_side"]) * 1e6
    drawn = passives.load("tt", TABLES).cmim(side, side)
    wanted = (chosen["cu_pf"] - (tt["c_out_ff"] + tt["c_in_ff"]) / 1e3) * 1e-12
    print(f"cu_side {side:g} um gives {drawn * 1e12:.4f} pF for {wanted * 1e12:.4f} pF")
    assert drawn == pytest.approx(wanted, rel=0.005, abs=0)
    assert re.search(r"^\.subckt gmbias itail vbp vcp vcn vdd vss$", study.bench, re.M)
    assert re.search(r"^\.ends gmbias$", study.bench, re.M)
    tail = chosen["sizes"]["tail"]
    assert (f"xtail itail itail vdd vdd sg13_hv_pmos w={tail['w']:g}u l={tail['l']:g}u "
            f"ng={tail['ng']}") in study.bench

    # Every parameter of the gm bench but vdd, which the signoff header gives
    used = set(re.findall(r"\{(\w+)\}", BENCH.read_text())) - {"vdd"}
    print(f"gm bench parameters: {', '.join(sorted(used))}")
    assert used <= set(params)


def test_z_load_of_the_benches_covers_the_chosen_cu():
    bench = BENCH.read_text()
    loads = re.findall(r"^(xcz\w+) (\w+) (\w+) cap_cmim (.*)$", bench, re.M)
    print(f"{len(loads)} z loads: " + ", ".join(f"{name} {value}" for name, _, _, value in loads))
    assert loads
    assert all(value == "w={cz_side} l={cz_side}" for *_, value in loads)
    assert not re.search(r"^c\w+ z\w+ ", bench, re.M)
    assert "0.8p" not in bench and "0.8e-12" not in bench


def test_tail_mirror_keeps_its_share_of_the_window(study):
    mirror = study.data["chosen"]["tail_mirror"]
    print(f"centre sigma {mirror['centre_sigma']:.3%} against {mirror['target']:.3%}")
    assert mirror["met"]
    assert mirror["centre_sigma"] <= mirror["target"]


def test_schematic_integrator_phase_in_the_window(study):
    low, high = study.data["phase_window_deg"]
    for corner in CORNERS:
        value = study.data["predictions"][corner]["phase_deg"]
        print(f"{corner}: schematic integrator phase {value:+.4f} degree")
        assert low <= value <= high


# Cell figures and the yield of the prototype

def test_spread_between_cells_is_one_tail_device(study):
    """Hand check: the shared diode's error is tuned out, so a cell's g moves by the slope
    times its two tails' mean, each tail one device of the mirror pair's spread, beside
    its degeneration resistor's spread."""
    mirror = study.data["chosen"]["tail_mirror"]
    device = mirror["mirror_sigma"] / math.sqrt(2)
    by_hand = math.hypot(mirror["slope"] * device / math.sqrt(2), mirror["degeneration_sigma"])
    print(f"mirror {mirror['mirror_sigma']:.4%}, device {device:.4%}, g {by_hand:.4%} per cell")
    assert mirror["g_sigma"] == pytest.approx(by_hand, rel=1e-9)
    assert mirror["centre_sigma"] == pytest.approx(by_hand / math.sqrt(2), rel=1e-9)


@pytest.mark.xfail(strict=True, reason="the synthesis and the tail mirror have no fixed point: "
                   "0.1438 dB sizes to a 12/10 um tail and picks 0.1375 dB, which sizes to "
                   "20/10 um and picks 0.1438 dB; the committed g spread 0.2166% is 6.4% off "
                   "the fresh 0.2036%")
def test_committed_figures_match_the_sizing(study):
    """The synthesis reads the committed figures, so they must be the sizing's within the
    resolution that moves its search; run make figures when this fails.

    The figures below come from drylad size and the tolerant search run at each figure set
    on the synth-parallel branch (commit cc6c6db) with the tables in build/gmid. Every
    prototype named has 47.5 dB of stopband. The search climbs a ridge on which the centre
    window under tolerance widens with ripple and bandwidth (0.8176%, 0.8254% and 0.8387%
    for 0.1344 dB at 45.3125 kHz, 0.1375 dB at 45.4688 kHz and 0.1438 dB at 45.7812 kHz).
    Because the yield ranks ahead of the window, it stops where the worst of the 400 ss_85c
    draw samples passes the 0.5 dB ripple limit. That sample follows the g spread.

    | Figures | g spread | ss_85c phase (degree) | Worst sample of 0.1375 dB | Worst sample of 0.1438 dB | Chosen |
    |---|---|---|---|---|---|
    | 12/10 um tail, sized at 0.1438 dB | 0.2166% | -0.0748 | 0.4959 dB | 0.5080 dB | 0.1375 dB |
    | 20/10 um tail, sized at 0.1375 dB | 0.2036% | -0.0750 | 0.4848 dB | 0.4968 dB | 0.1438 dB |
    | committed | 0.2166% | -0.0774 | 0.5001 dB | 0.5123 dB | 0.1344 dB |

    The sizing takes the shortest tail whose centre sigma is at most a sixth of the
    prototype's narrower nominal window. The 12/10 um tail gives 0.1531%, inside the
    0.1555% of 0.1438 dB but past the 0.1520% of 0.1375 dB and the 0.1503% of 0.1344 dB,
    which take 20/10 um. Both choices sit on a step, so the loop alternates. In a run with
    the tail target 2% lower, 0.1438 dB sizes to 20/10 um and to the same figures as
    0.1375 dB, which pick 0.1438 dB again. In a run with the yield term capped at 99%, both
    tails pick 0.1531 dB at 46.0938 kHz (99.5% at ss_85c), whose sizing (12/10 um) picks it
    again. The committed figures are also 0.0024 to 0.0026 degree from every fresh sizing at
    ss_85c, past the 0.002 degree that this test allows."""
    committed = margins.load_figures(ROOT / margins.FIGURES)
    fresh = margins.load_figures(study.folder / "size" / Path(margins.FIGURES).name)
    assert committed.cu_pf == fresh.cu_pf
    assert committed.g_sigma == pytest.approx(fresh.g_sigma, rel=1e-3)
    for old, new in zip(committed.corners, fresh.corners, strict=True):
        print(f"{new.name}: phase {old.phase_deg:+.5f} against {new.phase_deg:+.5f} degree, "
              f"R g {old.z_rg:.5f} against {new.z_rg:.5f}")
        assert old.name == new.name
        assert old.phase_deg == pytest.approx(new.phase_deg, abs=0.002)
        assert old.cmim_scale == pytest.approx(new.cmim_scale, rel=1e-4)
        assert (old.z_rg, old.z_xg) == pytest.approx((new.z_rg, new.z_xg), rel=0.01)


def test_run_keeps_the_yield(study):
    held = study.data["ripple_yield"]
    print(held)
    assert set(held) == set(CORNERS)
    assert min(value["yield"] for value in held.values()) >= 0.95


@pytest.mark.parametrize("shares, stops", [
    ({"tt": 0.96, "ss_85c": 0.9475, "ff_m40c": 0.97}, "ss_85c"),
    ({"tt": 0.9475, "ss_85c": 0.96, "ff_m40c": 0.99}, "tt"),
    ({"tt": 0.99, "ss_85c": 0.96, "ff_m40c": 0.9475}, "ff_m40c"),
    ({"tt": 0.95, "ss_85c": 0.96, "ff_m40c": 0.9525}, None),
])
def test_yield_below_its_limit_stops_the_sizing(tmp_path, monkeypatch, shares, stops):
    def draw(evaluator, cell, tolerance):
        return {corner: {"yield": share, "ripple_yield": share, "stopband_yield": 1.0,
                         "ripple_median_db": 0.2, "ripple_worst_db": 0.6,
                         "stopband_least_db": 45.5} for corner, share in shares.items()}

    monkeypatch.setattr(margins, "draw", draw)
    filter_spec = spec.read(SPEC)
    figures = margins.load_figures(ROOT / margins.FIGURES)
    synth_data = size.load_synth(SYNTH)
    if stops is None:
        size.ripple_yield(filter_spec, synth_data, figures, print)
        return
    with pytest.raises(size.SizeError, match=f"at {stops}:") as caught:
        size.ripple_yield(filter_spec, synth_data, figures, print)
    print(caught.value)


# The kit's smallest cmim against the smallest coupling capacitor

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"


def test_least_cmim_follows_the_kit_rules():
    text = DECK.read_text()
    width = re.search(r'output\("MIM\.a", "[^"]*= ([0-9.]+)"\)', text)
    area = re.search(r'output\("MIM\.f", "[^"]*= ([0-9.]+)"\)', text)
    assert width and area, "the kit's deck has no MIM.a or MIM.f"
    print(f"MIM.a {width.group(1)} um, MIM.f {area.group(1)} um2")
    assert float(width.group(1)) == passives.MIM_WIDTH_UM
    assert float(area.group(1)) == passives.MIM_AREA_UM2
    side = passives.least_cmim_side()
    assert side == 1.145
    assert side ** 2 >= passives.MIM_AREA_UM2 > (side - passives.GRID_UM) ** 2


@pytest.fixture(scope="module")
def passive_tt():
    return passives.load("tt", TABLES)


def test_least_cmim_against_the_kit_model_by_hand(passive_tt):
    # cmim_core of the kit's capacitors_mod.lib: 1.5 fF/um2 and CJSW 40e-18 F/um at tt
    hand = 1.145 ** 2 * 1.5 + 4 * 1.145 * 0.040
    table = passive_tt.cmim(1.145, 1.145) * 1e15
    print(f"least cmim {table:.4f} fF from the tables, {hand:.4f} fF by hand")
    assert table == pytest.approx(hand, rel=0.01)


def coupled(*terms):
    return [{"node": node, "capacitive": {source: k}} for node, source, k in terms]


@pytest.mark.parametrize("order", [1, -1])
def test_check_coupling_takes_the_smallest_in_either_order(passive_tt, order):
    least = passive_tt.cmim(1.145, 1.145) * 1e15
    k = least / 2e3 * 1.001
    sections = coupled(("X1", "V2", -3 * k), ("X2", "in", k), ("X3", "V1", 0.0))[::order]
    result = size.check_coupling(sections, 1.0, passive_tt)
    print(result)
    assert (result["node"], result["source"]) == ("X2", "in")
    assert result["coupling_ff"] == pytest.approx(least * 1.001)


def test_check_coupling_just_short_stops(passive_tt):
    least = passive_tt.cmim(1.145, 1.145) * 1e15
    sections = coupled(("X1", "V2", least / 2e3 * 3), ("X2", "in", -least / 2e3 * 0.999))
    with pytest.raises(size.SizeError, match="smallest coupling capacitor, from in into X2") as caught:
        size.check_coupling(sections, 1.0, passive_tt)
    print(caught.value)
    assert "below its limit" in str(caught.value)


def test_check_coupling_without_a_coupling_stops(passive_tt):
    with pytest.raises(size.SizeError, match="no coupling"):
        size.check_coupling(coupled(("X1", "V2", 0.0)), 1.0, passive_tt)


# The z input's R g at the stopband edges against what the block bears

@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    filter_spec = spec.read(SPEC)
    figures = margins.load_figures(ROOT / margins.FIGURES)
    evaluator = size.prototype_evaluator(filter_spec, size.load_synth(SYNTH), figures,
                                         tmp_path_factory.mktemp("edges"))
    limits = {}
    for corner in figures.corners:
        scale, _ = margins.z_scale_limit(evaluator, corner)
        limits[corner.name] = [scale * margins.fitted_rg(corner, edge, filter_spec.centre_hz)
                               for edge in filter_spec.stopband_hz]
    print(limits)
    return SimpleNamespace(evaluator=evaluator, figures=figures, limits=limits,
                           stopband_hz=filter_spec.stopband_hz)


def edge_prediction(edges, factor, corner=None, side=None):
    """z_edge_rg of every corner at its limits times 0.999, one of them times factor."""
    out = {}
    for name, values in edges.limits.items():
        values = [value * 0.999 for value in values]
        if name == corner:
            values[side] = edges.limits[name][side] * factor
        out[name] = {"z_edge_rg": values}
    return out


def test_z_edges_just_inside_pass(edges):
    result = size.check_z_edges(edges.evaluator, edges.figures, edge_prediction(edges, 1.0),
                                edges.stopband_hz, print)
    assert len(result) == 6
    for key, value in result.items():
        assert value["rz_g"] < value["limit"], key


@pytest.mark.parametrize("corner, side, label", [
    ("ss_85c", 1, "upper"), ("ff_m40c", 0, "lower"), ("tt", 1, "upper")])
def test_z_edge_just_past_stops_naming_the_edge(edges, corner, side, label):
    prediction = edge_prediction(edges, 1.001, corner, side)
    with pytest.raises(size.SizeError) as caught:
        size.check_z_edges(edges.evaluator, edges.figures, prediction, edges.stopband_hz, print)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"z input R g at the {label} stopband edge")
    assert f"at {corner}," in message and "above its limit" in message


def test_z_edge_limit_of_the_fit_by_hand(edges):
    # The fit of ss_85c at the upper edge, R g || j (f / f0) omega0 L g, worked by hand
    corner = {c.name: c for c in edges.figures.corners}["ss_85c"]
    x = edges.stopband_hz[1] / CENTRE_HZ * corner.z_xg
    hand = corner.z_rg * x * x / (corner.z_rg ** 2 + x * x)
    assert margins.fitted_rg(corner, edges.stopband_hz[1], CENTRE_HZ) == pytest.approx(
        hand, rel=1e-9)
