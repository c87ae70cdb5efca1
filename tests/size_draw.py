"""Size mutants run through the benches"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

# What the benches read from the project
FOLDERS = ("benches", "cells", "signoff", "specs", "drylad")
BUILT = ("build/size",)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
SUMMARY_ITEM = re.compile(rf"^([A-Za-z_][\w.]*)=({NUMBER})(?:\.\.({NUMBER}))?$")
SUMMARY_MORE = re.compile(r"^(.*) and (\d+) more$")

# A sim run that hangs fails the test
TIMEOUT_S = 1800


class BenchOutputError(RuntimeError):
    """A bench that gave no figure, or output that could not be read."""


class MutantMissed(AssertionError):
    """Every figure was read, and no row caught the mutant."""


@dataclass
class Run:
    stdout: str
    out: Path
    wall_s: float
    cpu_s: float


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    corners: tuple | None

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts)

    def outside(self, values):
        return any((self.low is not None and value < self.low)
                   or (self.high is not None and value > self.high) for value in values)


@dataclass
class Verdict:
    row: Row
    corner: str
    clean: list
    mutant: list
    status: str


def copy_project(root, destination, built=BUILT):
    """Copy what the benches need into a fresh project folder."""
    root, destination = Path(root), Path(destination)
    destination.mkdir(parents=True)
    for folder in FOLDERS + tuple(built):
        source = root / folder
        if not source.is_dir():
            raise BenchOutputError(f"{source} is missing, so the benches cannot run")
        shutil.copytree(source, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def apply_patch(project, patch):
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(Path(patch).resolve())],
                            cwd=project, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchOutputError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    return result.stdout


def changed_lines(before, after):
    """Lines of after that differ from before, for files of equal length."""
    old, new = Path(before).read_text().splitlines(), Path(after).read_text().splitlines()
    if len(old) != len(new):
        return None
    return [(first, second) for first, second in zip(old, new) if first != second]


def run_benches(project, out, benches, corners, cores, config="signoff/bpf400k.toml",
                schematic=True):
    """Run signoff sim at the nominal sample of each corner, on the schematic or, as signoff
    run does, on the extracted cells where they are laid out."""
    environment = dict(os.environ)

    # Put this Python first, because the post scripts start python3 and need numpy
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        environment[name] = "1"

    command = ["signoff", "sim", config, *benches, *(["--schematic"] if schematic else []),
               "--corner", ",".join(corners), "--samples", "0", "-j", str(cores), "--out", str(out)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # signoff sim exits 1 when any row is missed, and 2 on a configuration it cannot read
    if result.returncode not in (0, 1):
        raise BenchOutputError(f"{' '.join(command)} exited with {result.returncode}: "
                               f"{result.stdout}{result.stderr}")
    return Run(result.stdout, Path(out), wall, cpu)


def bench_logs(config_path):
    """Log files of each bench in its run folder, from the [[bench]] entries."""
    logs = {}
    for bench in tomllib.loads(Path(config_path).read_text()).get("bench", []):
        if "command" in bench:
            logs[bench["name"]] = ("command.log",)
        elif "deck" in bench:
            logs[bench["name"]] = ("run.log", "post.log") if "post" in bench else ("run.log",)
        else:
            raise BenchOutputError(f"bench {bench.get('name')!r} has neither a deck nor a command")
    return logs


def parse_summary(body):
    """The figures that signoff sim printed for one run and how many it left off."""
    more = 0
    match = SUMMARY_MORE.match(body)
    if match:
        body, more = match.group(1), int(match.group(2))
    shown = {}
    for item in body.split(", "):
        found = SUMMARY_ITEM.match(item.strip())
        if not found:
            return None
        low = float(found.group(2))
        high = float(found.group(3)) if found.group(3) else low
        shown[found.group(1)] = (low, high)
    return shown, more


def read_log_figures(paths):
    figures = {}
    for path in paths:
        if not path.is_file():
            raise BenchOutputError(f"{path} is missing")
        for line in path.read_text().splitlines():
            match = LOG_FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_figures(stdout, out, logs, corners):
    """Every figure of each bench and corner, as {(bench, corner): {name: [values]}}."""
    summaries = {}
    for line in stdout.splitlines():
        head, _, body = line.partition(": ")
        words = head.split()
        if len(words) == 2 and words[0] in logs and words[1] in corners:
            if tuple(words) in summaries:
                raise BenchOutputError(f"signoff sim printed {head} twice")
            summaries[tuple(words)] = body

    figures = {}
    for bench in logs:
        for corner in corners:
            where = f"{bench} {corner}"
            if (bench, corner) not in summaries:
                raise BenchOutputError(f"signoff sim printed no figures of {where}")
            parsed = parse_summary(summaries[(bench, corner)])
            if parsed is None:
                raise BenchOutputError(f"{where} gave no figures: {summaries[(bench, corner)]}")
            shown, more = parsed

            # Read every figure from the run's own logs, since the summary leaves some off
            folder = Path(out) / "spec" / bench / corner
            found = read_log_figures([folder / name for name in logs[bench]])
            if len(found) != len(shown) + more:
                raise BenchOutputError(f"{where}: {len(found)} figures in {folder}, where signoff "
                                       f"sim printed {len(shown)} and {more} more")
            for name, (low, high) in shown.items():
                values = found.get(name)
                if values is None or not (math.isclose(min(values), low, rel_tol=1e-4)
                                          and math.isclose(max(values), high, rel_tol=1e-4)):
                    raise BenchOutputError(f"{where}: {name} reads {values} in {folder}, where "
                                           f"signoff sim printed {low:g}..{high:g}")
            figures[(bench, corner)] = found
    return figures


def spec_tables(project, config):
    """The configuration and every file it includes, as TOML tables."""
    table = tomllib.loads((Path(project) / config).read_text())
    includes = table.get("include", [])
    tables = [table]
    for name in [includes] if isinstance(includes, str) else includes:
        tables += spec_tables(project, name)
    return tables


def limit_value(row, key):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchOutputError(f"row {row.get('name')}: {key} is {value!r}")
    return float(value)


def read_rows(project, config, benches):
    """Rows that judge a figure of the benches at the nominal sample."""
    rows = []
    for table in spec_tables(project, config):
        for row in table.get("spec", []):
            bench, _, figure = str(row.get("figure", "")).partition(".")
            if bench not in benches:
                continue

            # Mismatch rows are left out by --samples 0, and stretch rows gate nothing
            if "samples" in row or row.get("stretch"):
                continue
            if "at" in row:
                raise BenchOutputError(f"row {row['name']} sweeps {row['at']}, which this reader "
                                       f"does not run")
            low, high = limit_value(row, "min"), limit_value(row, "max")
            if low is None and high is None:
                raise BenchOutputError(f"row {row.get('name')} has no limit")
            corners = tuple(row["corners"]) if "corners" in row else None
            rows.append(Row(row["name"], bench, figure, low, high, corners))
    if not rows:
        raise BenchOutputError(f"no row of {config} judges a figure of {', '.join(benches)}")
    return rows


def judge(rows, clean, mutant, corners):
    """A row catches the mutant at a corner where the clean figure meets it and the mutant's does not."""
    verdicts = []
    for row in rows:
        for corner in corners:
            if row.corners is not None and corner not in row.corners:
                continue
            values = []
            for tree, figures in (("clean", clean), ("mutant", mutant)):
                found = figures.get((row.bench, corner), {}).get(row.figure)
                if not found:
                    raise BenchOutputError(f"the {tree} tree printed no {row.bench}.{row.figure} "
                                           f"at {corner} for row {row.name}")
                values.append(found)
            clean_out, mutant_out = row.outside(values[0]), row.outside(values[1])
            if clean_out:
                status = "missed on the clean tree"
            elif mutant_out:
                status = "caught"
            else:
                status = "met"
            verdicts.append(Verdict(row, corner, values[0], values[1], status))
    return verdicts


def moved(clean, mutant, share=0.01):
    """Figures whose last value moved by more than share of the clean one, or that one tree lacks."""
    found = []
    for key in sorted(set(clean) | set(mutant)):
        before, after = clean.get(key, {}), mutant.get(key, {})
        for name in sorted(set(before) | set(after)):
            if name not in before or name not in after:
                found.append((key, name, before.get(name), after.get(name), None))
                continue
            first, last = before[name][-1], after[name][-1]
            change = (last - first) / abs(first) if first else (0.0 if last == first else math.inf)
            if abs(change) > share:
                found.append((key, name, before[name], after[name], change))
    return found


def values_text(values):
    return "/".join(f"{value:.6g}" for value in values)
