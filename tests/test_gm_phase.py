"""gm bench deck lines against stand-in cells with known answers"""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from benchmods import post
from drylad import ngspice

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SIZED_PARAMETERS = ROOT / "build/size/gm_bench.inc"
INCLUDE = ".include ../build/size/gm_bench.inc"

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

# Side of a square cap_cmim of 2.1 pF at tt, from 1.5 fF/um2 and 40 aF/um of edge. The
# stand-ins have no output capacitance, so Cu is the whole 2.1 pF.
CU = 2.1e-12
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CU_SIDE = (-4 * CMIM_EDGE + math.sqrt((4 * CMIM_EDGE) ** 2 + 4 * CMIM_AREA * CU)) / (2 * CMIM_AREA)

# Side of the cap_cmim that pads each z input with 0.8 pF
CZ = 0.8e-12
CZ_SIDE = (-4 * CMIM_EDGE + math.sqrt((4 * CMIM_EDGE) ** 2 + 4 * CMIM_AREA * CZ)) / (2 * CMIM_AREA)

# g of the tuned stand-in, which has no capacitance of its own
G_TUNED = 2 * math.pi * 400e3 * CU

# 10 Mohm from each output of the lossy stand-in to vcm is 50 nS across the outputs, a lead
# of 50 nS / g
LOSS_DEG = math.degrees(1 / 20e6 / G_TUNED)

# 1 Gohm per side of the other stand-ins leads by 0.5 nS / g
LEAK_DEG = math.degrees(1 / 2e9 / G_TUNED)

# Figures of the deck's last print, which goes missing as a whole if one measure fails
FIGURES = ("itail_ua", "phase_g_deg", "g400_us", "gout400_ns", "yres_re_ns", "ydc_re_ns", "g_us",
           "g_tuned_us", "mag_err_pct", "fres_hz", "rout_mohm", "zin_kohm", "rz_g", "op_count",
           "tune_steps")


def z_kohm(frequency, resistance=20e3, inductance=1e-3):
    """|Z| of the stand-in's own z node, R in parallel with L."""
    reactance = 2 * math.pi * frequency * inductance
    return resistance * reactance / math.hypot(resistance, reactance) / 1e3


def bench_parameters(folder):
    """Write the stand-ins' tail current, z load and Cu beside the sized bias replicas."""
    assert SIZED_PARAMETERS.is_file(), f"{SIZED_PARAMETERS} is missing, run make size"
    replicas = re.search(r"^\.subckt gmbias\b.*?^\.ends gmbias\s*$", SIZED_PARAMETERS.read_text(),
                         re.S | re.M)
    assert replicas, f"{SIZED_PARAMETERS} has no gmbias subcircuit"
    path = folder / "gm_bench.inc"
    path.write_text("\n".join([
        "* stand-in bench parameters",
        ".param itail_nom=0.5u",
        f".param cz_side={CZ_SIDE:.4f}u",
        f".param cu_side={CU_SIDE:.4f}u",
        ".csparam tune_temp_1 = 27",
        ".csparam tune_start_1 = 0.5e-6",
        ".csparam tune_temp_2 = 85",
        ".csparam tune_start_2 = 0.5e-6",
        ".csparam tune_temp_3 = -40",
        ".csparam tune_start_3 = 0.5e-6",
        ".csparam tune_slope = 1",
        replicas.group(0),
        "",
    ]))
    return path


def bench_deck(folder):
    """benches/gm.sp with its sized include moved to the test's own."""
    bench = (ROOT / "benches/gm.sp").read_text()
    assert bench.count(INCLUDE) == 1, f"benches/gm.sp has no single '{INCLUDE}'"
    return bench.replace(INCLUDE, f".include {bench_parameters(folder)}")


def standin(cell):
    """The stand-in with its tail drawn as the sized itune diode, so that it mirrors 1:1."""
    text = (ROOT / "tests/cases" / cell).read_text()
    diode = re.search(r"^xtail itail itail vdd vdd sg13_hv_pmos (.+)$",
                      SIZED_PARAMETERS.read_text(), re.M)
    assert diode, f"{SIZED_PARAMETERS} has no itune diode"
    drawn = "xtail sense itail vdd vdd sg13_hv_pmos w=4u l=4u ng=1"
    assert text.count(drawn) == 1, f"{cell} has no single '{drawn}'"
    return text.replace(drawn, f"xtail sense itail vdd vdd sg13_hv_pmos {diode.group(1)}")


def run_bench(folder, cell):
    """Run benches/gm.sp with a stand-in cell, return the printed figures."""
    assert MODELS.is_dir(), f"{MODELS} is missing"
    ngspice.spiceinit(folder)
    deck = HEADER + standin(cell) + bench_deck(folder)
    (folder / "run.sp").write_text(deck)
    print(f"running ngspice on {cell}", flush=True)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr[-2000:]
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M):
        figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"not printed: {', '.join(missing)}, see {folder / 'run.log'}"

    # The stand-in's tail (4/4 um) mirrors the sized replica's, so the bias current
    # differs from its own, and the search must still find it in a few steps
    assert 0.05 < figures["itail_ua"] < 5, f"tuning ended at {figures['itail_ua']} uA"
    assert figures["tune_steps"] <= 8
    return figures


def integrator(figures):
    """Both integrator figures of a stand-in run, from the resonator and from its parts."""
    return (post.integrator_phase_deg(figures["yres_re_ns"], figures["ydc_re_ns"],
                                      figures["g400_us"]),
            post.phase_sum_deg(figures["phase_g_deg"], figures["gout400_ns"], figures["g400_us"]))


def resonator_cu(folder, parameters):
    """Cu of the resonator's cmim lines in benches/gm.sp, as ngspice reads them."""
    assert MODELS.is_dir(), f"{MODELS} is missing"
    bench = (ROOT / "benches/gm.sp").read_text()
    lines = re.findall(r"^xcu\w+ \w+ \w+ cap_cmim .*$", bench, re.M)
    assert len(lines) == 2

    # Drive each Cu alone from an AC current, read C from its reactance at 1 MHz
    deck = [HEADER, f".include {parameters}"]
    measures = []
    for line in lines:
        name, plus, minus = line.split()[:3]
        deck += [line, f"i{name} 0 {plus} dc 0 ac 1", f"r{name} {plus} 0 1e12",
                 f"v{name} {minus} 0 0"]
        measures += [f"let cu_{name} = 1/(2*pi*1e6*mag(v({plus})))", f"print cu_{name}"]
    deck += [".control", "set num_threads=1", "ac lin 1 1meg 1meg", *measures, ".endc", ".end",
             ""]
    (folder / "cu.sp").write_text("\n".join(deck))
    print(f"running ngspice on the resonator's Cu with {parameters}", flush=True)
    run = subprocess.run(["ngspice", "-b", "cu.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=60)
    (folder / "cu.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr[-2000:]
    values = [float(value) for value in re.findall(r"^cu_\w+ = (\S+)$", run.stdout, re.M)]
    assert len(values) == 2, run.stdout[-2000:]
    return values


def test_resonator_cu_of_stand_in_parameters(tmp_path):
    for value in resonator_cu(tmp_path, bench_parameters(tmp_path)):
        assert value == pytest.approx(CU, rel=1e-3)


def test_resonator_cu_as_sized(tmp_path):
    # Check that the sized side comes out as a fraction of the chosen Cu, the rest
    # being the cells' own, so that a side off by a unit prefix is caught
    assert SIZED_PARAMETERS.is_file(), f"{SIZED_PARAMETERS} is missing, run make size"
    chosen = json.loads((ROOT / "build/size/bpf400k.json").read_text())["chosen"]["cu_pf"] * 1e-12
    for value in resonator_cu(tmp_path, SIZED_PARAMETERS):
        assert 0.5 * chosen < value < chosen


def test_pole_reads_as_lag(tmp_path):
    figures = run_bench(tmp_path, "gm_standin_pole.spice")
    assert figures["phase_g_deg"] == pytest.approx(-EXPECTED_DEG, abs=0.005)
    for value in integrator(figures):
        assert value == pytest.approx(-EXPECTED_DEG + LEAK_DEG, rel=0.01)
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
    assert figures["phase_g_deg"] == pytest.approx(EXPECTED_DEG, abs=0.005)
    for value in integrator(figures):
        assert value == pytest.approx(EXPECTED_DEG + LEAK_DEG, rel=0.01)
    assert figures["fres_hz"] == pytest.approx(400e3, rel=1e-3)


def test_output_loss_reads_as_lead(tmp_path):
    figures = run_bench(tmp_path, "gm_standin_loss.spice")
    print(f"integrator phase {integrator(figures)} against {LOSS_DEG:.5f} degree by hand")
    assert figures["phase_g_deg"] == pytest.approx(0.0, abs=1e-4)
    assert figures["gout400_ns"] == pytest.approx(50.0, rel=1e-3)
    for value in integrator(figures):
        assert value == pytest.approx(LOSS_DEG, rel=0.01)
