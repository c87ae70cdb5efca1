"""Size mutants of gm_fc against the benches"""

from pathlib import Path

import pytest

import size_draw
from size_draw import BenchOutputError, MutantMissed, Row

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bpf400k.toml"
CELL = "cells/gm_fc.spice"
BENCHES = ("gm", "loops", "ac")
CORNERS = ("tt", "ss_85c", "ff_m40c")
CORES = 3

# Figures printed beside the verdicts of every corner
WATCHED = (("ac", "idd_ua"), ("gm", "idd_err_pct"), ("loops", "pm_cmfb_deg"))


def run_tree(tmp_path, name, project):
    print(f"size draw: {name}: signoff sim {' '.join(BENCHES)} at {','.join(CORNERS)} "
          f"on the schematic, {CORES} cores", flush=True)
    run = size_draw.run_benches(project, tmp_path / f"{name}_out", BENCHES, CORNERS, CORES, CONFIG)
    print(f"size draw: {name}: {run.wall_s:.1f} s wall, {run.cpu_s:.1f} s CPU", flush=True)
    figures = size_draw.read_figures(run.stdout, run.out, size_draw.bench_logs(project / CONFIG),
                                     CORNERS)
    return run, figures


def report(verdicts, clean, mutant):
    for verdict in verdicts:
        print(f"{verdict.row.name} at {verdict.corner}: mutant {size_draw.values_text(verdict.mutant)}"
              f", clean {size_draw.values_text(verdict.clean)} ({verdict.row.limit()}): "
              f"{verdict.status}")
    for corner in CORNERS:
        watched = ", ".join(
            f"{bench}.{name} {size_draw.values_text(mutant[(bench, corner)][name])} against "
            f"{size_draw.values_text(clean[(bench, corner)][name])}" for bench, name in WATCHED)
        print(f"{corner}: {watched}")
    for (bench, corner), name, before, after, change in size_draw.moved(clean, mutant):
        moved = "printed by one tree only" if change is None else f"{100 * change:+.2f}%"
        print(f"moved: {bench}.{name} at {corner}: clean {before}, mutant {after}, {moved}")


# The survivor of the random size draw of seed 20261224

@pytest.mark.xfail(strict=True, raises=MutantMissed,
                   reason="drylad:miss:size_draw_xcmtb on the schematic at tt, ss_85c and ff_m40c "
                          "the CMFB tail xcmtb at 1.4 times its width raises ac.idd_ua by 0.25 to "
                          "0.31 uA and gm.idd_err_pct to 0.73 to 0.89%, and lowers "
                          "loops.pm_cmfb_deg by 1.36 to 1.43 degree (66.90 at ff_m40c), while every "
                          "row that the clean tree meets still holds")
def test_size_draw_xcmtb_is_caught(tmp_path):
    clean_project = size_draw.copy_project(ROOT, tmp_path / "clean")
    mutant_project = size_draw.copy_project(ROOT, tmp_path / "mutant")
    size_draw.apply_patch(mutant_project, ROOT / "tests/cases/size_draw_xcmtb.patch")

    # Check that the patch touched xcmtb alone
    changed = size_draw.changed_lines(clean_project / CELL, mutant_project / CELL)
    print(f"size draw: patched {changed}", flush=True)
    assert changed is not None and len(changed) == 1 and changed[0][0].split()[0] == "xcmtb", changed
    assert "w=1.5u" in changed[0][0].split() and "w=2.1u" in changed[0][1].split(), changed

    clean_run, clean = run_tree(tmp_path, "clean", clean_project)
    mutant_run, mutant = run_tree(tmp_path, "mutant", mutant_project)
    rows = size_draw.read_rows(mutant_project, CONFIG, BENCHES)
    verdicts = size_draw.judge(rows, clean, mutant, CORNERS)
    report(verdicts, clean, mutant)
    print(f"size draw: cost {clean_run.wall_s + mutant_run.wall_s:.1f} s wall, "
          f"{clean_run.cpu_s + mutant_run.cpu_s:.1f} s CPU for both trees", flush=True)

    caught = [verdict for verdict in verdicts if verdict.status == "caught"]
    if not caught:
        raise MutantMissed(f"no row that the clean tree meets misses with xcmtb at 1.4 times its "
                           f"width, over {len(verdicts)} row and corner pairs")


# Reading of the figures

def bench_run(tmp_path, bench="loops", corner="tt", log=None, summary=None):
    """A run folder and the line that signoff sim prints for it."""
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log if log is not None else
                                        "loops: running ngspice\npm_cmfb_deg = 66.9\n"
                                        "pm_reg_deg = 67.4\n")
    line = summary if summary is not None else "pm_cmfb_deg=66.9, pm_reg_deg=67.4"
    return f"{bench} {corner}: {line}\nNot a sign-off.\n"


def read_run(tmp_path, **changes):
    stdout = bench_run(tmp_path, **changes)
    return size_draw.read_figures(stdout, tmp_path, {"loops": ("command.log",)}, ("tt",))


def test_figures_from_the_log_and_the_summary(tmp_path):
    figures = read_run(tmp_path, log="pm_cmfb_deg = 66.9\nzband = 4177 at=  3.1e5\n",
                       summary="pm_cmfb_deg=66.9 and 1 more")
    assert figures == {("loops", "tt"): {"pm_cmfb_deg": [66.9], "zband": [4177.0]}}


@pytest.mark.parametrize("changes", [
    {"summary": "the command of bench loops exited with 1: pm_reg_deg = 1; see command.log"},
    {"summary": "pm_cmfb_deg=66.9 and 3 more"},
    {"summary": "pm_cmfb_deg=70.1, pm_reg_deg=67.4"},
    {"log": "pm_cmfb_deg = 6x.9\npm_reg_deg = 67.4\n"},
    {"corner": "ss_85c"},
])
def test_unread_bench_output_fails(tmp_path, changes):
    with pytest.raises(BenchOutputError):
        read_run(tmp_path, **changes)


def test_missing_log_fails(tmp_path):
    stdout = bench_run(tmp_path)
    (tmp_path / "spec/loops/tt/command.log").unlink()
    with pytest.raises(BenchOutputError):
        size_draw.read_figures(stdout, tmp_path, {"loops": ("command.log",)}, ("tt",))


PM_ROW = Row("gm_fc_pm_cmfb", "loops", "pm_cmfb_deg", 60.0, None, None)
IDD_ROW = Row("supply_current", "ac", "idd_ua", None, 40.0, None)


def status(row, clean, mutant):
    key = (row.bench, "tt")
    verdicts = size_draw.judge([row], {key: {row.figure: clean}}, {key: {row.figure: mutant}},
                               ("tt",))
    return verdicts[0].status


@pytest.mark.parametrize("row, clean, mutant, expected", [
    (PM_ROW, [68.3], [59.999], "caught"),
    (PM_ROW, [68.3], [60.0], "met"),
    (PM_ROW, [68.3], [60.001], "met"),
    (IDD_ROW, [38.3], [40.001], "caught"),
    (IDD_ROW, [38.3], [40.0], "met"),
    (IDD_ROW, [38.3], [39.999], "met"),
    (PM_ROW, [59.9], [50.0], "missed on the clean tree"),
    (PM_ROW, [68.3], [61.0, 59.9], "caught"),
    (PM_ROW, [68.3], [59.9, 61.0], "caught"),
])
def test_row_catches_past_its_limit(row, clean, mutant, expected):
    assert status(row, clean, mutant) == expected


@pytest.mark.parametrize("clean, mutant", [({"pm_cmfb_deg": [68.3]}, {}), ({}, {"pm_cmfb_deg": [66.9]})])
def test_missing_figure_fails(clean, mutant):
    with pytest.raises(BenchOutputError):
        size_draw.judge([PM_ROW], {("loops", "tt"): clean}, {("loops", "tt"): mutant}, ("tt",))
    assert not issubclass(BenchOutputError, AssertionError)


def test_rows_from_the_configuration_and_its_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/a.toml").write_text(
        'include = "signoff/b.toml"\n'
        '[[spec]]\nname = "pm"\nfigure = "loops.pm_cmfb_deg"\nmin = 60\n'
        '[[spec]]\nname = "yield"\nfigure = "ac.ripple_pass"\nsamples = 40\nmin = 0.95\n'
        '[[spec]]\nname = "hd3"\nfigure = "dist.hd3_dbc"\nmax = -40\n')
    (tmp_path / "signoff/b.toml").write_text(
        '[[spec]]\nname = "idd"\nfigure = "ac.idd_ua"\nmax = 40\ncorners = ["tt"]\n')
    rows = size_draw.read_rows(tmp_path, "signoff/a.toml", ("loops", "ac"))
    assert [(row.name, row.low, row.high, row.corners) for row in rows] == [
        ("pm", 60.0, None, None), ("idd", None, 40.0, ("tt",))]


@pytest.mark.parametrize("limits", ["", "min = \"60\"\n", "min = nan\n", "min = 60\nat = {vdd = 3.0}\n"])
def test_row_without_a_usable_limit_fails(tmp_path, limits):
    (tmp_path / "a.toml").write_text(f'[[spec]]\nname = "pm"\nfigure = "loops.pm_cmfb_deg"\n{limits}')
    with pytest.raises(BenchOutputError):
        size_draw.read_rows(tmp_path, "a.toml", ("loops",))
