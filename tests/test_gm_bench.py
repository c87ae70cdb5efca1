"""gm bench post script and loop-gain parser tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("gm_post")
loops = load("loops")

LOG = """idd_ua = 4.000200e+00
g_us = 9.885080e+00
pair_gm_us = 2.295401e+01
pair_n = 1.361520e+00
rdeg_kohm = 1.029625e+01
"""


# Check the prediction against a hand calculation
def test_prediction_by_hand():
    # n gm R = 1.36 * 20 uS * 10 kohm = 0.272, so g = 20 uS / 2.272 = 8.8028 uS.
    # A gm/(1 + n gm R) slip would give 15.7 uS and a missing factor 2 twice that.
    assert post.predict_g(20e-6, 1.36, 10e3) == pytest.approx(8.8028e-6, rel=1e-4)


def test_prediction_matches_recorded_tt_run():
    # Figures of `signoff sim signoff/bpf400k.toml gm --schematic --corner tt`,
    # where the cell's short-circuit g came out at 9.8851 uS.
    results = post.report(post.read_figures(LOG), {"tail": 1.0, "cascode": 0.6,
                                                   "regulator": 0.2, "cmfb": 0.2})
    assert results["g_pred_us"] == pytest.approx(9.8864, rel=1e-3)
    assert abs(results["g_err_pct"]) < 0.1
    assert results["idd_pred_ua"] == pytest.approx(4.0)


def test_doubled_g_reads_as_error():
    results = post.report(post.read_figures(LOG.replace("g_us = 9.885080e+00", "g_us = 19.77")),
                          {"tail": 1.0, "cascode": 0.6, "regulator": 0.2, "cmfb": 0.2})
    assert results["g_err_pct"] == pytest.approx(100, abs=0.5)


def test_missing_figure_fails():
    with pytest.raises(post.BenchError, match="pair_n"):
        post.read_figures(LOG.replace("pair_n", "pair_x"))


def test_garbled_figure_fails():
    with pytest.raises(post.BenchError, match="not a number"):
        post.read_figures(LOG.replace("1.361520e+00", "nan(0x)"))


def test_bad_budget_fails():
    with pytest.raises(post.BenchError, match="cmfb"):
        post.predict_current({"tail": 1.0, "cascode": 0.6, "regulator": 0.2})


def test_post_without_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/gm_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "run.log" in result.stderr


def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = subprocess.run([sys.executable, str(ROOT / "benches/gm_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "g_err_pct = " in result.stdout


# Loop-gain deck
NETLIST = """* cells
.subckt gm_fc inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss
xcasnp outp gp zp vss sg13_hv_nmos w=4u l=1u ng=1
xcasnn outn gn zn vss sg13_hv_nmos w=4u l=1u ng=1
xcma1 x outp ta vdd sg13_hv_pmos w=1u
+ l=10u ng=1
xcmb1 x outn tb vdd sg13_hv_pmos w=1u l=10u ng=1
xcma2 cmc vcm ta vdd sg13_hv_pmos w=1u l=10u ng=1
.ends gm_fc
"""


def test_break_moves_only_the_cascode_gate():
    text, moved = loops.break_gate(NETLIST, "gm_fc", "gm_fc_reg", "gpb", {"gp"}, {"outp"},
                                   {"zp"}, expose=("gp",))
    assert moved == 1
    assert "xcasnp outp gpb zp vss" in text
    assert "xcasnn outn gn zn vss" in text
    assert text.splitlines()[0].endswith("vss gpb gp")


def test_break_of_cmfb_inputs_joins_continuations():
    text, moved = loops.break_gate(NETLIST, "gm_fc", "gm_fc_cm", "cmi", {"outp", "outn"},
                                   {"x"}, model="sg13_hv_pmos")
    assert moved == 2
    assert "xcma2 cmc vcm ta" in text


def test_break_without_device_fails():
    with pytest.raises(loops.LoopError, match="no sg13_hv_nmos"):
        loops.break_gate(NETLIST, "gm_fc", "b", "gpb", {"gq"}, {"outp"})


def test_missing_cell_fails():
    with pytest.raises(loops.LoopError, match="no subcircuit"):
        loops.subcircuit(NETLIST, "nokit_cell")


def margins_from(first, second):
    values = {}
    for key in ("reg_held", "reg_light", "reg_heavy", "cm_light", "cm_heavy"):
        values.update({f"ph_{key}": -100.0, f"ugf_{key}": 1e5, f"t0_{key}": 50.0})
    values["ph_reg_light"], values["ph_reg_heavy"] = first, second
    values["ph_cm_light"], values["ph_cm_heavy"] = second, first
    return loops.margins(values)


def test_least_margin_in_both_orders():
    assert margins_from(-130.0, -110.0)["pm_reg_deg"] == pytest.approx(50.0)
    assert margins_from(-110.0, -130.0)["pm_reg_deg"] == pytest.approx(50.0)
    assert margins_from(-130.0, -110.0)["pm_cmfb_deg"] == pytest.approx(50.0)
    assert margins_from(-110.0, -130.0)["pm_cmfb_deg"] == pytest.approx(50.0)


def test_missing_crossing_fails():
    values = {"ph_reg_held": -100.0, "t0_reg_held": 40.0}
    with pytest.raises(loops.LoopError, match="no unity-gain crossing"):
        loops.margins(values)


def test_loop_without_gain_fails():
    values = {}
    for key in ("reg_held", "reg_light", "reg_heavy", "cm_light", "cm_heavy"):
        values.update({f"ph_{key}": -100.0, f"ugf_{key}": 1e5, f"t0_{key}": 50.0})
    values["t0_cm_heavy"] = -3.0
    with pytest.raises(loops.LoopError, match="not above 0 dB"):
        loops.margins(values)
