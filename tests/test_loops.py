"""Loop-margin bench tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchmods import loops
from drylad import ngspice
from drylad.corners import KitError

ROOT = Path(__file__).resolve().parents[1]
TAGS = ("reg_held", "reg_light", "reg_heavy", "cm_light", "cm_heavy")

NETLIST = """* cells
.subckt gm_fc inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss
xcasnp outp gp zp vss sg13_hv_nmos w=4u l=1u ng=1
xcasnn outn gn zn vss sg13_hv_nmos w=4u l=1u ng=1
xcma1 x outp ta vdd sg13_hv_pmos w=1u l=10u ng=1
xcmb1 x outn tb vdd sg13_hv_pmos w=1u l=10u ng=1
.ends gm_fc
"""

BIAS = """* stand-in bench parameters
.param itail_nom=0.5u
.param cz_side=23u
.subckt gmbias itail vbp vcp vcn vdd vss
xtail itail itail vdd vdd sg13_hv_pmos w=4u l=4u ng=1
.ends gmbias
"""

# Stand-in for ngspice, which refuses a run folder without the broken cells or one thread
FAKE_NGSPICE = """#!/bin/sh
test -f cells_broken.spice || { echo "Error: cells_broken.spice is missing"; exit 1; }
grep -qx "set num_threads=1" loops.sp || { echo "Error: more than one thread"; exit 1; }
cat "$LOOPS_FAKE_LOG"
"""


def figures(**changes):
    """Every figure of a passing run, with the given ones replaced."""
    values = {}
    for tag in TAGS:
        values.update({f"t0_{tag}": "5.000000e+01", f"ugf_{tag}": "1.200000e+05",
                       f"ph_{tag}": "-1.150000e+02"})
    values.update(changes)
    return values


def log(values):
    lines = ["Circuit: * gm_fc loop gains", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name:<20}=  {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, text, bias=BIAS):
    """Run benches/loops.py as signoff does, with ngspice replaced by one that prints text."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "ngspice.log").write_text(text)
    (tmp_path / "build/size").mkdir(parents=True)
    (tmp_path / "build/size/gm_bench.inc").write_text(bias)
    folder = tmp_path / "sim"
    folder.mkdir()
    (folder / "header.spice").write_text("* models\n")
    (folder / "cells.spice").write_text(NETLIST)

    # Start the python3 that signoff starts, which need not have drylad installed
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="tt",
               LOOPS_FAKE_LOG=str(tmp_path / "ngspice.log"))
    print(f"running loops.py with {python}", flush=True)
    return subprocess.run([python, str(ROOT / "benches/loops.py")], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)


# Figures read from a log
def test_every_figure_is_read():
    print("reading a full log", flush=True)
    values = loops.read_measures(log(figures()))
    assert len(values) == 3 * len(TAGS)
    assert values["ph_cm_heavy"] == pytest.approx(-115.0)


def test_missing_figure_fails():
    print("reading a log without ugf_cm_heavy", flush=True)
    values = figures()
    del values["ugf_cm_heavy"]
    with pytest.raises(ngspice.RunError, match="not printed by the deck: ugf_cm_heavy"):
        loops.read_measures(log(values))


@pytest.mark.parametrize("value", ["nan", "failed", "inf", "-nan(0x)", "1.2e+0x"])
def test_garbled_figure_fails(value):
    print(f"reading ph_reg_held = {value}", flush=True)
    with pytest.raises(ngspice.RunError, match=f"ph_reg_held: '{re.escape(value)}' is not a number"):
        loops.read_measures(log(figures(ph_reg_held=value)))


def test_last_printed_value_wins():
    print("reading a figure printed twice", flush=True)
    text = log(figures()) + "ph_reg_held = -1.300000e+02\n"
    assert ngspice.read_figures(text, ["ph_reg_held"]) == {"ph_reg_held": -130.0}


def test_other_names_are_ignored():
    print("reading a log with figures of other names", flush=True)
    text = "vdd = 1.2\nph_spare = nan\nugf = failed\nt0_x = 3\n"
    assert ngspice.read_figures(text, ["t0_x"]) == {"t0_x": 3.0}


# Worst load of each loop
def margins_of(first, second):
    """Margins with two loads of each loop differing in phase, UGF and gain."""
    values = {name: float(value) for name, value in figures().items()}
    for tag, (phase, ugf, gain) in (("light", first), ("heavy", second)):
        for loop in ("reg", "cm"):
            values.update({f"ph_{loop}_{tag}": phase, f"ugf_{loop}_{tag}": ugf,
                           f"t0_{loop}_{tag}": gain})
    return loops.margins(values)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_margins_take_the_worst_load(order):
    print(f"margins with the {order}", flush=True)
    worst, other = (-130.0, 2.0e5, 40.0), (-110.0, 1.0e5, 60.0)
    results = margins_of(worst, other) if order == "worst first" else margins_of(other, worst)
    for loop in ("reg", "cmfb"):
        assert results[f"pm_{loop}_deg"] == pytest.approx(50.0)
        assert results[f"ugf_{loop}_mhz"] == pytest.approx(0.2)
        assert results[f"t0_{loop}_db"] == pytest.approx(40.0)


# Deck and its sized include
def test_deck_pads_z_inputs_with_cmim():
    print("writing the deck", flush=True)
    text, _ = loops.deck("/nokit/header.spice", NETLIST, BIAS)
    for tag in TAGS:
        for pin, net in (("1", "zp"), ("2", "zn")):
            line = f"xcz{pin}_{tag} {net}_{tag} 0 cap_cmim w={{cz_side}} l={{cz_side}}"
            assert line in text.splitlines()
    assert "{cz}" not in text
    assert not re.search(r"^c\S* z[pn]_\S+ 0 ", text, re.M)


def test_deck_runs_one_thread():
    print("checking the thread count in .control", flush=True)
    text, _ = loops.deck("/nokit/header.spice", NETLIST, BIAS)
    control = re.search(r"^\.control$(.*?)^\.endc$", text, re.S | re.M)
    assert control, "the deck has no .control block"
    assert "set num_threads=1" in control.group(1).splitlines()


def test_include_without_pad_side_fails():
    print("reading an include with cz but no cz_side", flush=True)
    with pytest.raises(loops.LoopError, match=r"no \.param cz_side"):
        loops.bias_subcircuit(BIAS.replace(".param cz_side=23u", ".param cz=0.79p"))


def test_include_without_tail_current_fails():
    print("reading an include without itail_nom", flush=True)
    with pytest.raises(loops.LoopError, match=r"no \.param itail_nom"):
        loops.bias_subcircuit(BIAS.replace(".param itail_nom=0.5u\n", ""))


def test_sized_include_is_taken():
    print("reading a full include", flush=True)
    assert loops.bias_subcircuit(BIAS) == BIAS


# Start-up file for runs made by hand
def test_spiceinit_writes_paths_and_one_thread(tmp_path):
    print("writing .spiceinit", flush=True)
    text = ngspice.spiceinit(tmp_path).read_text()
    assert "$PDK" not in text
    assert re.search(r"^osdi\s+'\S+/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'$", text, re.M)
    assert text.splitlines()[-1] == "set num_threads=1"


def test_spiceinit_of_unknown_kit_fails(tmp_path):
    print("writing .spiceinit for nokit", flush=True)
    with pytest.raises(KitError, match="nokit"):
        ngspice.spiceinit(tmp_path, kit="nokit")


# Whole bench, as signoff runs it
def test_bench_prints_margins(tmp_path):
    result = run_bench(tmp_path, log(figures(ph_reg_heavy="-1.250000e+02")))
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(printed["pm_reg_deg"]) == pytest.approx(55.0)
    assert float(printed["pm_cmfb_deg"]) == pytest.approx(65.0)

    # Keep signoff's own files beside the run folder
    assert (tmp_path / "sim/cells.spice").read_text() == NETLIST
    run = tmp_path / "sim/loops"
    assert {".spiceinit", "cells_broken.spice", "loops.sp", "loops.log"} <= {
        path.name for path in run.iterdir()}
    assert "cap_cmim w={cz_side}" in (run / "loops.sp").read_text()


@pytest.mark.parametrize("changes, message", [
    ({"ph_reg_held": "nan"}, "ph_reg_held: 'nan' is not a number"),
    ({"ugf_cm_light": "failed"}, "ugf_cm_light: 'failed' is not a number"),
    ({"t0_reg_light": None}, "not printed by the deck: t0_reg_light"),
])
def test_bench_fails_on_a_bad_figure(tmp_path, changes, message):
    values = {name: value for name, value in figures(**changes).items() if value is not None}
    result = run_bench(tmp_path, log(values))
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "pm_" not in result.stdout


def test_bench_fails_on_old_include(tmp_path):
    result = run_bench(tmp_path, log(figures()), BIAS.replace(".param cz_side=23u", ".param cz=0.79p"))
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode != 0
    assert "no .param cz_side" in result.stderr


def test_bench_fails_on_ngspice_error(tmp_path):
    result = run_bench(tmp_path, "Error: unknown subckt: x_reg_held gm_fc_reg\n" + log(figures()))
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode != 0
    assert "ngspice failed (Error: unknown subckt" in result.stderr
