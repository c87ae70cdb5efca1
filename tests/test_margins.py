"""Prototype margin tests"""

import math
import os
import shutil
import subprocess
from dataclasses import replace
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from drylad import margins, spec, synth, window

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.read(ROOT / "specs/bpf400k.toml")
LIMITS = window.Limits(SPEC.centre_hz, SPEC.window.ripple_band_hz, SPEC.window.ripple_max_db,
                       SPEC.stopband_hz, SPEC.window.attenuation_min_db)
PHASES = SPEC.window.phase_deg
LEVEL = SPEC.level.internal_peak_v / SPEC.level.input_peak_v

# The first block prototype, which holds both rows only at nominal values
FIRST = window.Prototype("elliptic", 3, 0.2437, 45.312, 51875.0, 400e3)
TOLERANT = window.Prototype("elliptic", 3, 0.1, 47.5, 42500.0, 400e3)

CELL = margins.CellFigures(1.0, 0.0036, (
    margins.Corner("tt", 1.0, -0.017, 0.0416, 0.00546),
    margins.Corner("ss_85c", 1.0997, -0.078, 0.0537, 0.00835),
    margins.Corner("ff_m40c", 0.9004, 0.029, 0.0296, 0.00331)))


def candidates(tmp_path, cell=CELL, limits=LIMITS, tolerance=SPEC.tolerance, kind=margins.Candidates):
    return kind(partial(synth.sections_of, level=LEVEL, decomposition=SPEC.decomposition),
                "bpf400k", SPEC.centre_hz, SPEC.ideal.output_load_pf, cell, tolerance, limits,
                PHASES, tmp_path)


@pytest.fixture(scope="module")
def first(tmp_path_factory):
    """Worst case of the first block prototype."""
    made = candidates(tmp_path_factory.mktemp("first"))
    evaluator = made.evaluator(FIRST)
    return evaluator, margins.worst_case(evaluator, CELL, SPEC.tolerance, PHASES)


# Cell figures

def test_parallel_fit_against_hand_values():
    # R g 0.04 in parallel with omega0 L g 0.005 gives Z g = j0.005 * 0.04 / (0.04 + j0.005)
    impedance = 1j * 0.005 * 0.04 / (0.04 + 1j * 0.005)
    print(f"Z g {impedance:.6f}")
    assert impedance.real == pytest.approx(6.1538e-4, rel=1e-4)
    assert margins.parallel_fit(impedance, 400e3) == pytest.approx((0.04, 0.005), rel=1e-9)


@pytest.mark.parametrize("impedance", [0.001 - 0.005j, -0.001 + 0.005j, 0.0])
def test_parallel_fit_refuses_what_is_not_a_lossy_inductance(impedance):
    with pytest.raises((margins.MarginError, ZeroDivisionError)):
        margins.parallel_fit(impedance, 400e3)


def test_figures_file_round_trip(tmp_path):
    path = tmp_path / "figures.toml"
    path.write_text(margins.figures_text(CELL, "a test"))
    read = margins.load_figures(path)
    print(read)
    assert read.cu_pf == CELL.cu_pf and read.g_sigma == pytest.approx(CELL.g_sigma)
    assert [corner.name for corner in read.corners] == ["tt", "ss_85c", "ff_m40c"]
    assert read.corners[1].z_xg == pytest.approx(0.00835)


@pytest.mark.parametrize("old, new, fragment", [
    ("phase_deg = -0.078", "phase_deg = \"lag\"", "phase_deg"),
    ("z_rg = 0.0416", "z_rg = -0.0416", "z_rg"),
    ("z_rg = 0.0416\n", "", "z_rg"),
    ("g_sigma = 0.0036", "g_sigma = 0.0036\nspread = 1", None),
    ("cmim_scale = 1\n", "cmim_scale = 1\nextra = 2\n", "unknown fields"),
    ("[cell]", "[cells]", "cell"),
    ("cu_pf = 1", "cu_pf = [1", "unreadable"),
], ids=["phase_text", "rg_negative", "rg_missing", "extra_cell_field", "extra_corner_field",
        "cell_missing", "garbled"])
def test_figures_file_garbled(tmp_path, old, new, fragment):
    text = margins.figures_text(CELL, "a test")
    assert old in text
    path = tmp_path / "figures.toml"
    path.write_text(text.replace(old, new, 1))
    if fragment is None:
        # Fields of the cell table other than the two it needs are not read
        margins.load_figures(path)
        return
    with pytest.raises(margins.MarginError, match=fragment) as caught:
        margins.load_figures(path)
    print(caught.value)


def test_figures_file_missing(tmp_path):
    with pytest.raises(margins.MarginError, match="make figures"):
        margins.load_figures(tmp_path / "none.toml")


# The block read back

def test_ideal_block_gives_the_prototype(tmp_path):
    evaluator = candidates(tmp_path).evaluator(FIRST)
    ripple, attenuation = evaluator.figures(margins.Condition(None))
    expected = window.figures(FIRST, LIMITS, [0.0])
    print(f"netlist {ripple:.5f} dB, {attenuation:.4f} dB; prototype {expected[0][0]:.5f}, "
          f"{expected[1][0]:.4f}")
    assert ripple == pytest.approx(expected[0][0], abs=1e-4)
    assert attenuation == pytest.approx(expected[1][0], abs=1e-3)


def test_phase_conductance_matches_the_common_phase_model(tmp_path):
    """A conductance g phi across each cell output gives the ladder the phase of p = s exp(-j phi)."""
    evaluator = candidates(tmp_path).evaluator(FIRST)
    ideal_z = margins.Corner("ideal", 1.0, -0.1, 1e-7, 1e-7)
    ripple, attenuation = evaluator.figures(margins.Condition(ideal_z))
    expected = window.figures(FIRST, LIMITS, [0.0], phase_deg=-0.1)
    print(f"netlist {ripple:.4f} dB, {attenuation:.3f} dB; common phase {expected[0][0]:.4f}, "
          f"{expected[1][0]:.3f}")
    assert ripple == pytest.approx(expected[0][0], abs=2e-3)
    assert attenuation == pytest.approx(expected[1][0], abs=5e-3)


def test_fast_sweep_against_direct_solve(tmp_path):
    block = candidates(tmp_path).evaluator(FIRST).block
    condition = margins.Condition(CELL.corners[1], cmim=1.1, load=0.9, phase_deg=-0.1,
                                  coupling={"cx2_in": 0.05})
    static, dynamic, drive, out = margins._stamp(block.netlist(condition), block.cells)
    frequencies = np.geomspace(100e3, 2e6, 301)
    fast = margins._sweep(static, dynamic, drive, out, frequencies, 2 * math.pi * 400e3)
    direct = margins._direct(static, dynamic, drive, out, frequencies)
    error = np.max(np.abs(fast - direct) / np.abs(direct))
    print(f"largest relative difference {error:.3g}")
    assert error < 1e-8


@pytest.mark.parametrize("offset, direct", [(2e-6, True), (0.5e-6, False)])
def test_a_fast_sweep_off_its_check_falls_back_to_direct_solves(tmp_path, monkeypatch, offset,
                                                                 direct):
    block = candidates(tmp_path).evaluator(FIRST).block
    condition = margins.Condition(CELL.corners[0])
    frequencies = np.geomspace(300e3, 530e3, 51)
    exact = block.response(condition, frequencies)
    sweep = margins._sweep
    monkeypatch.setattr(margins, "_sweep", lambda *args: sweep(*args) * (1 + offset))
    got = block.response(condition, frequencies)
    print(f"offset {offset:g}: {block.direct_solves} direct sweeps")
    assert block.direct_solves == int(direct)
    assert got == pytest.approx(exact * (1 if direct else 1 + offset), rel=1e-9)


def test_padding_fills_every_z_input_to_the_largest(tmp_path):
    block = candidates(tmp_path).evaluator(FIRST).block
    coupling = {}
    for kind, label, nodes, value in block.elements:
        if kind == "c" and label[:-1] in block.coupling:
            coupling[nodes[1]] = coupling.get(nodes[1], 0.0) + value
    totals = {node: coupling[node] + block.padding[node] for node in coupling}
    print({node: f"{value * 1e12:.4f} pF" for node, value in totals.items()})
    assert len(totals) == 6
    assert min(block.padding.values()) == 0.0
    assert np.ptp(list(totals.values())) < 1e-18
    # The largest z node, X2's, carries 0.530 Cu of coupling per side at 1 pF
    assert block.z_total == pytest.approx(0.530e-12, rel=2e-3)


# Perturbed block against ngspice

def test_perturbed_block_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    made = candidates(tmp_path)
    block = made.evaluator(FIRST).block
    condition = margins.Condition(CELL.corners[1], cmim=1.1, load=0.9, phase_deg=-0.1,
                                  coupling={"cx2_in": 0.1, "cx1_v1": -0.02})
    (tmp_path / "block.spice").write_text(block.spice(condition, "bpf400k under one condition"))
    deck = f"""* perturbed block AC
.include block.spice
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
Xblock inp inn outp outn {block.name()}
.options rshunt=1e15
.control
set num_threads=1
set wr_singlescale
ac lin 3 {SPEC.stopband_hz[0]:g} {SPEC.stopband_hz[1]:g}
wrdata ac.txt v(outp,outn)
quit
.endc
.end
"""
    (tmp_path / "ac.sp").write_text(deck)
    print("running ngspice on the perturbed block", flush=True)
    run = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = np.loadtxt(tmp_path / "ac.txt", ndmin=2)
    assert rows.shape == (3, 3)
    ngspice_db = 20 * np.log10(np.abs(rows[:, 1] + 1j * rows[:, 2]))
    ours_db = 20 * np.log10(np.abs(block.response(condition, rows[:, 0])))
    for frequency, theirs, ours in zip(rows[:, 0], ngspice_db, ours_db):
        print(f"{frequency / 1e3:.2f} kHz: ngspice {theirs:.4f} dB, drylad {ours:.4f} dB")
    assert ours_db == pytest.approx(ngspice_db, abs=0.05)

    # The perturbation must show, or the comparison proves nothing
    plain = 20 * np.log10(np.abs(block.response(margins.Condition(None), rows[:, 0])))
    assert np.max(np.abs(plain - ours_db)) > 0.5


# Worst case under the tolerances

def test_first_prototype_fails_under_tolerance(first):
    evaluator, result = first
    for line in margins.describe(dict(result, **{"yield": {}}), LIMITS):
        print(line)
    assert result["nominal"]["attenuation_db"] == pytest.approx(45.312, abs=0.01)
    assert not result["holds"]
    assert result["attenuation_db"] < LIMITS.attenuation_min_db
    assert result["attenuation"]["capacitor"] == "cx2_in"


@pytest.mark.parametrize("figure", ["ripple", "attenuation"])
def test_worst_case_just_inside_and_just_past_each_limit(first, tmp_path, figure):
    _, result = first
    worst = result["ripple_db"] if figure == "ripple" else result["attenuation_db"]
    other = {"ripple_max_db": result["ripple_db"] + 1.0,
             "attenuation_min_db": result["attenuation_db"] - 1.0}
    key = "ripple_max_db" if figure == "ripple" else "attenuation_min_db"
    sign = 1 if figure == "ripple" else -1
    for offset, holds in ((1e-3, True), (-1e-3, False)):
        limits = replace(LIMITS, **dict(other, **{key: worst + sign * offset}))
        evaluator = candidates(tmp_path, limits=limits).evaluator(FIRST)
        check = margins.worst_case(evaluator, CELL, SPEC.tolerance, PHASES)
        print(f"{key} {getattr(limits, key):.4f}: holds {check['holds']}")
        assert check["holds"] is holds


def test_worst_case_does_not_depend_on_the_order_of_corners(first, tmp_path):
    _, result = first
    turned = replace(CELL, corners=tuple(reversed(CELL.corners)))
    evaluator = candidates(tmp_path, cell=turned).evaluator(FIRST)
    again = margins.worst_case(evaluator, turned, SPEC.tolerance, tuple(reversed(PHASES)))
    for figure in ("ripple", "attenuation"):
        print(figure, result[figure]["corner"], again[figure]["corner"])
        assert again[figure]["value"] == pytest.approx(result[figure]["value"], abs=1e-9)
        assert again[figure]["corner"] == result[figure]["corner"]


def test_search_refuses_a_prototype_that_holds_only_at_nominal(tmp_path):
    assert window._passes(FIRST, LIMITS, [0.0], FIRST.zpk, "both", (PHASES[0], 0.0, PHASES[1]))[0]
    with pytest.raises(margins.MarginError, match="under tolerance"):
        margins.search(LIMITS, (PHASES[0], 0.0, PHASES[1]), candidates(tmp_path), 40e3,
                       grid=[(FIRST.ripple_db, FIRST.stopband_db, FIRST.bandwidth_hz)],
                       refine=False, progress=print)


def test_search_takes_the_better_yield_in_either_order(tmp_path):
    points = [(FIRST.ripple_db, FIRST.stopband_db, FIRST.bandwidth_hz),
              (TOLERANT.ripple_db, TOLERANT.stopband_db, TOLERANT.bandwidth_hz)]
    for grid in (points, points[::-1]):
        best, tried = margins.search(LIMITS, (PHASES[0], 0.0, PHASES[1]), candidates(tmp_path), 40e3,
                                     grid=grid, refine=False, progress=print)
        assert best == TOLERANT and tried == 2


# Yield

def test_draw_is_the_same_on_every_run(tmp_path):
    evaluator = candidates(tmp_path).evaluator(TOLERANT)
    few = replace(SPEC.tolerance, yield_samples=40)
    first, second = (margins.draw(evaluator, CELL, few) for _ in range(2))
    print(first)
    assert first == second


def test_draw_without_spread_is_the_corner_itself(tmp_path):
    """With no spread every sample is the corner's own block, so the share is all or none."""
    evaluator = candidates(tmp_path).evaluator(TOLERANT)
    few = replace(SPEC.tolerance, yield_samples=5)
    still = replace(CELL, g_sigma=1e-12)
    result = margins.draw(evaluator, still, few)
    for corner in CELL.corners:
        ripple, attenuation = evaluator.figures(margins.Condition(corner))
        print(corner.name, result[corner.name], ripple, attenuation)
        assert result[corner.name]["ripple_worst_db"] == pytest.approx(ripple, abs=1e-9)
        assert result[corner.name]["stopband_least_db"] == pytest.approx(attenuation, abs=1e-9)
        assert result[corner.name]["yield"] == (1.0 if ripple <= 0.5 and attenuation >= 45 else 0.0)


def test_draw_falls_as_the_spread_grows(tmp_path):
    evaluator = candidates(tmp_path).evaluator(FIRST)
    few = replace(SPEC.tolerance, yield_samples=100)
    small = margins.draw(evaluator, replace(CELL, g_sigma=0.001), few)
    large = margins.draw(evaluator, replace(CELL, g_sigma=0.01), few)
    print({name: (small[name]["yield"], large[name]["yield"]) for name in small})
    assert all(large[name]["yield"] < small[name]["yield"] for name in small)


def test_worst_signs_against_every_combination(tmp_path):
    """The signs taken from each pair's own effect against all 2^N sign patterns, at the
    tolerant prototype's worst stopband and ripple conditions."""
    from itertools import product as every

    made = candidates(tmp_path)
    evaluator = made.evaluator(TOLERANT)
    result = margins.worst_case(evaluator, CELL, SPEC.tolerance, PHASES)
    spans = evaluator.block.coupling_tolerance(SPEC.tolerance)
    corners = {corner.name: corner for corner in CELL.corners}
    for figure in ("ripple", "attenuation"):
        case = result[figure]
        base = margins.Condition(corners[case["corner"]], cmim=case["cmim"], load=case["load"],
                                 phase_deg=case["phase_deg"])
        worst = None
        for signs in every((-1, 1), repeat=len(spans)):
            coupling = {pair: sign * spans[pair] for pair, sign in zip(spans, signs)}
            ripple, stop = evaluator.figures(replace(base, coupling=coupling), False)
            value = ripple if figure == "ripple" else -stop
            worst = value if worst is None else max(worst, value)
        print(f"{figure}: signs from each effect {case['value']:.4f}, every pattern {worst:.4f}")
        assert case["value"] == pytest.approx(worst, abs=0.01)


def test_centre_window_against_the_prototype_window(tmp_path):
    """With no tolerance and near-ideal z inputs the window under tolerance is the
    prototype's own window over the phases of the two worst cases."""
    still = replace(SPEC.tolerance, coupling_rel=0.0, coupling_abs_ff=0.0, load_rel=0.0,
                    cmim_rel=0.0)
    ideal_cell = replace(CELL, corners=(margins.Corner("ideal", 1.0, 0.0, 1e-5, 1e-5),))
    evaluator = candidates(tmp_path, cell=ideal_cell, tolerance=still).evaluator(TOLERANT)
    result = margins.worst_case(evaluator, ideal_cell, still, PHASES)
    ours = margins.centre_window(evaluator, ideal_cell, result)
    phases = sorted({result["ripple"]["phase_deg"], result["attenuation"]["phase_deg"]})
    theirs = window.window(TOLERANT, LIMITS, phases=tuple(phases))
    print(f"phases {phases}: netlist {ours[0]:+.4%} to {ours[1]:+.4%}, prototype "
          f"{theirs[0]:+.4%} to {theirs[1]:+.4%}")
    assert ours == pytest.approx(theirs, abs=2e-5)


# The z input's factor that the block bears

def test_fitted_rg_against_hand_values():
    # R g 0.04 || omega0 L g 0.005: at twice the centre omega L g is 0.01, and
    # Re(Z g) = 0.04 * 0.01^2 / (0.04^2 + 0.01^2) = 2.3529e-3, four times the 6.1538e-4 at
    # the centre less the R's share
    corner = margins.Corner("tt", 1.0, 0.0, 0.04, 0.005)
    assert margins.fitted_rg(corner, 400e3, 400e3) == pytest.approx(6.1538e-4, rel=1e-4)
    assert margins.fitted_rg(corner, 800e3, 400e3) == pytest.approx(2.3529e-3, rel=1e-4)
    assert margins.fitted_rg(corner, 1.6e6, 800e3) == pytest.approx(2.3529e-3, rel=1e-4)


def test_z_scale_scales_both_elements_of_the_z_input(tmp_path):
    block = candidates(tmp_path).evaluator(TOLERANT).block
    corner = CELL.corners[1]
    plain = {label: value for kind, label, _, value in block.netlist(margins.Condition(corner))
             if kind in "rl" and label.startswith(("rz.", "lz."))}
    scaled = {label: value for kind, label, _, value
              in block.netlist(margins.Condition(corner, z_scale=2.5))
              if kind in "rl" and label.startswith(("rz.", "lz."))}
    assert plain and set(plain) == set(scaled)
    for label, value in plain.items():
        assert scaled[label] == pytest.approx(2.5 * value, rel=1e-12)


@pytest.fixture(scope="module")
def z_limit(tmp_path_factory):
    evaluator = candidates(tmp_path_factory.mktemp("zlimit")).evaluator(TOLERANT)
    corner = CELL.corners[1]
    scale, row = margins.z_scale_limit(evaluator, corner)
    print(f"the block bears {scale:.4f} times the ss_85c z input, then the {row} row misses")
    return evaluator, corner, scale, row


def test_z_scale_limit_just_past(z_limit):
    evaluator, corner, scale, row = z_limit
    limits = evaluator.limits
    assert 1.0 < scale < 16.0 and row in ("ripple", "stopband")
    ripple, stop = evaluator.figures(margins.Condition(corner, z_scale=scale))
    assert ripple <= limits.ripple_max_db and stop >= limits.attenuation_min_db
    ripple, stop = evaluator.figures(margins.Condition(corner, z_scale=scale * 1.001))
    assert ripple > limits.ripple_max_db or stop < limits.attenuation_min_db


def test_z_scale_limit_at_its_ends(z_limit):
    evaluator, corner, scale, _ = z_limit
    # A corner whose z input is already far past the limit bears nothing from 1/16 up
    heavy = replace(corner, z_rg=corner.z_rg * scale * 20, z_xg=corner.z_xg * scale * 20)
    assert margins.z_scale_limit(evaluator, heavy)[0] == 0.0
    # One far below it bears the top of the scan
    light = replace(corner, z_rg=corner.z_rg * scale / 20, z_xg=corner.z_xg * scale / 20)
    assert margins.z_scale_limit(evaluator, light) == (16.0, None)


# Search on worker processes

# Stand-in scores peak here, off every step of the pattern search
PEAK = (0.1137, 48.3, 44170.0)
SEARCH_PHASES = (PHASES[0], 0.0, PHASES[1])
SMALL_GRID = [(ripple, stopband, bandwidth) for ripple in (0.1, 0.15) for stopband in (47.5, 50.0)
              for bandwidth in (42500.0, 45000.0)]


class Bowl(margins.Candidates):
    """Scores that rise towards PEAK, without a netlist; every prototype it scores is
    logged in its run folder, and one listed in trap.txt of that folder or the one above
    raises, or ends its process for a line that starts with exit."""

    def measure(self, prototype):
        key = f"{prototype.ripple_db!r} {prototype.stopband_db!r} {prototype.bandwidth_hz!r}"
        with open(self.folder / f"scored.{os.getpid()}.txt", "a") as log:
            log.write(key + "\n")
        for trap in (self.folder / "trap.txt", self.folder.parent / "trap.txt"):
            if trap.is_file():
                for line in trap.read_text().splitlines():
                    if line == f"exit {key}":
                        os._exit(3)
                    if line == key:
                        raise ZeroDivisionError(f"trapped {key}")
        distance = ((prototype.ripple_db - PEAK[0]) / 0.05) ** 2 \
            + ((prototype.stopband_db - PEAK[1]) / 2.5) ** 2 \
            + ((prototype.bandwidth_hz - PEAK[2]) / 2500) ** 2
        holds = distance < 4
        threads = {name: os.environ.get(name) for name in margins.THREAD_VARIABLES}
        return {"score": (holds, 1.0 if holds else 0.0, 0.01 / (1 + distance), 0.1),
                "threads": threads,
                "pid": os.getpid()}, 2


class Level(Bowl):
    """Every prototype scores the same, the smaller ones after a delay so that they come
    back last from the workers."""

    def measure(self, prototype):
        import time
        time.sleep(0.5 if prototype.ripple_db < 0.12 else 0.0)
        result, count = super().measure(prototype)
        result["score"] = (True, 1.0, 0.005, 0.1)
        return result, count


def bowl_search(folder, workers, grid=SMALL_GRID, kind=Bowl, refine=True, most=400):
    made = candidates(folder, kind=kind)
    best, tried = margins.search(LIMITS, SEARCH_PHASES, made, 40e3, grid=grid, refine=refine,
                                 most=most, workers=workers, progress=print)
    return made, best, tried


def scored_on_workers(folder):
    return {line for path in folder.glob("worker*/scored.*.txt")
            for line in path.read_text().splitlines()}


def key_of(prototype):
    return f"{prototype.ripple_db!r} {prototype.stopband_db!r} {prototype.bandwidth_hz!r}"


def test_parallel_search_gives_the_walk_of_one_process(tmp_path):
    alone, best, tried = bowl_search(tmp_path / "one", 1)
    shared, best_shared, tried_shared = bowl_search(tmp_path / "four", 4)
    ahead = scored_on_workers(tmp_path / "four") - {key_of(item) for item in shared.seen}
    print(f"one process: {tried} prototypes, {alone.evaluations} evaluations, best {best}")
    print(f"four: {tried_shared} prototypes, {len(ahead)} more scored ahead and not counted")
    assert (best_shared, tried_shared, shared.evaluations) == (best, tried, alone.evaluations)
    assert list(shared.seen) == list(alone.seen)
    assert [result["score"] for result in shared.seen.values()] == \
        [result["score"] for result in alone.seen.values()]
    assert tried > len(SMALL_GRID) + 26
    assert not list((tmp_path / "one").glob("worker*"))

    # Every prototype is scored on a worker, each worker in its own run folder
    assert {result["pid"] for result in shared.seen.values()} - {os.getpid()}
    assert os.getpid() not in {result["pid"] for result in shared.seen.values()}
    assert 1 < len(list((tmp_path / "four").glob("worker*"))) <= 4


def test_parallel_search_matches_one_process_on_a_small_grid(tmp_path):
    """Real scores of four grid points, on one process and on four."""
    grid = [point for point in SMALL_GRID if point[1] == 47.5]
    runs = []
    for workers in (1, 4):
        made = candidates(tmp_path / str(workers))
        best, tried = margins.search(LIMITS, SEARCH_PHASES, made, 40e3, grid=grid, refine=False,
                                     workers=workers, progress=print)
        runs.append((best, tried, made.evaluations, made.seen))
    print(f"best {runs[0][0]}, {runs[0][1]} prototypes, {runs[0][2]} evaluations")
    assert runs[0][1] == 4
    assert runs[1] == runs[0]
    assert (tmp_path / "4/worker0/bpf400k_candidate.spice").is_file()


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("workers", [1, 2])
def test_a_tie_goes_to_the_smaller_prototype_in_either_order(tmp_path, order, workers):
    grid = [(0.15, 47.5, 42500.0), (0.1, 47.5, 45000.0)][::order]
    made, best, tried = bowl_search(tmp_path, workers, grid=grid, kind=Level, refine=False)
    print(f"order {order}, {workers} workers: {best}")
    assert (best.ripple_db, best.bandwidth_hz) == (0.1, 45000.0) and tried == 2


@pytest.mark.parametrize("order", [1, -1])
def test_better_takes_the_higher_score_in_either_order(order):
    low, high = (True, 0.99, 0.005, 0.1), (True, 1.0, 0.004, 0.05)
    small, large = TOLERANT, replace(TOLERANT, ripple_db=0.2)
    (first, first_score), (second, second_score) = [(small, low), (large, high)][::order]
    best, best_score = None, None
    for prototype, score in ((first, first_score), (second, second_score)):
        if margins.better(score, prototype, best_score, best):
            best, best_score = prototype, score
    assert best == large


@pytest.mark.parametrize("workers", [1, 2])
def test_a_failing_prototype_stops_the_search(tmp_path, workers):
    (tmp_path / "trap.txt").write_text("0.15 47.5 42500.0\n")
    with pytest.raises((margins.MarginError, ZeroDivisionError), match="trapped") as caught:
        bowl_search(tmp_path, workers, refine=False)
    print(caught.value)
    if workers > 1:
        assert caught.type is margins.MarginError
        assert "scoring 0.15 dB, 47.5 dB, 42.5 kHz on a worker failed: ZeroDivisionError" \
            in str(caught.value)


def test_a_worker_that_dies_stops_the_search(tmp_path):
    (tmp_path / "trap.txt").write_text("exit 0.15 47.5 42500.0\n")
    with pytest.raises(margins.MarginError, match="a scoring worker stopped") as caught:
        bowl_search(tmp_path, 2, refine=False)
    print(caught.value)


def test_a_failure_the_walk_never_asks_for_leaves_the_search_alone(tmp_path):
    """One process never scores a prototype that the workers scored ahead and the walk then
    passed by, so its failure must not stop the search either."""
    alone, best, tried = bowl_search(tmp_path / "one", 1)
    bowl_search(tmp_path / "first", 4)
    passed = sorted(scored_on_workers(tmp_path / "first") - {key_of(item) for item in alone.seen})
    assert passed
    print(f"{len(passed)} prototypes scored ahead and passed by, trapping {passed[0]}")
    (tmp_path / "again").mkdir()
    (tmp_path / "again/trap.txt").write_text(passed[0] + "\n")
    again, best_again, tried_again = bowl_search(tmp_path / "again", 4)
    assert (best_again, tried_again) == (best, tried)
    assert list(again.seen) == list(alone.seen)


@pytest.mark.parametrize("workers", [1, 2])
@pytest.mark.parametrize("most, fails", [(4, False), (3, True)])
def test_search_limit_just_past(tmp_path, workers, most, fails):
    grid = [point for point in SMALL_GRID if point[1] == 47.5]
    if fails:
        with pytest.raises(margins.MarginError, match="scored 3 prototypes without settling"):
            bowl_search(tmp_path, workers, grid=grid, refine=False, most=most)
        return
    made, best, tried = bowl_search(tmp_path, workers, grid=grid, refine=False, most=most)
    assert tried == 4 and made.evaluations == 8


def test_workers_run_on_one_thread(tmp_path, monkeypatch):
    for name in margins.THREAD_VARIABLES:
        monkeypatch.setenv(name, "3")
    made, _, _ = bowl_search(tmp_path, 2, grid=SMALL_GRID[:2], refine=False)
    for result in made.seen.values():
        print(result["pid"], result["threads"])
        assert result["threads"] == {name: "1" for name in margins.THREAD_VARIABLES}
    assert all(os.environ[name] == "3" for name in margins.THREAD_VARIABLES)


@pytest.mark.parametrize("workers", [0, 5, 2.0, None])
def test_search_refuses_a_worker_count_outside_one_to_four(tmp_path, workers):
    with pytest.raises(margins.MarginError, match="1 to 4 worker processes") as caught:
        bowl_search(tmp_path, workers, grid=SMALL_GRID[:1], refine=False)
    print(caught.value)


def test_workers_need_a_plain_sections_function(tmp_path):
    made = margins.Candidates(lambda prototype: synth.sections_of(prototype, LEVEL,
                                                                  SPEC.decomposition),
                              "bpf400k", SPEC.centre_hz, SPEC.ideal.output_load_pf, CELL,
                              SPEC.tolerance, LIMITS, PHASES, tmp_path)
    with pytest.raises(margins.MarginError, match="cannot send its candidates") as caught:
        margins.search(LIMITS, SEARCH_PHASES, made, 40e3, grid=SMALL_GRID[:1], refine=False,
                       workers=2)
    print(caught.value)
