"""Sizing rerun on bpf400k scaled to other centres"""

import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from drylad import cli, margins, size, spec, synth, window

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "specs/bpf400k.toml"
CASES = ROOT / "tests/cases/scaled"
TABLES = ROOT / "build/gmid"
FIGURES = ROOT / margins.FIGURES
WIRING = ROOT / "cells/gm_fc.wiring.toml"

# The synthesis and the sizing of bpf400k that make built
BASE_SYNTH = ROOT / "build/synth/bpf400k.json"
BASE_SIZE = ROOT / "build/size/bpf400k.json"

FACTORS = {"bp100k": 0.25, "bp200k": 0.5, "bp700k": 1.75, "bp1m": 2.5}
FREQUENCIES = (("filter", "centre_hz"), ("filter", "bandwidth_hz"), ("filter", "stopband_hz"),
               ("window", "ripple_band_hz"), ("tuning", "span_hz"))


def case(name):
    return CASES / f"{name}.toml"


# The cases are bpf400k with every frequency scaled alike

@pytest.mark.parametrize("name", sorted(FACTORS))
def test_case_is_bpf400k_with_every_frequency_scaled(name):
    base = tomllib.loads(BASE.read_text())
    scaled = tomllib.loads(case(name).read_text())
    factor = FACTORS[name]
    for table, key in FREQUENCIES:
        expected = np.array(base[table].pop(key), dtype=float) * factor
        got = np.array(scaled[table].pop(key), dtype=float)
        print(f"{name}: {table}.{key} {got} against {expected}")
        assert got == pytest.approx(expected, rel=1e-12)
    assert scaled["filter"].pop("name") == name
    base["filter"].pop("name")
    assert scaled == base


# The search's grid and steps are relative to the band

def test_coarse_grid_is_relative_to_the_band():
    base = list(window.coarse_grid(40e3))
    assert len(base) == 9 * 5 * 9
    for factor in FACTORS.values():
        scaled = list(window.coarse_grid(40e3 * factor))
        assert [point[:2] for point in scaled] == [point[:2] for point in base]
        assert [point[2] / factor for point in scaled] == pytest.approx(
            [point[2] for point in base], rel=1e-12)


def test_pattern_search_moves_relative_to_the_band():
    def walk(bandwidth):
        seen = []

        def evaluate(point):
            ripple, stop, band = point
            seen.append((ripple, stop, band / bandwidth))
            score = -((ripple - 0.11) ** 2) - ((stop - 47.0) / 10) ** 2 \
                - (band / bandwidth - 1.113) ** 2
            return score, window.Prototype("elliptic", 3, ripple, stop, band, bandwidth * 10)

        start = window.Prototype("elliptic", 3, 0.1, 47.5, bandwidth * 1.0625, bandwidth * 10)
        best, _ = window.pattern_search(start, -1.0, evaluate, bandwidth)
        return best.bandwidth_hz / bandwidth, seen

    base, base_seen = walk(40e3)
    for factor in (0.25, 2.5):
        ratio, seen = walk(40e3 * factor)
        assert ratio == pytest.approx(base, rel=1e-12)
        assert np.array(seen) == pytest.approx(np.array(base_seen), rel=1e-12)


@pytest.mark.parametrize("value, expected", [
    (44531.25, 44531.2), (11132.8125, 11132.8), (111328.125, 111328.0), (77929.6875, 77929.7)])
def test_bandwidth_keeps_six_significant_figures(value, expected):
    assert window.significant(value) == expected


def limits_of(filter_spec):
    return window.Limits(filter_spec.centre_hz, filter_spec.window.ripple_band_hz,
                         filter_spec.window.ripple_max_db, filter_spec.stopband_hz,
                         filter_spec.window.attenuation_min_db)


def test_tolerant_search_gives_one_relative_prototype_at_every_centre(tmp_path):
    """Four points of the coarse grid scored under tolerance at each centre."""
    picked = {}
    for name in ("bpf400k", *sorted(FACTORS)):
        filter_spec = spec.read(BASE if name == "bpf400k" else case(name))
        band = filter_spec.bandwidth_hz
        grid = [point for point in window.coarse_grid(band)
                if point[0] in (0.1, 0.15000000000000002) and point[1] == 47.5
                and point[2] / band in (1.0625, 1.125)]
        assert len(grid) == 4
        level = filter_spec.level.internal_peak_v / filter_spec.level.input_peak_v
        candidates = margins.Candidates(
            lambda prototype, s=filter_spec: synth.sections_of(prototype, level, s.decomposition),
            name, filter_spec.centre_hz, filter_spec.ideal.output_load_pf,
            margins.load_figures(FIGURES), filter_spec.tolerance, limits_of(filter_spec),
            filter_spec.window.phase_deg, tmp_path / name)
        phases = (filter_spec.window.phase_deg[0], 0.0, filter_spec.window.phase_deg[1])
        best, _ = margins.search(limits_of(filter_spec), phases, candidates, band, grid=grid,
                                 refine=False)
        score = candidates.score(best)
        picked[name] = (best.ripple_db, best.stopband_db, best.bandwidth_hz / best.centre_hz,
                        score)
        print(f"{name}: {best.ripple_db} dB, {best.stopband_db} dB, band "
              f"{best.bandwidth_hz / best.centre_hz:.6f} of the centre, score {score}")
    base = picked.pop("bpf400k")
    for name, value in picked.items():
        assert value[:2] == base[:2], name
        assert value[2] == pytest.approx(base[2], rel=1e-5), name
        assert value[3][:2] == base[3][:2], name
        assert value[3][2:] == pytest.approx(base[3][2:], abs=1e-4), name


# Full reruns

def quick_synth(name, folder, monkeypatch):
    """The synthesis of a case with the search replaced by bpf400k's block prototype, scaled."""
    data = json.loads(BASE_SYNTH.read_text())["block"]["prototype"]
    factor = FACTORS[name]
    chosen = window.Prototype(data["approximation"], data["order"], data["ripple_db"],
                              data["stopband_db"], window.significant(data["bandwidth_hz"] * factor),
                              data["centre_hz"] * factor)
    with monkeypatch.context() as patch:
        patch.setattr(synth, "choose", lambda *args: (chosen, 1))
        synth.run(case(name), folder, say=lambda text: None, figures=FIGURES)
    return folder / "synth" / f"{name}.json"


def sizing(name, synth_path, folder):
    lines = []
    result = size.run(case(name), synth_path, TABLES, sizes_path=folder / "gm_fc.sizes.toml",
                      build=folder, say=lines.append, wiring_path=WIRING)
    print("\n".join(line for line in lines if line.startswith(("chosen", "scaling", "yield"))))
    return result


@pytest.fixture(scope="module")
def full_100k(tmp_path_factory):
    """The whole synthesis and sizing of bp100k."""
    folder = tmp_path_factory.mktemp("bp100k")
    synth.run(case("bp100k"), folder, say=lambda text: None, figures=FIGURES)
    path = folder / "synth/bp100k.json"
    return json.loads(path.read_text()), sizing("bp100k", path, folder / "sized")


def test_full_synthesis_gives_the_bpf400k_prototype_in_relative_terms(full_100k):
    base = json.loads(BASE_SYNTH.read_text())["block"]
    block = full_100k[0]["block"]
    for key in ("approximation", "order", "ripple_db", "stopband_db"):
        assert block["prototype"][key] == base["prototype"][key], key
    relative = [data["prototype"]["bandwidth_hz"] / data["prototype"]["centre_hz"]
                for data in (block, base)]
    print(f"band over centre {relative[0]:.7f} at 100 kHz, {relative[1]:.7f} at 400 kHz")
    assert relative[0] == pytest.approx(relative[1], rel=1e-5)
    for key in ("window", "window_over_phases", "phase_window_deg"):
        assert block["window"][key] == pytest.approx(base["window"][key], abs=1e-4), key
    assert block["margins"]["centre_window"] == pytest.approx(base["margins"]["centre_window"],
                                                              abs=1e-4)


@pytest.fixture(scope="module")
def scaled_sizes(full_100k, tmp_path_factory):
    """Sizing at 100 kHz (whole synthesis), 200 and 700 kHz (bpf400k's prototype) and 400 kHz
    (make)."""
    monkeypatch = pytest.MonkeyPatch()
    out = {100e3: full_100k[1], 400e3: json.loads(BASE_SIZE.read_text())}
    try:
        for name, centre in (("bp200k", 200e3), ("bp700k", 700e3)):
            folder = tmp_path_factory.mktemp(name)
            path = quick_synth(name, folder, monkeypatch)
            out[centre] = sizing(name, path, folder / "sized")
    finally:
        monkeypatch.undo()
    return out


def test_sizing_follows_the_centre(scaled_sizes):
    rows = []
    print(f"{'centre kHz':>10} {'Cu pF':>6} {'g uS':>6} {'Cu f0 pF MHz':>12} {'tail tt uA':>10} "
          f"{'filter tt uA':>12} {'filter ss uA':>12} {'phase spread':>12}")
    for centre, result in sorted(scaled_sizes.items()):
        chosen = result["chosen"]
        rows.append((centre, chosen["cu_pf"], chosen["g_us"]))
        print(f"{centre / 1e3:10g} {chosen['cu_pf']:6g} {chosen['g_us']:6.3f} "
              f"{chosen['cu_pf'] * centre / 1e6:12.3g} {chosen['tails']['tt']:10.3f} "
              f"{chosen['filter_ua_tt']:12.2f} {chosen['filter_ua_ss_85c']:12.2f} "
              f"{chosen['spread_deg']:12.3f}")
        assert chosen["g_us"] == pytest.approx(2 * math.pi * centre * chosen["cu_pf"] * 1e-6,
                                               rel=1e-12)
        assert chosen["filter_ua_ss_85c"] <= 38.0
        for bottom, top in result["spans_hz"].values():
            assert bottom <= 0.75 * centre and top >= 1.325 * centre

    # The phase spread that limits Cu grows with the centre, so a lower centre carries at
    # least the g of a higher one and Cu falls faster than 1 / f0
    for (low, cu_low, g_low), (high, cu_high, g_high) in zip(rows, rows[1:]):
        assert cu_low > cu_high * high / low * 0.999
        assert g_low >= g_high * 0.999


# Specifications that the hv devices cannot serve

def refused(name, synth_path, folder, capsys):
    sizes = folder / "gm_fc.sizes.toml"
    build = folder / "sized"
    code = cli.main(["size", str(case(name)), "--synth", str(synth_path), "--tables",
                     str(TABLES), "--build", str(build), "--sizes", str(sizes)])
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 1
    assert error.startswith("drylad size:") and error.count("\n") == 1
    assert "Traceback" not in error
    assert not build.exists() and not sizes.exists()
    return error


def test_1m_refused_by_its_smallest_coupling(tmp_path, monkeypatch, capsys):
    path = quick_synth("bp1m", tmp_path / "synth", monkeypatch)
    error = refused("bp1m", path, tmp_path, capsys)
    assert "smallest coupling capacitor, from in into X2" in error
    assert "is below its limit of 2.15" in error
