"""Synthesis step tests"""

import json
from pathlib import Path

import numpy as np
import pytest

from drylad import cli, decompose, synth, window

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/bpf400k.toml"
QUICK = window.Prototype("elliptic", 3, 0.25, 47.5, 50e3, 400e3)


FIGURES = ROOT / "cells/gm_fc.figures.toml"


@pytest.fixture
def quick_search(monkeypatch):
    monkeypatch.setattr(synth, "choose",
                        lambda limits, phases, candidates, bandwidth_hz, say, workers: (QUICK, 1))


def test_bandpass_frequencies_of_the_worked_example():
    for omega, low, high in ((1.0, 380.5e3, 420.5e3), (5.1088, 310.7e3, 515.0e3),
                             (5.8848, 299.3e3, 534.7e3)):
        lower, upper = synth.bandpass_frequency(omega, 400e3, 40e3)
        print(f"{omega} rad/s: {lower / 1e3:.2f} and {upper / 1e3:.2f} kHz")
        assert lower == pytest.approx(low, abs=50)
        assert upper == pytest.approx(high, abs=50)
        assert lower * upper == pytest.approx(400e3 ** 2)
        assert upper - lower == pytest.approx(omega * 40e3)


def test_coupling_sums_per_driving_node():
    coupling = np.array([[0.0, 0.3, -0.2], [0.1, 0.0, 0.0], [0.0, -0.4, 0.0]])
    sections = decompose.Sections("left_inverse_2", ["a", "b", "c"], [1, 1, 1],
                                  np.zeros((3, 3)), coupling, np.zeros((3, 1)),
                                  np.zeros((3, 1)), 0)
    sums = synth.coupling_sums(sections)
    print(sums)
    assert sums == pytest.approx({"a": 0.1, "b": 0.7, "c": 0.2})


def test_run_writes_the_report_and_netlists(tmp_path, quick_search):
    lines = []
    report = synth.run(SPEC, tmp_path, say=lines.append, figures=FIGURES)
    print("\n".join(lines))
    data = json.loads((tmp_path / "synth/bpf400k.json").read_text())
    example = data["worked_example"]
    assert example["lowpass"]["shunt_c"] == pytest.approx([1.0122, 1.0122], abs=5e-5)
    assert example["lowpass"]["arms"][0]["l"] == pytest.approx(1.1175, abs=5e-5)
    assert example["lowpass"]["arms"][0]["c"] == pytest.approx(0.025841, abs=5e-7)
    assert example["window"]["window"][0] == pytest.approx(-0.0071, abs=5e-5)
    assert example["decompositions"]["left_direct"]["error"].startswith("Left Direct")
    assert data["block"]["prototype"]["bandwidth_hz"] == 50e3
    for label in ("worked_example", "block"):
        netlist = Path(data["ideal_netlists"][label]["path"])
        assert netlist.is_file()
        assert data["ideal_netlists"][label]["read_back_error"] < 1e-6
        assert max(data[label]["coupling_sums"].values()) <= 0.8
        # Every V node sits at the internal level, 0.04 V for 0.2 V in
        peaks = [value for key, value in data[label]["node_peaks"].items() if key[0] in "VI"]
        assert peaks == pytest.approx([0.2] * 3, rel=1e-3)
    assert report["block"]["window"]["window_over_phases"][1] > 0.01

    # The margin report of the chosen prototype
    held = data["block"]["margins"]
    assert held["nominal"]["attenuation_db"] == pytest.approx(
        report["block"]["window"]["attenuation_db"], abs=0.01)
    assert set(held["yield"]) == {"tt", "ss_85c", "ff_m40c"}
    assert held["ripple"]["capacitor"] in held["ripple"]["coupling"]
    assert any(line.startswith("block margins: least stopband") for line in lines)


def test_missing_cell_figures_stop_the_synthesis(tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["synth", str(SPEC), "--build", str(build), "--figures",
                     str(tmp_path / "none.toml")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "make figures" in error
    assert not (build / "synth" / "bpf400k.json").exists()


def test_lowpass_is_refused(tmp_path):
    text = SPEC.read_text().replace('response = "bandpass"', 'response = "lowpass"')
    text = text.replace("bandwidth_hz = 40e3            # bandpass only\n", "")
    text = text.replace("stopband_hz = [310.7e3, 515.0e3]", "stopband_hz = 2100e3")
    text = text.replace("ripple_band_hz = [380e3, 420e3]", "ripple_band_hz = [10e3, 390e3]")
    path = tmp_path / "lowpass.toml"
    path.write_text(text)
    with pytest.raises(synth.SynthError, match="band-pass"):
        synth.run(path, tmp_path / "build", say=print)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("change", [("kit = \"ihp-sg13g2\"", "kit = \"nokit\""),
                                   ("order = 3 ", "order = 1 "),
                                   ("[ideal]", "[ideal")])
def test_command_stops_on_a_bad_spec_and_writes_nothing(tmp_path, capsys, change):
    path = tmp_path / "bad.toml"
    path.write_text(SPEC.read_text().replace(*change))
    assert cli.main(["synth", str(path), "--build", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("drylad synth:")
    assert not (tmp_path / "build").exists()


def test_missing_spec_is_an_error(tmp_path, capsys):
    assert cli.main(["synth", str(tmp_path / "none.toml"), "--build", str(tmp_path)]) == 1
    assert "no such spec file" in capsys.readouterr().err


@pytest.mark.parametrize("workers", ["0", "5"])
def test_command_refuses_a_worker_count_past_its_limits(tmp_path, capsys, workers):
    code = cli.main(["synth", str(SPEC), "--build", str(tmp_path), "--figures", str(FIGURES),
                     "--workers", workers])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "outside 1 to 4" in error
    assert not (tmp_path / "synth").exists()
