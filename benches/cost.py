"""Cost of one Monte Carlo ac sample"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bpf400k.toml"
CORNERS = ("tt", "ss_85c", "ff_m40c")

# One sample runs a few minutes at most; a hung run fails the benchmark
TIMEOUT_S = 1800

ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)
ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.M)
STEPS = re.compile(r"^tune_steps = (\S+)\s*$", re.M)
STEPPING = re.compile(r"stepping|Transient op", re.I)


class CostError(RuntimeError):
    pass


def log_counts(text):
    """Analyses, AC points, tuning steps and stepped operating points of one run's log.

    Each analysis prints the rows of its operating-point plot (keepopinfo) before those of
    its AC plot, so its points are the last row count that it prints."""
    chunks = ANALYSIS.split(text)[1:]
    if not chunks:
        raise CostError("the log holds no analysis")
    points = 0
    for number, chunk in enumerate(chunks, 1):
        rows = ROWS.findall(chunk)
        if not rows:
            raise CostError(f"analysis {number} wrote no data rows")
        points += int(rows[-1])
    steps = STEPS.findall(text)
    if len(steps) != 1:
        raise CostError(f"the log prints tune_steps {len(steps)} times, not once")
    try:
        tune_steps = float(steps[0])
    except ValueError:
        raise CostError(f"tune_steps reads {steps[0]!r}") from None
    stepped = sum(1 for chunk in chunks if STEPPING.search(chunk))
    return {"analyses": len(chunks), "points": points, "tune_steps": int(tune_steps),
            "stepped": stepped}


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command, folder, environment=None):
    """Run a command in folder and give its CPU and wall seconds and its output."""
    before, start = child_cpu_s(), time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CostError(f"{' '.join(command)} ran past {TIMEOUT_S} s") from None
    return child_cpu_s() - before, time.monotonic() - start, result


def make_decks(out, corners, sample):
    """Let signoff sim write and run the Monte Carlo decks of the ac bench."""
    print(f"cost: signoff sim ac at {','.join(corners)} with {sample + 1} samples", flush=True)
    command = ["signoff", "sim", CONFIG, "ac", "--corner", ",".join(corners),
               "--samples", str(max(2, sample)), "-j", str(len(corners)), "--out", str(out)]
    if shutil.which("signoff") is None:
        raise CostError("signoff is not on PATH")
    _, wall_s, result = timed(command, ROOT)
    if result.returncode not in (0, 1):
        raise CostError(f"{' '.join(command)} exited with {result.returncode}: "
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(f"cost: decks written in {wall_s:.0f} s", flush=True)


def run_sample(out, corner, sample, folder):
    """Rerun one sample's deck alone in a folder of its own, on one thread."""
    source = Path(out) / "spec" / "ac" / f"{corner}_sample_{sample}"
    init = Path(out) / "spice" / ".spiceinit"
    for path in (source / "run.sp", source / "cells.spice", init):
        if not path.is_file():
            raise CostError(f"{path} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in (source / "run.sp", source / "cells.spice", init):
        shutil.copy(path, folder / path.name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    cpu_s, wall_s, result = timed(["ngspice", "-b", "run.sp"], folder, environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CostError(f"{folder}: ngspice exited with {result.returncode}")
    counts = log_counts(log)
    return {"corner": corner, "cpu_s": cpu_s, "wall_s": wall_s, **counts}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--out", default="build/cost")
    parser.add_argument("--reuse", action="store_true",
                        help="take the decks of an earlier run in OUT/sim")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    out = (ROOT / options.out).resolve()
    try:
        if options.sample < 1:
            raise CostError(f"sample {options.sample} is not a Monte Carlo sample")
        if not options.reuse:
            make_decks(out / "sim", corners, options.sample)
        results = []
        for corner in corners:
            print(f"cost: {corner} sample {options.sample} on one thread", flush=True)
            result = run_sample(out / "sim", corner, options.sample,
                                out / f"{corner}_sample_{options.sample}")
            print(f"cost: {corner}: {result['cpu_s']:.1f} s CPU, {result['wall_s']:.1f} s wall, "
                  f"{result['analyses']} analyses, {result['points']} AC points, "
                  f"{result['tune_steps']} tuning steps, {result['stepped']} stepped", flush=True)
            results.append(result)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1

    # Table of the samples
    print(f"load average {' '.join(f'{value:.1f}' for value in os.getloadavg())}")
    print("| Corner | CPU s | Analyses | AC points | Tuning steps |")
    print("|---|---|---|---|---|")
    for result in results:
        print(f"| {result['corner']} | {result['cpu_s']:.1f} | {result['analyses']} | "
              f"{result['points']} | {result['tune_steps']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
