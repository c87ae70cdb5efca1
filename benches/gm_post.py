"""gm bench predictions"""

import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drylad import ngspice  # noqa: E402

NEEDED = ("g_us", "idd_ua", "phase_g_deg", "g400_us", "gout400_ns", "yres_re_ns", "ydc_re_ns",
          "rz_g", "rout_mohm", "op_count")

# Figures of the sizing's prediction that the bench prints beside its own
PREDICTED = ("g_us", "idd_ua", "phase_deg", "phase_g_deg", "gout400_ns", "rz_g", "loop_q",
             "gout_ns", "tail_tuned_ua")

# Copies of the cell whose devices count for the saturation margin
SATURATION_COPIES = ("xdut1", "xdut2")

# Below both, a device is a shorted dummy
DUMMY_VDS = 1e-6
DUMMY_IDS = 1e-12

# Messages of ngspice's fallbacks when Newton's method alone does not find an operating point
STEPPING = re.compile(r"stepping|Transient op", re.I)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)


class BenchError(RuntimeError):
    pass


def read_figures(text, names=NEEDED):
    """Take the last value printed under each name; every name must be there."""
    try:
        return ngspice.read_figures(text, names)
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None


def integrator_phase_deg(yres_re_ns, ydc_re_ns, g_us):
    """Excess phase per cell from the tuned resonator's real admittance at 400 kHz.

    Two integrators in a loop with excess phase phi each and loss across each Cu show
    Re(Y) = 2 g phi + the losses, so phi = (Re(Y) - Re(Ydc of both paths)) / (2 g)."""
    if not g_us > 0:
        raise BenchError(f"a g of {g_us} uS cannot scale the resonator's admittance")
    return math.degrees((yres_re_ns - ydc_re_ns) * 1e-9 / (2 * g_us * 1e-6))


def phase_sum_deg(phase_g_deg, gout400_ns, g_us):
    """Excess phase of g plus the lag of the real output admittance, phi_g + Re(Yout) / g."""
    if not g_us > 0:
        raise BenchError(f"a g of {g_us} uS cannot scale the output admittance")
    return phase_g_deg + math.degrees(gout400_ns * 1e-9 / (g_us * 1e-6))


def stepped_operating_points(text):
    """Analyses whose operating point needed gmin or source stepping, and their count.

    An analysis whose last fallback message says failed has no operating point."""
    chunks = ANALYSIS.split(text)[1:]
    if not chunks:
        raise BenchError("no analysis in the log")
    stepped = 0
    for number, chunk in enumerate(chunks, 1):
        messages = [line for line in chunk.splitlines() if STEPPING.search(line)]
        if not messages:
            continue
        stepped += 1
        if "fail" in messages[-1].lower():
            raise BenchError(f"analysis {number} found no operating point: {messages[-1].strip()}")
    return stepped, len(chunks)


def device_table(text):
    """Columns of ngspice 'show' blocks, as {device: {parameter: text}}."""
    table = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0] != "device":
            continue
        names = tokens[1:]
        for row in lines[index + 1:]:
            cells = row.split()
            if len(cells) != len(names) + 1 or cells[0] == "device":
                break
            for name, value in zip(names, cells[1:]):
                table.setdefault(name, {})[cells[0]] = value
    return table


def saturation_margin(text, copies=SATURATION_COPIES):
    """Least vds - vdss over the MOS devices of the named copies, in V.

    A device with no drain voltage and no current is a dummy with its pins shorted,
    which the layout adds and the extraction keeps, so it is left out."""
    least = None
    count = 0
    for name, values in device_table(text).items():
        if not any(name.split(".")[1:2] == [copy] for copy in copies):
            continue
        if "vdss" not in values or values["vdss"].startswith("?"):
            continue
        try:
            vds, vdss, ids = (float(values[key]) for key in ("vds", "vdss", "ids"))
        except (KeyError, ValueError):
            raise BenchError(f"{name}: unreadable vds, vdss or ids") from None
        if any(math.isnan(value) for value in (vds, vdss, ids)):
            raise BenchError(f"{name}: vds, vdss or ids is not a number")
        if abs(vds) < DUMMY_VDS and abs(ids) < DUMMY_IDS:
            continue
        margin = vds - vdss
        count += 1
        least = margin if least is None else min(least, margin)
    if count == 0:
        raise BenchError("no vds and vdss of the cell's devices in the log")
    return least, count


def resonance_q(frequency, magnitude):
    """Q of an impedance peak and its centre frequency, from the 3 dB points.

    The centre is the geometric mean of the two 3 dB frequencies, which is exact for
    a second-order peak and does not depend on where the sweep's points fall."""
    if len(frequency) != len(magnitude) or len(frequency) < 3:
        raise BenchError("an impedance curve needs three points or more")
    peak = max(range(len(magnitude)), key=lambda k: magnitude[k])
    if peak in (0, len(magnitude) - 1):
        raise BenchError("the impedance peaks at the end of the sweep")
    level = magnitude[peak] / math.sqrt(2)

    # Interpolate each 3 dB crossing on a log frequency axis
    def crossing(indices):
        for near, far in zip(indices, indices[1:]):
            if magnitude[far] < level <= magnitude[near]:
                share = (magnitude[near] - level) / (magnitude[near] - magnitude[far])
                return math.exp(math.log(frequency[near])
                                + share * (math.log(frequency[far]) - math.log(frequency[near])))
        raise BenchError("the impedance peak has no 3 dB point on both sides")

    low = crossing(list(range(peak, -1, -1)))
    high = crossing(list(range(peak, len(magnitude))))
    centre = math.sqrt(low * high)
    return centre / (high - low), centre


def read_curves(path):
    """Columns of an ngspice wrdata file: frequency, then one magnitude per pair."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    if not rows:
        raise BenchError(f"{path} is empty")
    width = len(rows[0])
    if width < 2 or width % 2:
        raise BenchError(f"{path}: expected pairs of columns, found {width}")
    if any(len(row) != width for row in rows):
        raise BenchError(f"{path}: rows of unequal length")
    try:
        numbers = [[float(cell) for cell in row] for row in rows]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    frequency = [row[0] for row in numbers]
    return frequency, [[row[column] for row in numbers] for column in range(1, width, 2)]


def loop_q(path):
    """Largest Q over the loaded z-node impedances of both sides."""
    frequency, curves = read_curves(path)
    return max(resonance_q(frequency, curve)[0] for curve in curves)


def predictions(path, corner):
    """The sizing's predicted figures of the cell at one corner."""
    try:
        data = json.loads(Path(path).read_text())
        values = data["predictions"][corner]
        out = {}
        for name in PREDICTED:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise BenchError(f"{path}: {name} at {corner} is {value!r}, not a number")
            out[name] = float(value)
        return out
    except OSError as error:
        raise BenchError(f"{path}: {error}; run make size") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not valid JSON ({error})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: no readable prediction {error} at {corner}") from None


def error_pct(value, prediction):
    if not prediction > 0:
        raise BenchError(f"a prediction of {prediction} cannot be compared")
    return 100.0 * (value - prediction) / prediction


def report(figures, predicted):
    """Errors of the measured g and current, the integrator phase, and each predicted figure
    beside its measure."""
    phase = integrator_phase_deg(figures["yres_re_ns"], figures["ydc_re_ns"], figures["g400_us"])
    total = phase_sum_deg(figures["phase_g_deg"], figures["gout400_ns"], figures["g400_us"])
    return {
        "g_pred_us": predicted["g_us"],
        "g_err_pct": error_pct(figures["g_us"], predicted["g_us"]),
        "idd_pred_ua": predicted["idd_ua"],
        "idd_err_pct": error_pct(figures["idd_ua"], predicted["idd_ua"]),
        "phase_deg": phase,
        "phase_sum_deg": total,
        "phase_agree_deg": phase - total,
        "phase_pred_deg": predicted["phase_deg"],
        "phase_g_pred_deg": predicted["phase_g_deg"],
        "gout400_pred_ns": predicted["gout400_ns"],
        "rz_g_pred": predicted["rz_g"],
        "loop_q_pred": predicted["loop_q"],
        "gout_pred_ns": predicted["gout_ns"],
        "gout_ns": 1e3 / figures["rout_mohm"],
        "itail_pred_ua": predicted["tail_tuned_ua"],
    }


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    source = Path(os.environ.get("GM_PREDICTIONS", "build/size/bpf400k.json"))
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set")
        log = run_dir / "run.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        text = log.read_text(errors="replace")
        results = report(read_figures(text), predictions(source, corner))
        margin, _ = saturation_margin(text)
        results["sat_margin_v"] = margin
        results["ops_stepped"], results["analyses"] = stepped_operating_points(text)
        results["loop_q"] = loop_q(run_dir / "zload.txt")
    except BenchError as error:
        print(f"gm_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
