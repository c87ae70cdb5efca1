"""gm bench post script and loop-gain parser tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchmods import loops, post

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests/cases"
RUN_LOG = (CASES / "gm_tt_run.log").read_text()
LOG = "\n".join(line for line in RUN_LOG.splitlines()
                if re.match(r"^(idd_ua|g_us|pair_gm_us|pair_n|rdeg_kohm) = ", line))
BUDGET = {"tail": 0.5, "cascode": 1.6, "regulator": 0.05, "cmfb": 0.15}


# Check the prediction against a hand calculation
def test_prediction_by_hand():
    # n gm R = 1.36 * 20 uS * 10 kohm = 0.272, so g = 20 uS / 2.272 = 8.8028 uS.
    # A gm/(1 + n gm R) slip would give 15.7 uS and a missing factor 2 twice that.
    assert post.predict_g(20e-6, 1.36, 10e3) == pytest.approx(8.8028e-6, rel=1e-4)


def test_prediction_matches_recorded_tt_run():
    # Figures of `signoff sim signoff/bpf400k.toml gm --schematic --corner tt`,
    # where the cell's short-circuit g came out at 4.9556 uS.
    results = post.report(post.read_figures(LOG), BUDGET)
    assert results["g_pred_us"] == pytest.approx(4.9553, rel=1e-3)
    assert abs(results["g_err_pct"]) < 0.1
    assert results["idd_pred_ua"] == pytest.approx(4.6)


def test_doubled_g_reads_as_error():
    results = post.report(post.read_figures(LOG.replace("g_us = 4.9556220000e+00", "g_us = 9.911")),
                          BUDGET)
    assert results["g_err_pct"] == pytest.approx(100, abs=0.5)


def test_missing_figure_fails():
    with pytest.raises(post.BenchError, match="pair_n"):
        post.read_figures(LOG.replace("pair_n", "pair_x"))


def test_garbled_figure_fails():
    with pytest.raises(post.BenchError, match="not a number"):
        post.read_figures(LOG.replace("1.3622976526e+00", "nan(0x)"))


def test_bad_budget_fails():
    with pytest.raises(post.BenchError, match="cmfb"):
        post.predict_current({"tail": 1.0, "cascode": 0.6, "regulator": 0.2})


def test_post_without_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/gm_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "run.log" in result.stderr


def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    write_curves(tmp_path / "zload.txt", [rlc(0.55), rlc(0.5)])
    result = subprocess.run([sys.executable, str(ROOT / "benches/gm_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "g_err_pct = " in result.stdout
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(figures["loop_q"]) == pytest.approx(0.55, rel=2e-3)
    assert float(figures["sat_margin_v"]) == pytest.approx(0.48645)


def test_post_without_curves_fails(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    result = subprocess.run([sys.executable, str(ROOT / "benches/gm_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "zload.txt" in result.stderr


# Loop Q from the loaded z-node impedance
FREQUENCY = [10 ** (3 + k / 100) for k in range(501)]


def rlc(q, resistance=20e3, capacitance=0.8e-12):
    """|Z| of a parallel RLC with the given Q."""
    inductance = capacitance * (resistance / q) ** 2
    return [abs(1 / (1 / resistance + 1 / (2j * math.pi * f * inductance)
                     + 2j * math.pi * f * capacitance)) for f in FREQUENCY]


def write_curves(path, curves):
    rows = []
    for index, frequency in enumerate(FREQUENCY):
        cells = []
        for curve in curves:
            cells += [f"{frequency:.9e}", f"{curve[index]:.9e}"]
        rows.append(" ".join(cells))
    path.write_text("\n".join(rows) + "\n")


def test_q_of_rlc_by_hand():
    # Q = R sqrt(C/L): 20 kohm, 0.8 pF and 0.8 pF (20 kohm / 0.6)^2 = 0.889 mH give 0.6
    q, peak = post.resonance_q(FREQUENCY, rlc(0.6))
    assert q == pytest.approx(0.6, rel=2e-3)
    assert peak == pytest.approx(1 / (2 * math.pi * math.sqrt(0.8e-12 * 0.8e-12 * (20e3 / 0.6) ** 2)),
                                 rel=1e-3)


def test_q_just_past_limit_reads_past_it():
    assert post.resonance_q(FREQUENCY, rlc(0.705))[0] > 0.7
    assert post.resonance_q(FREQUENCY, rlc(0.695))[0] < 0.7


def test_larger_q_of_two_sides_in_both_orders(tmp_path):
    write_curves(tmp_path / "a.txt", [rlc(0.5), rlc(0.8)])
    write_curves(tmp_path / "b.txt", [rlc(0.8), rlc(0.5)])
    assert post.loop_q(tmp_path / "a.txt") == pytest.approx(0.8, rel=2e-3)
    assert post.loop_q(tmp_path / "b.txt") == pytest.approx(0.8, rel=2e-3)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(post.BenchError, match="zload"):
        post.loop_q(tmp_path / "zload.txt")


def test_garbled_curves_fail(tmp_path):
    path = tmp_path / "zload.txt"
    write_curves(path, [rlc(0.5), rlc(0.6)])
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(post.BenchError, match="not a number"):
        post.loop_q(path)
    path.write_text("1e3 2e3 3e3\n")
    with pytest.raises(post.BenchError, match="pairs of columns"):
        post.loop_q(path)
    path.write_text("1e3 2e3\n2e3 3e3 4e3 5e3\n")
    with pytest.raises(post.BenchError, match="unequal length"):
        post.loop_q(path)


def test_peak_at_sweep_end_fails():
    rising = [float(k) for k in range(len(FREQUENCY))]
    with pytest.raises(post.BenchError, match="end of the sweep"):
        post.resonance_q(FREQUENCY, rising)


# Saturation margin from ngspice's show blocks
SHOW = """     device n.xdut1.xsinkp.nsg13_ n.xdut2.xcasnp.nsg13_ n.xb1.xtail.nsg13_hv_ n.xdut1.x0.nsg13_hv_
      model xdut1.xsinkp:sg13g2_h xdut2.xcasnp:sg13g2_h xb1.xtail:sg13g2_hv_p xdut1.x0:sg13g2_hv_p
        vds              {first}               {second}               0.01                  0
       vdss              0.2                   0.2                    0.5                   0.3
        ids              1.4e-06               1.6e-06                1e-06                 {dummy}
"""


def show(first, second, dummy=0):
    return SHOW.format(first=first, second=second, dummy=dummy)


def test_least_margin_in_both_orders():
    assert post.saturation_margin(show(0.5, 0.4))[0] == pytest.approx(0.2)
    assert post.saturation_margin(show(0.4, 0.5))[0] == pytest.approx(0.2)


def test_margin_ignores_devices_outside_the_cell_and_dummies():
    margin, count = post.saturation_margin(show(0.5, 0.6))
    assert count == 2
    assert margin == pytest.approx(0.3)


def test_device_without_drain_voltage_but_with_current_counts():
    margin, count = post.saturation_margin(show(0.5, 0.6, dummy=1e-9))
    assert count == 3
    assert margin == pytest.approx(-0.3)


def test_margin_just_under_limit():
    assert post.saturation_margin(show(0.299, 0.5))[0] < 0.1


def test_margin_of_recorded_run():
    margin, count = post.saturation_margin(RUN_LOG)
    assert count == 52
    assert margin == pytest.approx(0.48645)


def test_missing_show_fails():
    with pytest.raises(post.BenchError, match="no vds and vdss"):
        post.saturation_margin(LOG)


def test_garbled_show_fails():
    with pytest.raises(post.BenchError, match="unreadable"):
        post.saturation_margin(show("0.5x", 0.4))
    with pytest.raises(post.BenchError, match="unreadable"):
        post.saturation_margin(show(0.5, 0.4).replace("        ids", "        idx"))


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


def test_break_finds_extracted_device_with_swapped_diffusions():
    swapped = NETLIST.replace("xcasnp outp gp zp vss", "x33 zp gp outp vss")
    text, moved = loops.break_gate(swapped, "gm_fc", "gm_fc_reg", "gpb", {"gp"}, {"outp"},
                                   {"zp"}, expose=("gp",))
    assert moved == 1
    assert "x33 zp gpb outp vss" in text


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
