"""gm bench post script and loop-gain parser tests"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchmods import loops, post

ROOT = Path(__file__).resolve().parents[1]

# Trimmed log of `signoff sim signoff/bpf400k.toml gm --schematic --corner tt` on the
# Cu 1 pF cell with the resonator's integrator phase, and the sizing's predictions it was
# run against
CASES = ROOT / "tests/cases"
RUN_LOG = (CASES / "gm_tt_integrator_run.log").read_text()
PREDICTIONS = json.loads((CASES / "gm_predictions.json").read_text())
LOG = "\n".join(line for line in RUN_LOG.splitlines()
                if re.match(rf"^({'|'.join(post.NEEDED)}) = ", line))

# Logs of older benches: before the resonator's admittance was printed, and before rz_g
# and rout_mohm were
SIZED_RUN_LOG = (CASES / "gm_tt_sized_run.log").read_text()
OLD_RUN_LOG = (CASES / "gm_tt_run.log").read_text()


def write_predictions(path, corners=None):
    """Write a predictions file holding the given corners, by default the recorded ones."""
    data = {"predictions": PREDICTIONS["predictions"] if corners is None else corners}
    path.write_text(json.dumps(data))
    return path


def tt_with(**changes):
    return {"tt": {**PREDICTIONS["predictions"]["tt"], **changes}}


def run_post(folder, predictions, corner="tt"):
    env = {"SIGNOFF_DIR": str(folder), "GM_PREDICTIONS": str(predictions)}
    if corner is not None:
        env["SIGNOFF_CORNER"] = corner
    print(f"running gm_post.py at corner {corner}", flush=True)
    return subprocess.run([sys.executable, str(ROOT / "benches/gm_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# Relative error by hand
def test_error_of_one_percent():
    assert post.error_pct(5.05, 5.00) == pytest.approx(1.0, abs=1e-9)
    assert post.error_pct(4.95, 5.00) == pytest.approx(-1.0, abs=1e-9)


def test_doubled_and_halved_values():
    assert post.error_pct(8.8, 4.4) == pytest.approx(100.0, abs=1e-9)
    assert post.error_pct(2.2, 4.4) == pytest.approx(-50.0, abs=1e-9)


@pytest.mark.parametrize("prediction", [0.0, -4.4, math.nan])
def test_prediction_not_above_zero_fails(prediction):
    with pytest.raises(post.BenchError, match="cannot be compared"):
        post.error_pct(4.4, prediction)


# Report of the recorded run
def test_report_of_recorded_tt_run():
    # The sign-off's own post script printed these for the run: 2.529133 uS against
    # 2.51734 uS, 5.823111 uA against 5.824 uA, and the integrator phase from the
    # resonator and from its two parts
    results = post.report(post.read_figures(LOG), post.predictions(CASES / "gm_predictions.json",
                                                                   "tt"))
    assert results["g_pred_us"] == pytest.approx(2.51734, rel=1e-5)
    assert results["g_err_pct"] == pytest.approx(0.468561, rel=1e-4)
    assert results["idd_pred_ua"] == pytest.approx(5.824)
    assert results["idd_err_pct"] == pytest.approx(-0.0152635, rel=1e-4)
    assert results["phase_deg"] == pytest.approx(-0.0932223, rel=1e-5)
    assert results["phase_sum_deg"] == pytest.approx(-0.0964484, rel=1e-5)
    assert results["phase_agree_deg"] == pytest.approx(0.00322612, rel=1e-4)
    assert results["gout_ns"] == pytest.approx(1e3 / 99199.263545)
    assert results["itail_pred_ua"] == pytest.approx(0.211574, rel=1e-5)
    assert results["phase_pred_deg"] == pytest.approx(-0.0938851, rel=1e-5)
    assert results["phase_g_pred_deg"] == pytest.approx(0.294961, rel=1e-5)
    assert results["gout400_pred_ns"] == pytest.approx(-17.1014, rel=1e-5)
    assert results["rz_g_pred"] == pytest.approx(0.00624049, rel=1e-5)
    assert results["loop_q_pred"] == pytest.approx(0.550975, rel=1e-5)
    assert results["gout_pred_ns"] == pytest.approx(0.0110219, rel=1e-5)


def test_doubled_and_halved_g_read_as_errors():
    predicted = post.predictions(CASES / "gm_predictions.json", "tt")
    figures = post.read_figures(LOG)

    # Give the current its own prediction, so that g and idd swapped would show
    predicted["idd_ua"] = figures["idd_ua"] / 3
    doubled = post.report({**figures, "g_us": 2 * predicted["g_us"]}, predicted)
    halved = post.report({**figures, "g_us": predicted["g_us"] / 2}, predicted)
    assert doubled["g_err_pct"] == pytest.approx(100.0)
    assert halved["g_err_pct"] == pytest.approx(-50.0)
    assert doubled["idd_err_pct"] == pytest.approx(200.0)


# Predictions file
def test_predictions_of_each_corner(tmp_path):
    path = write_predictions(tmp_path / "bpf400k.json")
    for corner, values in PREDICTIONS["predictions"].items():
        predicted = post.predictions(path, corner)
        assert set(predicted) == set(post.PREDICTED)
        assert predicted == {name: values[name] for name in post.PREDICTED}


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(post.BenchError, match="run make size"):
        post.predictions(tmp_path / "bpf400k.json", "tt")


def test_garbled_predictions_fail(tmp_path):
    path = write_predictions(tmp_path / "bpf400k.json")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(post.BenchError, match="not valid JSON"):
        post.predictions(path, "tt")


def test_missing_corner_fails(tmp_path):
    path = write_predictions(tmp_path / "bpf400k.json", tt_with())
    with pytest.raises(post.BenchError, match="ss_85c"):
        post.predictions(path, "ss_85c")


def test_missing_figure_of_prediction_fails(tmp_path):
    corners = tt_with()
    del corners["tt"]["rz_g"]
    path = write_predictions(tmp_path / "bpf400k.json", corners)
    with pytest.raises(post.BenchError, match="rz_g"):
        post.predictions(path, "tt")


@pytest.mark.parametrize("value", [
    "n/a",
    None,
    [4.4],
    {"value": 4.4},
    True,
    "4.4",
    math.nan,
])
def test_prediction_not_a_number_fails(tmp_path, value):
    path = write_predictions(tmp_path / "bpf400k.json", tt_with(phase_deg=value))
    with pytest.raises(post.BenchError, match="phase_deg|no readable prediction|not a number"):
        post.predictions(path, "tt")


# Post script
def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    write_curves(tmp_path / "zload.txt", [rlc(0.55), rlc(0.5)])
    result = run_post(tmp_path, write_predictions(tmp_path / "bpf400k.json"))
    assert result.returncode == 0, result.stderr
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    expected = ("g_pred_us", "g_err_pct", "idd_pred_ua", "idd_err_pct", "phase_deg",
                "phase_sum_deg", "phase_agree_deg", "phase_pred_deg", "phase_g_pred_deg",
                "gout400_pred_ns", "rz_g_pred", "loop_q_pred", "gout_pred_ns", "gout_ns",
                "itail_pred_ua", "sat_margin_v", "ops_stepped", "analyses", "loop_q")
    assert set(figures) == set(expected)

    # Figures the sign-off printed for the recorded run
    assert figures["g_err_pct"] == pytest.approx(0.468561)
    assert figures["idd_err_pct"] == pytest.approx(-0.0152635)
    assert figures["phase_deg"] == pytest.approx(-0.0932223)
    assert figures["phase_agree_deg"] == pytest.approx(0.00322612)
    assert figures["gout_ns"] == pytest.approx(0.0100807)
    assert figures["sat_margin_v"] == pytest.approx(0.515133)
    assert figures["ops_stepped"] == 5
    assert figures["analyses"] == 5
    assert figures["loop_q"] == pytest.approx(0.55, rel=2e-3)


def test_post_without_corner_fails(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    write_curves(tmp_path / "zload.txt", [rlc(0.55), rlc(0.5)])
    result = run_post(tmp_path, write_predictions(tmp_path / "bpf400k.json"), corner=None)
    assert result.returncode == 1
    assert "SIGNOFF_CORNER" in result.stderr


@pytest.mark.parametrize("name", ["g_us", "idd_ua"])
@pytest.mark.parametrize("value", [0.0, -4.4])
def test_post_with_prediction_not_above_zero_fails(tmp_path, name, value):
    (tmp_path / "run.log").write_text(RUN_LOG)
    write_curves(tmp_path / "zload.txt", [rlc(0.55), rlc(0.5)])
    result = run_post(tmp_path, write_predictions(tmp_path / "bpf400k.json",
                                                  tt_with(**{name: value})))
    assert result.returncode == 1
    assert f"a prediction of {value} cannot be compared" in result.stderr


def test_post_without_predictions_fails(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    write_curves(tmp_path / "zload.txt", [rlc(0.55), rlc(0.5)])
    result = run_post(tmp_path, tmp_path / "bpf400k.json")
    assert result.returncode == 1
    assert "make size" in result.stderr


def test_post_without_log_fails(tmp_path):
    result = run_post(tmp_path, write_predictions(tmp_path / "bpf400k.json"))
    assert result.returncode == 1
    assert "run.log" in result.stderr


def test_post_without_curves_fails(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    result = run_post(tmp_path, write_predictions(tmp_path / "bpf400k.json"))
    assert result.returncode == 1
    assert "zload.txt" in result.stderr


# Figures of the run log
def test_recorded_log_holds_every_needed_figure():
    figures = post.read_figures(RUN_LOG)
    assert figures == {"g_us": 2.529133, "idd_ua": 5.8231110518, "phase_g_deg": 0.2963695775,
                       "g400_us": 2.5132243556, "gout400_ns": -17.23058478,
                       "yres_re_ns": -8.178214552, "ydc_re_ns": 3.1662869838e-08,
                       "rz_g": 0.0063594911442, "rout_mohm": 99199.263545, "op_count": 5.0}


def test_log_of_older_bench_fails():
    with pytest.raises(post.BenchError, match="phase_g_deg, g400_us, gout400_ns, yres_re_ns"):
        post.read_figures(SIZED_RUN_LOG)
    with pytest.raises(post.BenchError, match="rz_g, rout_mohm"):
        post.read_figures(OLD_RUN_LOG)


def test_missing_figure_fails():
    with pytest.raises(post.BenchError, match="rout_mohm"):
        post.read_figures(LOG.replace("rout_mohm", "rout_kohm"))


def test_garbled_figure_fails():
    with pytest.raises(post.BenchError, match="not a number"):
        post.read_figures(LOG.replace("2.5291330000e+00", "nan(0x)"))
    with pytest.raises(post.BenchError, match="yres_re_ns"):
        post.read_figures(LOG.replace("-8.178214552e+00", "-8.17x"))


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


def test_least_saturation_margin_in_both_orders():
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
    # sat_margin_v of the sign-off's own post script for the recorded run
    margin, count = post.saturation_margin(RUN_LOG)
    assert count == 52
    assert margin == pytest.approx(0.515133)


# Integrator phase from the resonator and from its two parts
def test_integrator_phase_by_hand():
    # Re(Y) = 2 g phi: 2 x 2500 nS x -0.1 degree in radians is -8.7266 nS
    assert post.integrator_phase_deg(-8.726646, 0.0, 2.5) == pytest.approx(-0.1, rel=1e-5)
    assert post.integrator_phase_deg(+8.726646, 0.0, 2.5) == pytest.approx(+0.1, rel=1e-5)

    # 100 Mohm alone across each Cu adds 2 x 10 nS, which must come off
    assert post.integrator_phase_deg(-8.726646 + 20.0, 20.0, 2.5) == pytest.approx(-0.1, rel=1e-5)


def test_phase_sum_by_hand():
    # -17.4533 nS over 2.5 uS is -0.4 degree of lag beside +0.3 degree of g
    assert post.phase_sum_deg(0.3, -17.453293, 2.5) == pytest.approx(-0.1, rel=1e-5)


@pytest.mark.parametrize("g_us", [0.0, -2.5])
def test_phase_with_g_not_above_zero_fails(g_us):
    with pytest.raises(post.BenchError, match="cannot scale"):
        post.integrator_phase_deg(-8.7, 0.0, g_us)
    with pytest.raises(post.BenchError, match="cannot scale"):
        post.phase_sum_deg(0.3, -17.4, g_us)


def figures_with(phase_deg, sum_deg, ydc_ns=0.0, g_us=2.5):
    """Bench figures whose resonator and parts give the two phases."""
    yres = 2 * g_us * 1e3 * math.radians(phase_deg) + ydc_ns
    gout = g_us * 1e3 * math.radians(sum_deg - 0.3)
    return {**post.read_figures(LOG), "g400_us": g_us, "phase_g_deg": 0.3,
            "gout400_ns": gout, "yres_re_ns": yres, "ydc_re_ns": ydc_ns}


@pytest.mark.parametrize("sign", [+1, -1])
def test_agreement_just_past_limit_reads_past_it(sign):
    predicted = PREDICTIONS["predictions"]["tt"]
    inside = post.report(figures_with(-0.05 + sign * 0.0199, -0.05), predicted)
    outside = post.report(figures_with(-0.05 + sign * 0.0201, -0.05), predicted)
    assert abs(inside["phase_agree_deg"]) < 0.02
    assert abs(outside["phase_agree_deg"]) > 0.02
    assert outside["phase_agree_deg"] * sign > 0


def test_dc_path_taken_off_with_the_wrong_sign_fails_the_agreement():
    # With 100 Mohm alone across each Cu the DC paths carry 20 nS at 400 kHz
    figures = figures_with(-0.05, -0.05, ydc_ns=20.0)
    right = post.integrator_phase_deg(figures["yres_re_ns"], figures["ydc_re_ns"], 2.5)
    wrong = post.integrator_phase_deg(figures["yres_re_ns"], -figures["ydc_re_ns"], 2.5)
    total = post.phase_sum_deg(0.3, figures["gout400_ns"], 2.5)
    assert abs(right - total) < 1e-6
    assert abs(wrong - total) > 0.02


# Operating points that needed stepping
def test_stepped_operating_points_of_recorded_run():
    assert post.stepped_operating_points(RUN_LOG) == (5, 5)


def test_operating_point_without_stepping_is_not_counted():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert post.stepped_operating_points(text) == (1, 2)


def test_operating_point_that_every_fallback_failed_fails():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n")
    with pytest.raises(post.BenchError, match="analysis 1 found no operating point"):
        post.stepped_operating_points(text)


def test_log_without_analysis_fails():
    with pytest.raises(post.BenchError, match="no analysis"):
        post.stepped_operating_points(LOG)


def test_margin_of_older_recorded_run():
    margin, count = post.saturation_margin(OLD_RUN_LOG)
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


def test_least_phase_margin_in_both_orders():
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
