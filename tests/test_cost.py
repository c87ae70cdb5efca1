"""Cost of one Monte Carlo ac sample"""

import sys
from pathlib import Path

import pytest

from benchmods import load

ROOT = Path(__file__).resolve().parents[1]
RUN_LOG = ROOT / "tests/cases/ac_tt_run.log"

cost = load("cost")


def test_counts_of_the_tt_run_by_hand():
    # Two tuning steps of 3 points, the coarse sweep at 50 a decade from 10 kHz to 20 MHz
    # (k = 0 to 165, since 50 log10(2000) = 165.05) and the fine one at 1000 a decade from
    # 10 kHz times 10^1.301 to 10^1.904 (604 points): 3 + 3 + 166 + 604 = 776
    counts = cost.log_counts(RUN_LOG.read_text())
    print(counts)
    assert counts == {"analyses": 4, "points": 776, "tune_steps": 2, "stepped": 0}


def test_stepped_analysis_is_counted():
    text = RUN_LOG.read_text()
    parts = text.split("Doing analysis at TEMP")
    parts[2] = parts[2].replace("\n", "\nNote: Starting dynamic gmin stepping\n", 1)
    assert cost.log_counts("Doing analysis at TEMP".join(parts))["stepped"] == 1


def without_lines(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def rows_dropped_from_last(text):
    head, _, last = text.rpartition("Doing analysis at TEMP")
    return head + "Doing analysis at TEMP" + without_lines(last, "No. of Data Rows")


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "no analysis"),
    (lambda text: without_lines(text, "Doing analysis"), "no analysis"),
    (rows_dropped_from_last, "analysis 4 wrote no data rows"),
    (lambda text: without_lines(text, "tune_steps"), "tune_steps 0 times"),
    (lambda text: text + "tune_steps = 3\n", "tune_steps 2 times"),
    (lambda text: text.replace("tune_steps = 2.0000000000e+00", "tune_steps = two"), "reads 'two'"),
], ids=["empty", "no analysis", "no rows", "no steps", "steps twice", "garbled steps"])
def test_bad_log_fails(edit, message):
    text = edit(RUN_LOG.read_text())
    with pytest.raises(cost.CostError, match=message) as caught:
        cost.log_counts(text)
    print(caught.value)


def test_cpu_time_against_the_child_own_clock(tmp_path):
    # The child burns about a second and prints its own process time, a second measure of
    # the same run
    script = ("import time\nstart = time.process_time()\ntotal = 0\n"
              "while time.process_time() - start < 1.0:\n    total += sum(range(1000))\n"
              "print(time.process_time())\n")
    cpu_s, wall_s, result = cost.timed([sys.executable, "-c", script], tmp_path)
    own_s = float(result.stdout)
    print(f"rusage {cpu_s:.3f} s, child's own clock {own_s:.3f} s, wall {wall_s:.3f} s")
    assert result.returncode == 0
    assert cpu_s == pytest.approx(own_s, rel=0.2)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(cost.CostError, match="run.sp is missing"):
        cost.run_sample(tmp_path / "sim", "tt", 1, tmp_path / "tt_sample_1")


def test_reuse_without_decks_fails(capsys, tmp_path):
    code = cost.main(["--reuse", "--corners", "tt", "--out", str(tmp_path / "cost")])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert len(err.splitlines()) == 1 and "is missing" in err


def test_sample_zero_fails(capsys, tmp_path):
    code = cost.main(["--reuse", "--sample", "0", "--out", str(tmp_path / "cost")])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and "not a Monte Carlo sample" in err
