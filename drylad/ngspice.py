"""ngspice runs in their own folders"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .corners import kit_root

# A hung run fails the build instead of stalling it
TIMEOUT_S = 900

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    pass


def run(deck, folder, kit="ihp-sg13g2", name="deck", files=None, singular_ok=False):
    """Write the deck, the kit's .spiceinit and any other files ({name: text}) into folder
    and run ngspice in batch mode."""
    root = kit_root(kit)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(root.parent), PDK=kit, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"{path}: ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if line.lower().startswith(("error", "fatal"))
                or ("singular matrix" in line.lower() and not singular_ok)
                or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise RunError(f"{path}: ngspice failed ({detail}), see {folder / (name + '.log')}")
    return folder


def spiceinit(folder, kit="ihp-sg13g2"):
    """Write the kit's .spiceinit into folder, set to one thread, for a run made without run()."""
    root = kit_root(kit)
    text = (root / "libs.tech/ngspice/.spiceinit").read_text()

    # Write the kit's paths out, because the caller's PDK may name another kit
    text = text.replace("$PDK_ROOT", str(root.parent)).replace("$PDK", kit)
    path = Path(folder) / ".spiceinit"
    path.write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return path


def read_figures(text, names):
    """Take the last value printed as 'name = value' under each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise RunError(f"{match.group(1)}: '{match.group(2)}' is not a number")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError("not printed by the deck: " + ", ".join(missing))
    return found


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no data written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RunError(f"{path}: no data rows")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise RunError(f"{path}: columns {', '.join(missing)} are missing")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise RunError(f"{path}: rows do not match the {len(header)} columns of the header")
    return {name: rows[:, header.index(name)] for name in [header[0]] + list(names)}


def run_all(jobs, workers=None, progress=print):
    """Run (function, arguments) jobs on a pool of workers, each job in its own folder."""
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    results = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): index
                   for index, (function, arguments) in enumerate(jobs)}
        done = 0
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            done += 1
            progress(f"{done} of {len(jobs)} runs done")
    return results

