"""gm bench deck lines against stand-in cells with known answers"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from benchmods import loops, post

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

HEADER = f"""* gm bench with a stand-in cell at tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
"""

# One pole or zero at 4 MHz, read at 400 kHz
EXPECTED_DEG = math.degrees(math.atan(400e3 / 4e6))

# z node of 20 kohm, 1 mH and 0.8 pF
EXPECTED_Q = 20e3 * math.sqrt(0.8e-12 / 1e-3)


def z_kohm(frequency, resistance=20e3, inductance=1e-3):
    """|Z| of the stand-in's own z node, R in parallel with L."""
    reactance = 2 * math.pi * frequency * inductance
    return resistance * reactance / math.hypot(resistance, reactance) / 1e3

def run_bench(folder, cell):
    """Run benches/gm.sp with a stand-in cell, return the printed figures."""
    assert MODELS.is_dir(), f"{MODELS} is missing"
    loops.spiceinit(folder)
    deck = HEADER + (ROOT / "tests/cases" / cell).read_text() + (ROOT / "benches/gm.sp").read_text()
    (folder / "run.sp").write_text(deck)
    print(f"running ngspice on {cell}", flush=True)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr[-2000:]
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M):
        figures[name] = float(value)
    return figures


def test_pole_reads_as_lag(tmp_path):
    figures = run_bench(tmp_path, "gm_standin_pole.spice")
    assert figures["phase_deg"] == pytest.approx(-EXPECTED_DEG, abs=0.005)
    assert figures["fres_hz"] == pytest.approx(400e3, rel=1e-3)
    assert post.loop_q(tmp_path / "zload.txt") == pytest.approx(EXPECTED_Q, rel=0.01)

    # One pole at 4 MHz lowers the magnitude at 400 kHz by 1 - 1/sqrt(1.01)
    assert figures["mag_err_pct"] == pytest.approx(100 * (1 / math.sqrt(1.01) - 1), abs=0.01)

    # The deck takes its own 0.8 pF back off, so z is R and L alone, largest at 530 kHz
    assert figures["zin_kohm"] == pytest.approx(z_kohm(400e3), rel=1e-3)
    assert figures["rz_g"] == pytest.approx(z_kohm(530e3) * 1e3 * figures["g_tuned_us"] * 1e-6,
                                            rel=1e-3)

    # Each output has 1 Gohm to vcm and nothing else at DC
    assert figures["rout_mohm"] == pytest.approx(1000, rel=1e-3)


def test_zero_reads_as_lead(tmp_path):
    figures = run_bench(tmp_path, "gm_standin_zero.spice")
    assert figures["phase_deg"] == pytest.approx(EXPECTED_DEG, abs=0.005)
    assert figures["fres_hz"] == pytest.approx(400e3, rel=1e-3)
