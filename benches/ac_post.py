"""Filter ac bench figures"""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drylad import ngspice  # noqa: E402

SPEC = ROOT / "specs" / "bpf400k.toml"

# Depth of the band edges below the passband peak
EDGE_DB = 3.0

# Figures that the deck prints and the post script reads back from its log
DECK = ("fres_hz", "op_count", "itune_ua")

# The deck's coarse sweep from 10 kHz to 20 MHz and its fine sweep around the band
SWEEPS = ("ac_coarse.txt", "ac_fine.txt")

# ngspice's fallbacks when Newton's method alone finds no operating point
STEPPING = re.compile(r"stepping|Transient op", re.I)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)

# ngspice drops a nodeset on a net that the netlist lacks and says so only in a warning
LOST_NODESET = re.compile(r"Nodeset on non-existent node - (\S+)")


class BenchError(RuntimeError):
    pass


def number_pair(value, name):
    if not isinstance(value, list) or len(value) != 2 or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
        raise BenchError(f"{name} is {value!r}, not a pair of numbers")
    low, high = (float(item) for item in value)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise BenchError(f"{name} is {value!r}, not two rising frequencies")
    return low, high


def read_limits(path):
    """Ripple band, ripple limit and stopband edges of the specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
        band = number_pair(data["window"]["ripple_band_hz"], "[window] ripple_band_hz")
        edges = number_pair(data["filter"]["stopband_hz"], "[filter] stopband_hz")
        ripple_max = data["window"]["ripple_max_db"]
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: not valid TOML ({error})") from None
    except (KeyError, TypeError) as error:
        raise BenchError(f"{path}: no {error} in the specification") from None
    if isinstance(ripple_max, bool) or not isinstance(ripple_max, (int, float)) \
            or not math.isfinite(ripple_max) or ripple_max < 0:
        raise BenchError(f"{path}: [window] ripple_max_db is {ripple_max!r}")
    return {"ripple_band_hz": band, "ripple_max_db": float(ripple_max), "stopband_hz": edges}


def read_sweep(path):
    """Frequency and gain columns of the bench's wrdata file."""
    try:
        columns = ngspice.read_columns(path, ["frequency", "gain_db"])
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    return columns["frequency"], columns["gain_db"]


def check_points(frequency, gain_db, name="sweep"):
    """Refuse a sweep that is not finite or not rising."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or len(frequency) < 2:
        raise BenchError(f"the {name} needs two points or more, each with a frequency and a gain")

    # Name the first bad row, counted from 1 below the header
    bad = np.flatnonzero(~(np.isfinite(frequency) & np.isfinite(gain_db)))
    if len(bad):
        row = bad[0]
        raise BenchError(f"row {row + 1} of the {name} is not finite "
                         f"({frequency[row]} Hz, {gain_db[row]} dB)")
    if frequency[0] <= 0:
        raise BenchError(f"the {name} starts at {frequency[0]} Hz, not above zero")
    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if len(falls):
        row = falls[0] + 1
        raise BenchError(f"the frequency of the {name} does not rise at row {row + 1} "
                         f"({frequency[row - 1]} Hz, then {frequency[row]} Hz)")
    return frequency, gain_db


def check_cover(frequency, limits, name="sweep"):
    """Refuse a sweep that misses the ripple band or a stopband edge."""
    needed = (*limits["stopband_hz"], *limits["ripple_band_hz"])
    if frequency[0] > min(needed) or frequency[-1] < max(needed):
        raise BenchError(f"the {name} runs from {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz "
                         f"and does not cover {min(needed):.6g} Hz to {max(needed):.6g} Hz")


def check_sweep(frequency, gain_db, limits):
    """Refuse a sweep that is not finite, not rising or too short for the limits."""
    frequency, gain_db = check_points(frequency, gain_db)
    check_cover(frequency, limits)
    return frequency, gain_db


def joined(coarse, fine, limits):
    """The fine sweep with the coarse points outside its range.

    The fine sweep must hold the ripple band and both stopband edges, so that every
    figure but a stopband peak far from the band is read between fine points."""
    coarse_frequency, coarse_gain = check_points(*coarse, name="coarse sweep")
    fine_frequency, fine_gain = check_points(*fine, name="fine sweep")
    check_cover(fine_frequency, limits, name="fine sweep")
    below = coarse_frequency < fine_frequency[0]
    above = coarse_frequency > fine_frequency[-1]
    frequency = np.concatenate([coarse_frequency[below], fine_frequency,
                                coarse_frequency[above]])
    gain_db = np.concatenate([coarse_gain[below], fine_gain, coarse_gain[above]])
    return frequency, gain_db


def gain_at(frequency, gain_db, target):
    """Gain at one frequency, linear in dB against log frequency."""
    return float(np.interp(math.log(target), np.log(frequency), gain_db))


def gains_between(frequency, gain_db, low, high):
    """Gains at both ends of a range and at every point inside it."""
    inside = gain_db[(frequency > low) & (frequency < high)]
    ends = [gain_at(frequency, gain_db, low), gain_at(frequency, gain_db, high)]
    return np.concatenate([ends, inside])


def crossing(frequency, gain_db, start, step, level):
    """First frequency from start, walking by step, where the gain falls below level."""
    near = start
    while 0 <= near + step < len(frequency):
        far = near + step
        if gain_db[far] < level <= gain_db[near]:
            share = (gain_db[near] - level) / (gain_db[near] - gain_db[far])
            log_near, log_far = math.log(frequency[near]), math.log(frequency[far])
            return math.exp(log_near + share * (log_far - log_near))
        near = far
    return None


def passband(frequency, gain_db):
    """Peak gain and the lower and upper frequencies 3 dB below it."""
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - EDGE_DB
    low = crossing(frequency, gain_db, peak, -1, level)
    high = crossing(frequency, gain_db, peak, 1, level)
    if low is None:
        raise BenchError(f"no lower 3 dB point below the peak at {frequency[peak]:.6g} Hz "
                         f"in the sweep")
    if high is None:
        raise BenchError(f"no upper 3 dB point above the peak at {frequency[peak]:.6g} Hz "
                         f"in the sweep")
    return float(gain_db[peak]), low, high


def figures(frequency, gain_db, limits):
    """Centre, ripple, stopband attenuation and peak gain of one ac sweep."""
    frequency, gain_db = check_sweep(frequency, gain_db, limits)
    peak, low, high = passband(frequency, gain_db)

    # Ripple over the band, edges included
    band = gains_between(frequency, gain_db, *limits["ripple_band_hz"])
    ripple = float(band.max() - band.min())

    # Least attenuation beyond either stopband edge
    lower_edge, upper_edge = limits["stopband_hz"]
    lower = gains_between(frequency, gain_db, frequency[0], lower_edge)
    upper = gains_between(frequency, gain_db, upper_edge, frequency[-1])
    worst = max(float(lower.max()), float(upper.max()))

    return {
        "f0_hz": math.sqrt(low * high),
        "ripple_db": ripple,
        "ripple_pass": 1 if ripple <= limits["ripple_max_db"] else 0,
        "stopband_db": peak - worst,
        "gain_db": peak,
    }


def deck_figures(text):
    """The resonator's frequency and the operating-point count that the deck printed, and
    the number of analyses whose operating point needed gmin or source stepping."""
    lost = LOST_NODESET.findall(text)
    if lost:
        raise BenchError(f"run.log: the netlist has no net {', '.join(sorted(set(lost)))} for "
                         f"the deck's nodesets")
    try:
        found = ngspice.read_figures(text, DECK)
    except ngspice.RunError as error:
        raise BenchError(f"run.log: {error}") from None
    chunks = ANALYSIS.split(text)[1:]
    if len(chunks) != int(found["op_count"]):
        raise BenchError(f"run.log: {len(chunks)} analyses against op_count {found['op_count']:g}")
    stepped = 0
    for number, chunk in enumerate(chunks, 1):
        messages = [line for line in chunk.splitlines() if STEPPING.search(line)]
        if messages and "fail" in messages[-1].lower():
            raise BenchError(f"analysis {number} found no operating point: {messages[-1].strip()}")
        stepped += bool(messages)
    if not found["fres_hz"] > 0:
        raise BenchError(f"run.log: fres_hz {found['fres_hz']:g} is not a frequency")
    return found, stepped


def tracking(results, found, stepped):
    """f0 against the resonator's own frequency, and the stepping count."""
    return {"f0_fres_pct": 100 * (results["f0_hz"] / found["fres_hz"] - 1),
            "op_stepped": stepped}


def main():
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise BenchError("SIGNOFF_DIR is not set")
        limits = read_limits(SPEC)
        sweeps = [read_sweep(Path(run_dir) / name) for name in SWEEPS]
        results = figures(*joined(*sweeps, limits), limits)
        log = Path(run_dir) / "run.log"
        if not log.is_file():
            raise BenchError(f"{log}: no ngspice log")
        results.update(tracking(results, *deck_figures(log.read_text(errors="replace"))))
    except BenchError as error:
        print(f"ac post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
