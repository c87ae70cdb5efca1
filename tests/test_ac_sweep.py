"""The ac bench against the dense sweep it replaced"""

import shutil
from pathlib import Path

import pytest

import size_draw

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bpf400k.toml"
CORNERS = ("tt", "ss_85c", "ff_m40c")
CORES = 3

# The same figures within these, and the same pass or fail of the ripple
HELD = {"f0_hz": 10.0, "fres_hz": 10.0, "ripple_db": 0.002, "stopband_db": 0.02}


def run_deck(tmp_path, name, deck=None):
    project = size_draw.copy_project(ROOT, tmp_path / name, built=("build/size", "build/gds"))
    if deck is not None:
        shutil.copy(deck, project / "benches/ac.sp")
    print(f"ac sweep: {name}: signoff sim ac at {','.join(CORNERS)}, extracted cells", flush=True)
    run = size_draw.run_benches(project, tmp_path / f"{name}_out", ("ac",), CORNERS, CORES,
                                CONFIG, schematic=False)
    print(f"ac sweep: {name}: {run.wall_s:.1f} s wall, {run.cpu_s:.1f} s CPU", flush=True)
    logs = {"ac": size_draw.bench_logs(project / CONFIG)["ac"]}
    figures = size_draw.read_figures(run.stdout, run.out, logs, CORNERS)
    return {corner: {key: values[-1] for key, values in figures[("ac", corner)].items()}
            for corner in CORNERS}


def test_bench_reads_the_figures_of_the_dense_sweep(tmp_path):
    new = run_deck(tmp_path, "bench")
    dense = run_deck(tmp_path, "dense", ROOT / "tests/cases/ac_dense.sp")
    misses = []
    for corner in CORNERS:
        for name, held in HELD.items():
            change = new[corner][name] - dense[corner][name]
            print(f"{corner}: {name} {new[corner][name]:.6f} against {dense[corner][name]:.6f} "
                  f"dense, {change:+.6f} (within {held:g})")
            if abs(change) > held:
                misses.append(f"{name} at {corner} by {change:+.6g}")
        print(f"{corner}: ripple_pass {new[corner]['ripple_pass']:g} against "
              f"{dense[corner]['ripple_pass']:g}, {new[corner]['op_count']:g} analyses against "
              f"{dense[corner]['op_count']:g}")
        if new[corner]["ripple_pass"] != dense[corner]["ripple_pass"]:
            misses.append(f"ripple_pass at {corner}")
    assert not misses, "; ".join(misses)
