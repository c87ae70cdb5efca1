"""gm bench predictions"""

import os
import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NEEDED = ("g_us", "idd_ua", "pair_gm_us", "pair_n", "rdeg_kohm")


class BenchError(RuntimeError):
    pass


def read_figures(text, names=NEEDED):
    """Take the last value printed under each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise BenchError(f"{match.group(1)}: '{match.group(2)}' is not a number")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed by the deck: " + ", ".join(missing))
    return found


def predict_g(gm, n, resistance):
    """Short-circuit g of the degenerated pair, per side, gm/(2 + n gm R)."""
    if gm <= 0 or n < 1 or resistance <= 0:
        raise BenchError(f"no prediction for gm={gm}, n={n}, R={resistance}")
    return gm / (2 + n * gm * resistance)


def predict_current(budget):
    """Cell supply current from the branch currents, uA."""
    try:
        return 2 * (budget["tail"] + budget["cascode"] + budget["regulator"] + budget["cmfb"])
    except KeyError as error:
        raise BenchError(f"budget.{error.args[0]} is missing") from None


def error_pct(value, prediction):
    return 100.0 * (value - prediction) / prediction


def report(figures, budget):
    g_pred = predict_g(figures["pair_gm_us"] * 1e-6, figures["pair_n"],
                       figures["rdeg_kohm"] * 1e3) * 1e6
    idd_pred = predict_current(budget)
    return {
        "g_pred_us": g_pred,
        "g_err_pct": error_pct(figures["g_us"], g_pred),
        "idd_pred_ua": idd_pred,
        "idd_err_pct": error_pct(figures["idd_ua"], idd_pred),
    }


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    sizes = Path(os.environ.get("GM_SIZES", "cells/gm_fc.sizes.toml"))
    try:
        log = run_dir / "run.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        figures = read_figures(log.read_text(errors="replace"))
        try:
            budget = tomllib.loads(sizes.read_text())["budget"]
        except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
            raise BenchError(f"{sizes}: no readable [budget] ({error})") from None
        results = report(figures, budget)
    except BenchError as error:
        print(f"gm_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
