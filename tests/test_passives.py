"""Passive table tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from drylad import ngspice, passives
from drylad.corners import CORNERS, Corner, kit_root

ROOT = Path(__file__).resolve().parents[1]
DUT = ROOT / "build/gmid/dut"


@pytest.fixture(scope="module")
def built(device_sets, tmp_path_factory):
    # Sweep every corner once
    folder = tmp_path_factory.mktemp("passives")
    messages = []

    def progress(message):
        messages.append(message)
        print(message)

    tables = passives.sweep(DUT, folder, progress=progress)
    return folder, tables, messages


def test_every_corner_written(built):
    folder, tables, messages = built
    assert list(tables) == list(CORNERS)
    for name in CORNERS:
        table = passives.load(name, folder)
        print(f"{name}: {table.res} {table.cap} at {table.temp:g} C")
        assert table.format == passives.FORMAT
        assert (table.res, table.cap, table.temp) == (CORNERS[name].res, CORNERS[name].cap,
                                                      CORNERS[name].temp)
        assert (folder / "runs" / f"passives_{name}" / f"passives_{name}.log").is_file()
        assert any(m.startswith(f"passives: {name} ") for m in messages)
    summary = (folder / "passives_summary.txt").read_text()
    print(summary)
    assert all(name in summary for name in CORNERS)


def test_fit_residuals(built):
    _, tables, _ = built
    for name, table in tables.items():
        print(f"{name}: cmim misfit {table.cmim_residual:.2e}, rppd misfit "
              f"{table.rppd_residual:.2%}, over temperature {table.table_residual:.2%}")
        assert table.cmim_residual < 1e-4
        assert table.rppd_residual <= passives.RPPD_LIMIT
        assert table.table_residual <= passives.RPPD_LIMIT


def test_temperature_table(built):
    _, tables, _ = built
    for name, table in tables.items():
        print(f"{name}: sheet {table.sheet_27:.2f} ohm/sq at 27 C, tc1 {table.tc1 * 1e6:.2f} ppm/K, "
              f"tc2 {table.tc2 * 1e6:.4f} ppm/K2")
        assert table.sheet(table.temp) == pytest.approx(table.sheet(), rel=1e-5)
        assert table.end(table.temp) == pytest.approx(table.end(), rel=1e-4)
        assert 100e-6 < table.tc1 < 300e-6
        assert 0 < table.tc2 < 2e-6

    # Both ss corners use res_wcs, so the -40 C table must reach the 85 C run
    hot, cold = tables["ss_85c"], tables["ss_m40c"]
    assert cold.sheet(85.0) == pytest.approx(hot.sheet(), rel=1e-9)
    assert cold.rppd(0.8, 12, 85.0) == pytest.approx(hot.rppd(0.8, 12), rel=1e-9)


def simulate(corner, temp, folder):
    """A cmim of 7 x 13 um and an rppd of 0.8 x 12 um, straight from the kit."""
    deck = "\n".join([
        f"* passive check at {corner.name}",
        f".lib cornerRES.lib {corner.res}",
        f".lib cornerCAP.lib {corner.cap}",
        f".temp {temp:g}",
        "xc c 0 cap_cmim w=7u l=13u",
        "vc c 0 dc 0 ac 1",
        "xr r 0 0 rppd w=0.8u l=12u",
        "vr r 0 dc 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 1e6 1e6",
        "let cap = imag(-i(vc)) / (2 * pi * 1e6)",
        "wrdata cap.txt cap",
        "dc vr 1 1 1",
        "let res = -1 / i(vr)",
        "wrdata res.txt res",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(deck, folder, name="check")
    capacitance = ngspice.read_columns(folder / "cap.txt", ["cap"])["cap"][0]
    resistance = ngspice.read_columns(folder / "res.txt", ["res"])["res"][0]
    return capacitance, resistance


@pytest.mark.parametrize("name, temp", [("tt", None), ("ss_85c", None), ("tt", 62.0)])
def test_lookup_against_direct_simulation(built, tmp_path, name, temp):
    _, tables, _ = built
    table = tables[name]
    capacitance, resistance = simulate(CORNERS[name], table.temp if temp is None else temp, tmp_path)
    resistance_lookup = table.rppd(0.8, 12, temp)
    print(f"{name} at {temp or table.temp:g} C: cmim 7x13 {capacitance * 1e15:.3f} fF against "
          f"{table.cmim(7, 13) * 1e15:.3f} fF, rppd 0.8x12 {resistance:.1f} ohm against "
          f"{resistance_lookup:.1f} ohm")
    if temp is None:
        assert table.cmim(7, 13) == pytest.approx(capacitance, rel=0.01)
    assert resistance_lookup == pytest.approx(resistance, rel=0.01)


def library_parameter(library, section, parameter):
    """A product of numbers given to a .param inside one .LIB section of a kit library."""
    text = (kit_root() / "libs.tech/ngspice/models" / library).read_text()
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text,
                     re.MULTILINE | re.IGNORECASE | re.DOTALL)
    assert body, f"{library} has no section {section}"
    value = re.search(rf"^\s*\.param\s+{parameter}\s*=\s*([0-9.eE+\-*]+)\s*$", body.group(1),
                      re.MULTILINE | re.IGNORECASE)
    assert value, f"{library} section {section} has no {parameter}"
    return float(np.prod([float(factor) for factor in value.group(1).split("*")]))


@pytest.mark.parametrize("name", ["tt", "ss_85c"])
def test_hand_check_against_kit_parameters(built, name):
    _, tables, _ = built
    table = tables[name]
    corner = CORNERS[name]

    # cap_carea is in F/um2
    carea = library_parameter("cornerCAP.lib", corner.cap, "cap_carea") * 1e12
    print(f"{name}: cmim {table.cmim_area * 1e3:.5f} fF/um2, cap_carea {carea * 1e3:.5f} fF/um2")
    assert table.cmim_area == pytest.approx(carea, rel=0.01)

    # The fit takes the drawn width and one head resistance for every width, so its sheet
    # lies about 1.4% under rsh_rppd. The check allows 2%.
    rsh = library_parameter("cornerRES.lib", corner.res, "rsh_rppd")
    print(f"{name}: rppd {table.sheet(27.0):.2f} ohm/sq at 27 C, rsh_rppd {rsh:.2f} ohm/sq")
    assert table.sheet(27.0) == pytest.approx(rsh, rel=0.02)


def test_corner_ratios(built):
    _, tables, _ = built
    for line in passives.ratio_lines(tables):
        print(line)
    ratio = passives.ratios(tables)
    assert ratio["tt"] == {"rppd": 1.0, "cmim": 1.0}

    # wcs gives more resistance and capacitance than typ, bcs less
    assert 1.05 < ratio["ss_85c"]["rppd"] < 1.20
    assert 1.05 < ratio["ss_85c"]["cmim"] < 1.20
    assert 0.80 < ratio["ff_m40c"]["rppd"] < 0.95
    assert 0.80 < ratio["ff_m40c"]["cmim"] < 0.95


def test_command(built, tmp_path):
    result = subprocess.run([sys.executable, "-m", "drylad.passives", "--dut", str(DUT),
                             "--out", str(tmp_path), "--corners", "tt", "ss_85c"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^ss_85c\s+85\s+1\.1\d+\s+1\.1\d+$", result.stdout, re.MULTILINE)

    result = subprocess.run([sys.executable, "-m", "drylad.passives", "--dut", str(DUT),
                             "--out", str(tmp_path), "--kit", "nokit"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr


# Look-up limits

def test_lookup_temperature_limits(built):
    table = built[1]["tt"]
    for temp in (-40.0, 125.0):
        print(f"{temp:g} C: {table.sheet(temp):.2f} ohm/sq")
    for temp in (-40.01, 125.01):
        print(f"{temp:g} C: raises")
        with pytest.raises(passives.PassiveError, match="table covers"):
            table.rppd(1, 10, temp)


def test_lookup_shortest_rppd(built):
    table = built[1]["tt"]
    print(f"0.5 x 5 um: {table.rppd(0.5, 5):.1f} ohm, 2 x 20 um: {table.rppd(2, 20):.1f} ohm")
    for w, l in ((0.5, 4.99), (2.0, 19.9)):
        print(f"{w} x {l} um: raises")
        with pytest.raises(passives.PassiveError, match="fewer than the 10"):
            table.rppd(w, l)


@pytest.mark.parametrize("w, l", [(0, 10), (1, 0), (-1, 10), (float("nan"), 10), ("wide", 10)])
def test_lookup_bad_size(built, w, l):
    table = built[1]["tt"]
    print(f"size {w!r} x {l!r}")
    with pytest.raises(passives.PassiveError, match="size"):
        table.cmim(w, l)
    with pytest.raises(passives.PassiveError, match="size"):
        table.rppd(w, l)


# Fits on made-up data

W_UM = np.array([0.5, 0.5, 1.0, 1.0, 2.0, 2.0])
L_UM = np.array([5.0, 20.0, 10.0, 40.0, 20.0, 80.0])


def test_fit_recovers_a_line():
    sheet, end, residual = passives.fit_rppd(W_UM, L_UM, 250.0 * L_UM / W_UM + 80.0)
    print(f"sheet {sheet}, end {end}, misfit {residual:.1e}")
    assert (sheet, end) == pytest.approx((250.0, 80.0), rel=1e-12)
    assert residual < 1e-12

    w, l = np.array([5.0, 10.0, 20.0, 5.0, 40.0]), np.array([5.0, 10.0, 20.0, 40.0, 5.0])
    area, perimeter, residual = passives.fit_cmim(w, l, 1.5e-3 * w * l * 1e-12 + 4e-11 * 2 * (w + l) * 1e-6)
    assert (area, perimeter) == pytest.approx((1.5e-3, 4e-11), rel=1e-9)


def test_fit_temperature_coefficients():
    temps = passives.TEMPS
    sheet = 260.0 * (1 + 170e-6 * (temps - 27) + 0.4e-6 * (temps - 27) ** 2)
    assert passives.fit_temperature(temps, sheet) == pytest.approx((260.0, 170e-6, 0.4e-6), rel=1e-9)


@pytest.mark.parametrize("worst", [0, 5])
def test_fit_limit_and_worst_size(worst):
    resistance = 250.0 * L_UM / W_UM + 80.0
    resistance[worst] *= 1.05
    _, _, residual = passives.fit_rppd(W_UM, L_UM, resistance, limit=1.0)
    print(f"size {worst} pushed 5%: misfit {residual:.3%}")
    passives.fit_rppd(W_UM, L_UM, resistance, limit=residual * 1.001)
    with pytest.raises(passives.PassiveError, match=f"size {worst} misses"):
        passives.fit_rppd(W_UM, L_UM, resistance, limit=residual * 0.999)


def test_fit_needs_distinct_sizes():
    with pytest.raises(passives.PassiveError, match="do not determine"):
        passives.fit_rppd([1, 2, 3], [10, 20, 30], [2600, 2600, 2600])


# Files that cannot be used

def copy_table(built, folder, name="tt"):
    folder.mkdir(exist_ok=True)
    return Path(shutil.copy(built[0] / f"passives_{name}.npz", folder / "passives_tt.npz"))


def rewrite(path, **changes):
    with np.load(path) as stored:
        fields = {key: stored[key] for key in stored.files}
    fields.update(changes)
    np.savez(path, **{key: value for key, value in fields.items() if value is not None})


def test_missing_table(tmp_path):
    with pytest.raises(passives.PassiveError, match="no passive table"):
        passives.load("tt", tmp_path)


@pytest.mark.parametrize("keep", [0.5, 0.98])
def test_truncated_table(built, tmp_path, keep):
    path = copy_table(built, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    print(f"kept {int(len(data) * keep)} of {len(data)} bytes")
    with pytest.raises(passives.PassiveError, match="unreadable table"):
        passives.load("tt", tmp_path)


def test_garbled_table(tmp_path):
    (tmp_path / "passives_tt.npz").write_text("corner tt\nrppd 260\n")
    with pytest.raises(passives.PassiveError, match="unreadable table"):
        passives.load("tt", tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"format": np.asarray(0)}, "format 0, expected 1"),
    ({"format": np.asarray("one")}, "garbled field"),
    ({"cmim_area": np.asarray("wide")}, "garbled field"),
    ({"rppd_sheet": np.asarray(float("nan"))}, "not finite"),
    ({"sheet_table": np.asarray([250.0, 260.0])}, "shapes"),
    ({"tc1": None}, "missing"),
])
def test_damaged_table(built, tmp_path, changes, message):
    path = copy_table(built, tmp_path)
    rewrite(path, **changes)
    print(f"{list(changes)}: {message}")
    with pytest.raises(passives.PassiveError, match=message):
        passives.load("tt", tmp_path)


def test_table_of_another_corner(built, tmp_path):
    copy_table(built, tmp_path, "ss_85c")
    with pytest.raises(passives.PassiveError, match="not ihp-sg13g2 tt"):
        passives.load("tt", tmp_path)


def test_unknown_corner_and_kit(built, tmp_path):
    with pytest.raises(passives.PassiveError, match="unknown corner"):
        passives.load("ss_27c", built[0])
    with pytest.raises(passives.PassiveError, match="unknown corner"):
        passives.sweep(DUT, tmp_path, corners=["ss_27c"])
    with pytest.raises(passives.PassiveError, match="unknown kit 'nokit'"):
        passives.load("tt", built[0], kit="nokit")
    with pytest.raises(passives.PassiveError, match="unknown kit 'nokit'"):
        passives.sweep(DUT, tmp_path, kit="nokit")
    with pytest.raises(passives.PassiveError, match="unknown kit 'nokit'"):
        passives.measure(DUT, tmp_path / "run", CORNERS["tt"], kit="nokit")
    with pytest.raises(passives.PassiveError, match="ratios need the tt table"):
        passives.ratios({"ss_85c": built[1]["ss_85c"]})


# Runs that fail

def test_deck_with_wrong_library_section(device_sets, tmp_path):
    wrong = Corner("wrong", "mos_tt", "res_nosuch", "cap_typ", 27.0)
    with pytest.raises(passives.PassiveError, match="res_nosuch not found"):
        passives.sweep(DUT, tmp_path, corners=[wrong], progress=print)
    assert not (tmp_path / "passives_wrong.npz").exists()


def test_run_without_data(built, tmp_path):
    cmim, rppd = passives.device_sets(DUT)
    with pytest.raises(passives.PassiveError, match="no data written"):
        passives.collect(tmp_path, cmim, rppd)

    # A temperature sweep cut short
    run = built[0] / "runs" / "passives_tt"
    for name in ("cmim.txt", "rppd.txt", "rppd_temp.txt"):
        shutil.copy(run / name, tmp_path / name)
    lines = (tmp_path / "rppd_temp.txt").read_text().splitlines()
    (tmp_path / "rppd_temp.txt").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(passives.PassiveError, match="temperature sweep"):
        passives.collect(tmp_path, cmim, rppd)


def test_missing_device_sets(device_sets, tmp_path):
    with pytest.raises(passives.PassiveError, match="no device index"):
        passives.sweep(tmp_path / "nodut", tmp_path / "out")

    # An index whose netlist is gone
    shutil.copy(DUT / "index.json", tmp_path / "index.json")
    with pytest.raises(passives.PassiveError, match="netlist of cap_cmim is missing"):
        passives.device_sets(tmp_path)

    # A garbled index
    (tmp_path / "index.json").write_text('{"cap_cmim": {"subcircuit": "cmim_set"}')
    with pytest.raises(passives.PassiveError, match="unreadable entry"):
        passives.device_sets(tmp_path)
