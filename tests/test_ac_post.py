"""Filter ac bench post script tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benchmods import ac_post

ROOT = Path(__file__).resolve().parents[1]

LIMITS = {"ripple_band_hz": (380e3, 420e3), "ripple_max_db": 0.5,
          "stopband_hz": (310.7e3, 515.0e3)}

# Points per decade of the bench's sweep
DECADE = 2000


def sweep(extra=()):
    """Log sweep of about 200 kHz to 800 kHz with a point on 400 kHz and on every extra one."""
    steps = np.arange(-603, 604)
    frequency = 400e3 * 10 ** (steps / DECADE)
    return np.union1d(frequency, np.asarray(extra, dtype=float))


def second_order(frequency, centre=400e3, q=10.0):
    """Gain in dB of |H| = 1 / sqrt(1 + Q^2 (f/f0 - f0/f)^2)."""
    detune = frequency / centre - centre / frequency
    return -10 * np.log10(1 + (q * detune) ** 2)


def shaped(knots, extra=()):
    """Sweep of a gain that is linear in dB against log frequency between knots (Hz, dB).

    The knots are placed on sweep points, so a figure read there is exact."""
    points, levels = zip(*sorted(knots))
    frequency = sweep(extra=(*points, *extra))
    gain = np.interp(np.log(frequency), np.log(points), levels)
    return frequency, gain


def band_pass(lower_floor=-60.0, upper_floor=-60.0, inside=()):
    """Flat passband from 370 kHz to 430 kHz with skirts to a flat floor on each side."""
    knots = [(330e3, lower_floor), (370e3, 0.0), (430e3, 0.0), (490e3, upper_floor), *inside]
    return shaped(knots)


def show(name, results):
    print(name, " ".join(f"{key}={value:.6g}" for key, value in results.items()), flush=True)
    return results


def write_sweep(path, frequency, gain, header="frequency gain_db"):
    rows = "".join(f" {f:.12e}  {g:.12e}\n" for f, g in zip(frequency, gain))
    path.write_text(f"{header}\n{rows}")
    return path


def coarse_sweep():
    """50 points a decade from 10 kHz to 20 MHz, as the deck's coarse sweep."""
    return 10e3 * 10 ** (np.arange(166) / 50)


def write_sweeps(folder, response=second_order):
    """The deck's two files of one response: the coarse sweep and the fine one."""
    for name, frequency in zip(ac_post.SWEEPS, (coarse_sweep(), sweep())):
        write_sweep(folder / name, frequency, response(frequency))


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = ac_post.main()
    out, err = capsys.readouterr()
    print(f"main returned {code}: {err.strip() or out.strip()}")
    return code, out, err


def assert_fails(code, out, err):
    assert code != 0
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("ac post: ")
    assert "Traceback" not in err


# Hand check on a second-order band-pass
def test_second_order_band_pass_by_hand():
    frequency = sweep()
    results = show("second order", ac_post.figures(frequency, second_order(frequency), LIMITS))

    # At 380 kHz f/f0 - f0/f = 0.95 - 1/0.95 = -0.1026316, Q times that is -1.026316 and
    # its square 1.053324, so the gain is 10 log10(2.053324) = 3.124575 dB below the
    # peak of 400 kHz. At 420 kHz 1.05 - 1/1.05 = 0.0976190 gives 0.952948 and
    # 2.906906 dB, so 380 kHz holds the minimum of the band.
    assert results["ripple_db"] == pytest.approx(3.124575, abs=1e-5)
    assert results["ripple_pass"] == 0

    # At 310.7 kHz 0.77675 - 1/0.77675 = -0.5106655, squared times Q^2 26.07793, so
    # 10 log10(27.07793) = 14.326154 dB. At 515 kHz 1.2875 - 1/1.2875 = 0.5108010 gives
    # 26.09176 and 14.328373 dB. The 310.7 kHz edge has the larger gain.
    assert results["stopband_db"] == pytest.approx(14.326154, abs=1e-4)

    # The 3 dB points lie at f0 times and over the same ratio
    assert results["f0_hz"] == pytest.approx(400e3, rel=1e-4)
    assert results["gain_db"] == pytest.approx(0.0, abs=1e-12)


def test_second_order_off_grid_centre():
    # Move the centre between points so that the peak is not sampled
    frequency = sweep()
    results = show("centre 401.3 kHz",
                   ac_post.figures(frequency, second_order(frequency, centre=401.3e3), LIMITS))
    assert results["f0_hz"] == pytest.approx(401.3e3, rel=1e-4)
    assert results["gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_gain_offset_moves_peak_only():
    frequency = sweep()
    flat = ac_post.figures(frequency, second_order(frequency), LIMITS)
    raised = show("raised 6 dB", ac_post.figures(frequency, second_order(frequency) + 6.0,
                                                 LIMITS))
    assert raised["gain_db"] == pytest.approx(6.0, abs=1e-12)
    for name in ("f0_hz", "ripple_db", "stopband_db"):
        assert raised[name] == pytest.approx(flat[name], rel=1e-12)


# Ripple limit
@pytest.mark.parametrize("ripple, passed", [(0.499, 1), (0.5, 1), (0.501, 0)])
def test_ripple_at_the_limit(ripple, passed):
    frequency, gain = band_pass(inside=[(390e3, 0.25), (410e3, 0.25 - ripple)])
    results = show(f"ripple {ripple}", ac_post.figures(frequency, gain, LIMITS))
    assert results["ripple_db"] == pytest.approx(ripple, abs=1e-9)
    assert results["ripple_pass"] == passed


@pytest.mark.parametrize("first, second", [(0.2, -0.15), (-0.15, 0.2)])
def test_ripple_in_either_order(first, second):
    # Maximum before minimum, then the reverse
    frequency, gain = band_pass(inside=[(390e3, first), (410e3, second)])
    results = show(f"ripple {first} then {second}", ac_post.figures(frequency, gain, LIMITS))
    assert results["ripple_db"] == pytest.approx(0.35, abs=1e-9)
    assert results["gain_db"] == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("edge", [380e3, 420e3])
def test_ripple_includes_band_edge_between_points(edge):
    # Put a dip on each side just outside the band, so that only the interpolated edge
    # value sees the slope
    dip = edge * (0.99 if edge < 400e3 else 1.01)
    frequency, gain = band_pass(inside=[(dip, -1.0), (400e3, 0.0)])
    assert not np.any(frequency == edge)
    results = show(f"edge {edge:.0f}", ac_post.figures(frequency, gain, LIMITS))
    share = math.log(edge / dip) / math.log(400e3 / dip)
    expected = 1.0 - share
    assert results["ripple_db"] == pytest.approx(expected, abs=1e-9)


# Stopband
@pytest.mark.parametrize("lower, upper, expected", [(-44.0, -51.0, 44.0), (-51.0, -44.0, 44.0),
                                                    (-47.0, -52.5, 47.0), (-52.5, -47.0, 47.0)])
def test_stopband_takes_worse_side(lower, upper, expected):
    frequency, gain = band_pass(lower_floor=lower, upper_floor=upper)
    results = show(f"floors {lower} and {upper}", ac_post.figures(frequency, gain, LIMITS))
    assert results["stopband_db"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("edge", [310.7e3, 515.0e3])
def test_stopband_worst_exactly_at_edge(edge):
    # A lobe whose top sits on the edge, with the passband side of it outside the range
    inward = 1.02 if edge < 400e3 else 1 / 1.02
    lobe = [(edge / inward, -70.0), (edge, -41.5), (edge * inward, -70.0)]
    frequency, gain = shaped([(300e3, -70.0), (345e3, -70.0), (370e3, 0.0), (430e3, 0.0),
                              (480e3, -70.0), (530e3, -70.0), *lobe])
    assert np.any(frequency == edge)
    results = show(f"lobe at {edge:.0f}", ac_post.figures(frequency, gain, LIMITS))
    assert results["stopband_db"] == pytest.approx(41.5, abs=1e-9)


@pytest.mark.parametrize("edge", [310.7e3, 515.0e3])
def test_stopband_lobe_just_inside_edge_is_left_out(edge):
    # The same lobe moved 1 % towards the passband only reaches the edge on its slope
    inward = 1.02 if edge < 400e3 else 1 / 1.02
    top = edge * 1.01 if edge < 400e3 else edge / 1.01
    lobe = [(top / inward, -70.0), (top, -41.5), (top * inward, -70.0)]
    frequency, gain = shaped([(300e3, -70.0), (345e3, -70.0), (370e3, 0.0), (430e3, 0.0),
                              (480e3, -70.0), (530e3, -70.0), *lobe])
    results = show(f"lobe inside {edge:.0f}", ac_post.figures(frequency, gain, LIMITS))
    share = math.log(edge / top) / math.log(inward)
    expected = 41.5 + 28.5 * abs(share)
    assert 41.5 < results["stopband_db"] < 70.0
    assert results["stopband_db"] == pytest.approx(expected, abs=1e-6)


def test_stopband_edge_between_points():
    # The lower skirt runs through 310.7 kHz, which is not a sweep point
    frequency, gain = shaped([(250e3, -60.0), (370e3, 0.0), (430e3, 0.0), (490e3, -70.0)])
    assert not np.any(frequency == 310.7e3)
    results = show("skirt through edge", ac_post.figures(frequency, gain, LIMITS))
    share = math.log(310.7e3 / 250e3) / math.log(370e3 / 250e3)
    assert results["stopband_db"] == pytest.approx(60.0 * (1 - share), abs=1e-9)


# Refused sweeps
def test_sweep_short_of_upper_edge_fails():
    frequency = sweep()
    frequency = frequency[frequency <= 500e3]
    with pytest.raises(ac_post.BenchError, match="does not cover"):
        ac_post.figures(frequency, second_order(frequency), LIMITS)


def test_sweep_short_of_lower_edge_fails():
    frequency = sweep()
    frequency = frequency[frequency >= 320e3]
    with pytest.raises(ac_post.BenchError, match="does not cover"):
        ac_post.figures(frequency, second_order(frequency), LIMITS)


def test_no_lower_crossing_fails():
    frequency, gain = shaped([(200e3, -2.0), (370e3, 0.0), (430e3, 0.0), (490e3, -60.0)])
    with pytest.raises(ac_post.BenchError, match="no lower 3 dB point"):
        ac_post.figures(frequency, gain, LIMITS)


def test_peak_at_sweep_end_fails():
    frequency = sweep()
    with pytest.raises(ac_post.BenchError, match="no upper 3 dB point"):
        ac_post.figures(frequency, 40 * np.log10(frequency / 800e3), LIMITS)


# Limits from the specification
def test_limits_of_specification():
    limits = ac_post.read_limits(ac_post.SPEC)
    print("limits", limits)
    assert limits == LIMITS


def test_missing_specification_fails(tmp_path):
    with pytest.raises(ac_post.BenchError, match="bpf400k.toml"):
        ac_post.read_limits(tmp_path / "bpf400k.toml")


@pytest.mark.parametrize("text, message", [
    ("[window\n", "not valid TOML"),
    ("[filter]\nstopband_hz = [310.7e3, 515.0e3]\n", "window"),
    ("[filter]\nstopband_hz = [310.7e3]\n[window]\nripple_band_hz = [380e3, 420e3]\n"
     "ripple_max_db = 0.5\n", "stopband_hz"),
    ("[filter]\nstopband_hz = [310.7e3, 515.0e3]\n[window]\nripple_band_hz = [420e3, 380e3]\n"
     "ripple_max_db = 0.5\n", "ripple_band_hz"),
    ("[filter]\nstopband_hz = [310.7e3, 515.0e3]\n[window]\nripple_band_hz = [380e3, 420e3]\n"
     "ripple_max_db = \"0.5\"\n", "ripple_max_db"),
])
def test_unreadable_specification_fails(tmp_path, text, message):
    path = tmp_path / "bpf400k.toml"
    path.write_text(text)
    with pytest.raises(ac_post.BenchError, match=message):
        ac_post.read_limits(path)


# Post script on a run folder
# Log of `signoff sim signoff/bpf400k.toml ac --schematic --corner tt`, whole
RUN_LOG = ROOT / "tests/cases/ac_tt_run.log"


def test_main_prints_figures(monkeypatch, capsys, tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "run.log").write_text(RUN_LOG.read_text())
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0, err
    assert err == ""
    lines = out.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    results = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert list(results) == ["f0_hz", "ripple_db", "ripple_pass", "stopband_db", "gain_db",
                             "f0_fres_pct", "op_stepped"]
    assert all(math.isfinite(value) for value in results.values())
    assert results["f0_hz"] == pytest.approx(400e3, rel=1e-4)
    assert results["ripple_db"] == pytest.approx(3.124575, abs=1e-4)
    assert results["ripple_pass"] == 0
    assert results["stopband_db"] == pytest.approx(14.32615, abs=1e-4)


def test_script_run_as_signoff_does(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "run.log").write_text(RUN_LOG.read_text())
    print("running ac_post.py", flush=True)
    result = subprocess.run([sys.executable, "benches/ac_post.py"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert "f0_hz = 400000" in result.stdout.splitlines()


def test_script_without_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/ac_post.py"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "Traceback" not in result.stderr


def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = ac_post.main()
    out, err = capsys.readouterr()
    print(err.strip())
    assert_fails(code, out, err)
    assert "SIGNOFF_DIR" in err


def test_main_without_specification_fails(monkeypatch, capsys, tmp_path):
    write_sweeps(tmp_path)
    monkeypatch.setattr(ac_post, "SPEC", tmp_path / "bpf400k.toml")
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert_fails(code, out, err)
    assert "bpf400k.toml" in err


def sweep_text(frequency=None, gain=None):
    frequency = sweep() if frequency is None else frequency
    gain = second_order(frequency) if gain is None else gain
    return "".join(f" {f:.12e}  {g:.12e}\n" for f, g in zip(frequency, gain))


def garbled_row(text):
    lines = text.splitlines(keepends=True)
    lines[100] = " 2.400000e+05  overflow\n"
    return "".join(lines)


def nan_row(text):
    lines = text.splitlines(keepends=True)
    lines[100] = " 2.400000e+05  nan\n"
    return "".join(lines)


def falling_rows(text):
    lines = text.splitlines(keepends=True)
    lines[100], lines[101] = lines[101], lines[100]
    return "".join(lines)


def short_rows(text):
    frequency = sweep()
    frequency = frequency[frequency <= 500e3]
    return sweep_text(frequency)


@pytest.mark.parametrize("content, message", [
    (None, "no data written"),
    ("", "no data rows"),
    ("frequency gain_db\n", "no data rows"),
    ("frequency gain\n" + sweep_text(), "gain_db"),
    ("frequency gain_db\n" + garbled_row(sweep_text()), "unreadable row"),
    ("frequency gain_db\n" + nan_row(sweep_text()), "not finite"),
    ("frequency gain_db\n" + falling_rows(sweep_text()), "does not rise"),
    ("frequency gain_db\n" + short_rows(sweep_text()), "does not cover"),
    ("frequency gain_db\n 4.0e+05  0.0  1.0\n", "columns"),
], ids=["missing", "empty", "header only", "no gain_db", "text", "nan", "falling",
        "short", "extra column"])
def test_main_refuses_bad_sweep(monkeypatch, capsys, tmp_path, content, message):
    # The fine sweep carries the fault, beside a sound coarse one
    coarse, fine = ac_post.SWEEPS
    write_sweep(tmp_path / coarse, coarse_sweep(), second_order(coarse_sweep()))
    if content is not None:
        (tmp_path / fine).write_text(content)
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert_fails(code, out, err)
    assert message in err


def flat_top(frequency):
    # Falls 40 dB below the passband but less than 3 dB above it, up to 20 MHz
    knots = [(10e3, -40.0), (330e3, -40.0), (400e3, 0.0), (800e3, -2.0), (20e6, -2.5)]
    points, levels = zip(*knots)
    return np.interp(np.log(frequency), np.log(points), levels)


def test_main_without_upper_crossing_fails(monkeypatch, capsys, tmp_path):
    write_sweeps(tmp_path, flat_top)
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert_fails(code, out, err)
    assert "no upper 3 dB point" in err


@pytest.mark.parametrize("name", ac_post.SWEEPS)
def test_main_without_either_sweep_fails(monkeypatch, capsys, tmp_path, name):
    write_sweeps(tmp_path)
    (tmp_path / "run.log").write_text(RUN_LOG.read_text())
    (tmp_path / name).unlink()
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert_fails(code, out, err)
    assert name in err


# The coarse and the fine sweep joined
def test_joined_keeps_coarse_points_outside_the_fine_sweep():
    coarse, fine = coarse_sweep(), sweep()
    frequency, gain = ac_post.joined((coarse, second_order(coarse)), (fine, second_order(fine)),
                                     LIMITS)
    outside = coarse[(coarse < fine[0]) | (coarse > fine[-1])]
    print(f"{len(fine)} fine and {len(outside)} coarse points of {len(coarse)}")
    assert len(frequency) == len(fine) + len(outside)
    assert np.all(np.diff(frequency) > 0)
    assert np.array_equal(frequency[np.isin(frequency, fine)], fine)
    assert np.array_equal(gain, second_order(frequency))


def test_joined_figures_are_those_of_the_fine_sweep():
    # The coarse sweep lies far below the passband outside the fine sweep's octaves
    coarse, fine = coarse_sweep(), sweep()
    joined = show("joined", ac_post.figures(
        *ac_post.joined((coarse, second_order(coarse)), (fine, second_order(fine)), LIMITS),
        LIMITS))
    alone = ac_post.figures(fine, second_order(fine), LIMITS)
    assert joined == alone


def test_stopband_peak_of_the_coarse_sweep_counts():
    # A bump of -10 dB at 6.3 MHz, beyond the fine sweep, is worse than the -14.33 dB that
    # the second-order skirt reaches at the 310.7 kHz edge, so it sets the stopband
    coarse, fine = coarse_sweep(), sweep()
    bump = coarse[np.argmin(np.abs(coarse - 6.3e6))]
    coarse_gain = np.where(coarse == bump, -10.0, second_order(coarse))
    frequency, gain = ac_post.joined((coarse, coarse_gain), (fine, second_order(fine)), LIMITS)
    results = show("bump", ac_post.figures(frequency, gain, LIMITS))
    assert results["stopband_db"] == pytest.approx(10.0, abs=1e-12)


def fine_from(start):
    return np.union1d([start], sweep()[sweep() > start])


def fine_to(stop):
    return np.union1d(sweep()[sweep() < stop], [stop])


@pytest.mark.parametrize("fine, refused", [
    (fine_from(310.6e3), False), (fine_from(310.7e3), False), (fine_from(310.8e3), True),
    (fine_to(515.1e3), False), (fine_to(515.0e3), False), (fine_to(514.9e3), True),
], ids=["from 310.6", "from 310.7", "from 310.8", "to 515.1", "to 515.0", "to 514.9"])
def test_fine_sweep_must_hold_both_stopband_edges(fine, refused):
    coarse = coarse_sweep()
    arguments = ((coarse, second_order(coarse)), (fine, second_order(fine)), LIMITS)
    if refused:
        with pytest.raises(ac_post.BenchError, match="fine sweep runs from") as caught:
            ac_post.joined(*arguments)
        print(caught.value)
    else:
        print(f"fine sweep of {fine[0]:g} to {fine[-1]:g} Hz accepted, "
              f"{len(ac_post.joined(*arguments)[0])} points")


@pytest.mark.parametrize("edit, message", [
    (lambda gain: np.where(np.arange(len(gain)) == 7, np.nan, gain), "row 8 of the coarse sweep"),
    (lambda gain: gain[:1], "coarse sweep needs two points"),
], ids=["nan", "one point"])
def test_bad_coarse_sweep_fails(edit, message):
    coarse, fine = coarse_sweep(), sweep()
    gain = edit(second_order(coarse))
    with pytest.raises(ac_post.BenchError, match=message) as caught:
        ac_post.joined((coarse[:len(gain)], gain), (fine, second_order(fine)), LIMITS)
    print(caught.value)


def test_falling_coarse_sweep_fails():
    coarse, fine = coarse_sweep(), sweep()
    coarse[[3, 4]] = coarse[[4, 3]]
    with pytest.raises(ac_post.BenchError, match="coarse sweep does not rise at row 5"):
        ac_post.joined((coarse, second_order(coarse)), (fine, second_order(fine)), LIMITS)


# The deck's own figures and the operating points of its log

def test_deck_figures_of_the_tt_run():
    found, stepped = ac_post.deck_figures(RUN_LOG.read_text())
    print(found, stepped)
    assert found["fres_hz"] == 399931.83391 and found["op_count"] == 4 and stepped == 0


def test_tracking_by_hand():
    # 399330 Hz against 400004 Hz is 100 (399330 / 400004 - 1) = -0.16850% by hand
    result = ac_post.tracking({"f0_hz": 399330.0}, {"fres_hz": 400004.0}, 1)
    assert result["f0_fres_pct"] == pytest.approx(-0.168498, abs=1e-5)
    assert result["op_stepped"] == 1


def step_third_analysis(text, message):
    """The log with a stepping message in its third analysis, the coarse sweep."""
    parts = text.split("Doing analysis at TEMP")
    assert len(parts) == 5
    parts[3] = parts[3].replace("\n", f"\n{message}\n", 1)
    return "Doing analysis at TEMP".join(parts)


def test_stepped_analyses_are_counted():
    assert ac_post.deck_figures(step_third_analysis(RUN_LOG.read_text(),
                                                    "Starting gmin stepping"))[1] == 1


def without_lines(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name))


@pytest.mark.parametrize("edit", [
    lambda text: without_lines(text, "fres_hz"),
    lambda text: text.replace("op_count = 4.0000000000e+00", "op_count = 3"),
    lambda text: without_lines(text, "fres_hz") + "\nfres_hz = nan\n",
    lambda text: without_lines(text, "fres_hz") + "\nfres_hz = 0\n",
    lambda text: step_third_analysis(text, "gmin stepping failed"),
    lambda text: "Warning : Nodeset on non-existent node - xra.s1, ignored\n" + text],
    ids=["no_fres", "count_short", "fres_nan", "fres_zero", "stepping_failed", "lost_nodeset"])
def test_bad_deck_log_fails(edit):
    text = edit(RUN_LOG.read_text())
    assert text != RUN_LOG.read_text()
    with pytest.raises(ac_post.BenchError) as caught:
        ac_post.deck_figures(text)
    print(caught.value)


def test_main_without_log_fails(monkeypatch, capsys, tmp_path):
    write_sweeps(tmp_path)
    assert_fails(*run_main(monkeypatch, capsys, tmp_path))
