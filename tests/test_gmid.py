"""gm/ID table tests"""

import functools
import json
import os
import shutil
import struct
import zipfile
import zlib
from pathlib import Path

import numpy as np
import pytest

from drylad import gmid, ngspice, passives
from drylad.corners import CORNERS, KitError
from drylad.gmid import Table, TableError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
SUPPLY = 3.3

# The pmos tops out near gm/ID 20 at 85 C, which caps its weakest point at 19
GM_ID = {"sg13_hv_nmos": (8.0, 15.0, 22.0), "sg13_hv_pmos": (8.0, 15.0, 19.0)}
CURRENTS = (1e-6, 3e-6, 10e-6)

# Points as (L um, vds V, vsb V, finger width um), grouped by the axes they leave the grid on
GROUPS = {
    "grid": [(length, vds, vsb, finger) for length in (1.0, 4.0, 30.0) for vds in (0.5, 1.0)
             for vsb in (0.0, 0.5) for finger in (2.0, 5.0)],
    "length": [(length, vds, vsb, finger) for length in (2.5, 12.5, 25.0)
               for vds, vsb in ((0.5, 0.0), (1.0, 0.5)) for finger in (2.0, 5.0)],
    "finger": [(1.0, vds, vsb, finger) for vds, vsb in ((0.5, 0.0), (1.0, 0.5))
               for finger in (3.0, 4.0)],
    "vds": [(1.0, vds, 0.0, 5.0) for vds in (0.75, 1.3)],
    "vsb": [(1.0, 0.5, vsb, 5.0) for vsb in (0.125, 0.25, 0.375, 0.625, 0.75)],
}
QUANTITIES = ("ids", "gm", "gds")

# Limits against a direct operating point
ID_LIMIT = 0.02
GDS_LIMIT = 0.05

# On the grid the look-up holds id and gm to 2%, so 3% still fails a pair formula off by
# a factor near 2
PAIR_LIMIT = 0.03


@functools.cache
def table(device, corner):
    return Table.load(device, corner, folder=TABLES)


# Direct operating points

def plan(device, corner, group, gm_id, length, vds, vsb, finger, request):
    """Size one device from the table, with ng fingers of the look-up's finger width."""
    lookup = table(device, corner)
    values = lookup.at(gm_id, length, vds, vsb, finger)
    total = lookup.width(request, gm_id, length, vds, vsb, finger)
    fingers = max(1, round(total / finger))
    return {"device": device, "corner": corner, "group": group, "gm_id": gm_id,
            "length": length, "vds": vds, "vsb": vsb, "finger": finger, "fingers": fingers,
            "width": fingers * finger, "values": values}


def bias(point):
    """Node voltages (drain, gate, source, bulk) for the point's magnitudes."""
    vgs, vds, vsb = point["values"]["vgs"], point["vds"], point["vsb"]
    if point["device"] == "sg13_hv_nmos":
        return vsb + vds, vsb + vgs, vsb, 0.0
    source = SUPPLY - vsb
    return source - vds, source - vgs, source, SUPPLY


def simulate_points(corner, folder):
    """One op run holding every point of both devices at a corner."""
    points = []
    for device in DEVICES:
        for group, settings in GROUPS.items():
            for gm_id in GM_ID[device]:
                for length, vds, vsb, finger in settings:
                    request = CURRENTS[len(points) % len(CURRENTS)]
                    points.append(plan(device, corner, group, gm_id, length, vds, vsb, finger,
                                       request))

    # Write the deck
    setting = CORNERS[corner]
    lines = [f"* gm/ID look-up check at {corner}",
             f".lib cornerMOShv.lib {setting.mos}",
             f".temp {setting.temp:g}", ""]
    for k, point in enumerate(points):
        drain, gate, source, bulk = bias(point)
        lines += [f"xm{k} d{k} g{k} s{k} b{k} {point['device']} w={point['width']:g}u "
                  f"l={point['length']:g}u ng={point['fingers']}",
                  f"vd{k} d{k} 0 {drain:.6f}", f"vg{k} g{k} 0 {gate:.6f}",
                  f"vs{k} s{k} 0 {source:.6f}", f"vb{k} b{k} 0 {bulk:.6f}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    names = {device: [] for device in DEVICES}
    for k, point in enumerate(points):
        for q in QUANTITIES:
            lines.append(f"let {q}_{k} = @n.xm{k}.n{point['device']}[{q}]")
            names[point["device"]].append(f"{q}_{k}")
    lines += [f"wrdata {device}.txt {' '.join(names[device])}" for device in DEVICES]
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, name="op")

    # Compare with the table, per um times the total width
    for device in DEVICES:
        columns = ngspice.read_columns(Path(folder) / f"{device}.txt", names[device])
        for k, point in enumerate(points):
            if point["device"] != device:
                continue
            point["current"] = point["values"]["ids"] * point["width"]
            point["errors"] = {
                q: abs(columns[f"{q}_{k}"][0]) / (point["values"][q] * point["width"]) - 1
                for q in QUANTITIES}
    return points


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid_direct")
    cache = {}

    def results(corner):
        if corner not in cache:
            print(f"running the op deck at {corner}")
            cache[corner] = simulate_points(corner, folder / corner)
        return cache[corner]

    return results


def report(points):
    print(f"{'device':13} {'corner':8} {'gm/ID':>5} {'L':>5} {'vds':>5} {'vsb':>5} {'fw':>4} "
          f"{'ng':>4} {'I uA':>6} {'id':>7} {'gm':>7} {'gds':>7}")
    for p in points:
        e = p["errors"]
        print(f"{p['device']:13} {p['corner']:8} {p['gm_id']:5.1f} {p['length']:5.2f} "
              f"{p['vds']:5.2f} {p['vsb']:5.2f} {p['finger']:4.1f} {p['fingers']:4d} "
              f"{p['current'] * 1e6:6.2f} {e['ids']:+7.2%} {e['gm']:+7.2%} {e['gds']:+7.2%}")
    worst = {q: max(abs(p["errors"][q]) for p in points) for q in QUANTITIES}
    print("largest errors: " + ", ".join(f"{q} {worst[q]:.2%}" for q in QUANTITIES))
    return worst


def group_points(direct, group, corners=CORNERS):
    points = [p for corner in corners for p in direct(corner) if p["group"] == group]
    assert len(points) == len(corners) * sum(len(GROUPS[group]) * len(GM_ID[d]) for d in DEVICES)
    return points


@pytest.mark.parametrize("corner", list(CORNERS))
def test_lookup_on_grid(direct, corner):
    worst = report(group_points(direct, "grid", [corner]))
    assert worst["ids"] <= ID_LIMIT
    assert worst["gm"] <= ID_LIMIT
    assert worst["gds"] <= GDS_LIMIT


def test_lookup_between_vds_points(direct):
    # Report gds only, because it is mixed linearly in vds across the saturation knee
    worst = report(group_points(direct, "vds"))
    assert worst["ids"] <= ID_LIMIT
    assert worst["gm"] <= ID_LIMIT


def test_lookup_between_lengths(direct):
    worst = report(group_points(direct, "length"))
    assert worst["ids"] <= ID_LIMIT
    assert worst["gm"] <= ID_LIMIT


def test_lookup_between_finger_widths(direct):
    worst = report(group_points(direct, "finger"))
    assert worst["ids"] <= ID_LIMIT
    assert worst["gm"] <= ID_LIMIT


def test_lookup_between_vsb_points(direct):
    worst = report(group_points(direct, "vsb"))
    assert worst["ids"] <= ID_LIMIT
    assert worst["gm"] <= ID_LIMIT


# Degenerated pmos pair

def pair_deck(corner):
    setting = CORNERS[corner]
    return "\n".join([
        f"* degenerated pmos pair at {corner}",
        f".lib cornerMOShv.lib {setting.mos}",
        f".lib cornerRES.lib {setting.res}",
        f".temp {setting.temp:g}",
        "",
        f"vdd vdd 0 {SUPPLY:g}",
        "vinp gp 0 dc 1.4 ac 0.5",
        "vinn gn 0 dc 1.4 ac 0.5 180",
        "xm1 d1 gp s1 vdd sg13_hv_pmos w=20u l=1u ng=4",
        "xm2 d2 gn s2 vdd sg13_hv_pmos w=20u l=1u ng=4",
        "xr s1 s2 vdd rppd w=0.5u l=40u",
        "itail1 vdd s1 dc 0.5u",
        "itail2 vdd s2 dc 0.5u",
        "vhold hold 0 dc 0.4",
        "vout1 d1 hold dc 0",
        "vout2 d2 hold dc 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let source = v(s1)",
        "let ids1 = @n.xm1.nsg13_hv_pmos[ids]",
        "let ids2 = @n.xm2.nsg13_hv_pmos[ids]",
        "let gm1 = @n.xm1.nsg13_hv_pmos[gm]",
        "let gmb1 = @n.xm1.nsg13_hv_pmos[gmb]",
        "wrdata op.txt source ids1 ids2 gm1 gmb1",
        "ac lin 1 1e3 1e3",
        "let out1 = mag(i(vout1))",
        "let out2 = mag(i(vout2))",
        "wrdata ac.txt out1 out2",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_degenerated_pair(tmp_path, corner):
    ngspice.run(pair_deck(corner), tmp_path, name="pair")
    op = {k: float(v[0]) for k, v in ngspice.read_columns(
        tmp_path / "op.txt", ["source", "ids1", "ids2", "gm1", "gmb1"]).items()}
    ac = {k: float(v[0]) for k, v in ngspice.read_columns(
        tmp_path / "ac.txt", ["out1", "out2"]).items()}
    g = ac["out1"]

    # Check the bench itself
    assert abs(op["ids1"]) == pytest.approx(0.5e-6, rel=0.01)
    assert abs(op["ids2"]) == pytest.approx(0.5e-6, rel=0.01)
    assert ac["out2"] == pytest.approx(g, rel=1e-3)
    resistance = passives.load(corner, folder=TABLES).rppd(0.5, 40)
    simulated = op["gm1"] / (2 + (op["gm1"] + op["gmb1"]) * resistance)

    # Clamp the operating point to the table's top
    lookup = table("sg13_hv_pmos", corner)
    vds, vsb = op["source"] - 0.4, SUPPLY - op["source"]
    notes = []
    if vds > lookup.vds[-1]:
        notes.append(f"vds {vds:.3f} V clamped to {lookup.vds[-1]:g} V")
    if vsb > lookup.vsb[-1]:
        notes.append(f"vsb {vsb:.3f} V clamped to {lookup.vsb[-1]:g} V")
    values = lookup.at_current(0.5e-6, 20.0, 1.0, min(vds, lookup.vds[-1]),
                               min(vsb, lookup.vsb[-1]), 5.0)
    gm, gmb = values["gm"] * 20.0, values["gmb"] * 20.0
    expected = gm / (2 + (gm + gmb) * resistance)
    wrong = gm / (1 + gm * resistance)

    print(f"{corner}: source {op['source']:.3f} V, vds {vds:.3f} V, vsb {vsb:.3f} V, "
          f"R {resistance / 1e3:.2f} kohm, table gm {gm * 1e6:.3f} uS gmb {gmb * 1e6:.3f} uS "
          f"at gm/ID {values['gm_id']:.1f}")
    for note in notes:
        print(f"{corner}: {note}")
    print(f"{corner}: g {g * 1e6:.4f} uS, from simulated gm {simulated / g - 1:+.2%}, "
          f"table {expected * 1e6:.4f} uS ({expected / g - 1:+.2%}), "
          f"gm/(1 + gm R) {wrong * 1e6:.4f} uS ({wrong / g - 1:+.2%})")
    assert simulated == pytest.approx(g, rel=0.01)
    assert expected == pytest.approx(g, rel=PAIR_LIMIT)
    assert abs(wrong / g - 1) > PAIR_LIMIT


# Synthetic tables

STEPS = np.arange(101)
VGS = STEPS * 0.01


def profile(knots, values):
    return np.interp(STEPS, knots, values)


def synthetic(folder, ratio, ids, device="sg13_hv_nmos", corner="tt", drop=(), **changes):
    """Write a table of one L (1 um), finger width (5 um), vds (1 V) and vsb (0 V)."""
    ids = np.asarray(ids, dtype=float)
    shape = (1, 1, 1, 1, len(ids))
    fields = {"format": gmid.FORMAT, "kit": "ihp-sg13g2", "device": device, "corner": corner,
              "temp": 27.0, "mos": "mos_tt", "l_um": np.array([1.0]),
              "finger_width_um": np.array([5.0]), "vds": np.array([1.0]),
              "vsb": np.array([0.0]), "vgs": VGS[:len(ids)]}
    for q in gmid.QUANTITIES:
        fields[q] = np.full(shape, 1e-15)
    fields.update(ids=ids.reshape(shape), gm=(ratio * ids).reshape(shape),
                  gds=(0.01 * ids).reshape(shape), vth=np.full(shape, 0.5),
                  vdss=np.full(shape, 0.1))
    fields.update(changes)
    for key in drop:
        del fields[key]
    path = Path(folder) / f"{device}_{corner}.npz"
    np.savez(path, **fields)
    shutil.copy(TABLES / gmid.FINGERS_FILE, Path(folder) / gmid.FINGERS_FILE)
    return path


# A single branch: gm/ID 5 in leakage, a peak of 25 at vgs 0.5 V, 2 at 1 V
SINGLE = profile((0, 40, 50, 100), (5.0, 5.0, 25.0, 2.0))
LEAKY = 1e-14 * np.exp(0.2 * STEPS)


def load_synthetic(folder):
    return Table.load("sg13_hv_nmos", "tt", folder=folder)


def vgs_at(folder, gm_id):
    return load_synthetic(folder).at(gm_id, 1.0, 1.0, 0.0, 5.0)["vgs"]


@pytest.mark.parametrize("scale, expected", [
    (None, 0.50 + 0.50 * 5 / 23),
    (0.99, 0.50 + 0.50 * 5 / 23),
    (1.01, 0.10 + 0.01 * 60 / 75),
])
def test_spike_below_density_floor(tmp_path, scale, expected):
    ratio, ids = SINGLE.copy(), LEAKY.copy()
    ratio[10] = 80.0
    if scale is not None:
        ids[10] = gmid.DENSITY_FLOOR * scale
    synthetic(tmp_path, ratio, ids)
    vgs = vgs_at(tmp_path, 20.0)
    print(f"spike at {ids[10]:.3g} A/um against the floor {gmid.DENSITY_FLOOR:g}: "
          f"gm/ID 20 at vgs {vgs:.5f} V")
    assert vgs == pytest.approx(expected, abs=1e-9)

    # Reach the spike only when it clears the floor
    if scale == 1.01:
        assert vgs_at(tmp_path, 40.0) == pytest.approx(0.10 + 0.01 * 40 / 75, abs=1e-9)
    else:
        with pytest.raises(TableError):
            vgs_at(tmp_path, 40.0)


@pytest.mark.parametrize("first, second", [(20.0, 28.0), (28.0, 20.0)])
def test_two_peaks(tmp_path, first, second):
    ratio = profile((0, 30, 45, 60, 100), (2.0, first, 12.0, second, 2.0))
    synthetic(tmp_path, ratio, 1e-9 * np.exp(0.05 * STEPS))
    vgs = vgs_at(tmp_path, 18.0)
    print(f"peaks {first:g} then {second:g}: gm/ID 18 at vgs {vgs:.5f} V")
    if first > second:
        # The branch falls from the first peak and ends in the dip at 12
        assert vgs == pytest.approx(0.30 + 0.15 * 10 / 16, abs=1e-9)
        assert vgs_at(tmp_path, 12.0) == pytest.approx(0.45, abs=1e-9)
        with pytest.raises(TableError):
            vgs_at(tmp_path, 11.99)
    else:
        assert vgs == pytest.approx(0.60 + 0.40 * 10 / 26, abs=1e-9)
        assert vgs_at(tmp_path, 2.0) == pytest.approx(1.0, abs=1e-9)
        with pytest.raises(TableError):
            vgs_at(tmp_path, 28.01)


# Table errors

def copy_table(folder):
    path = folder / "sg13_hv_nmos_tt.npz"
    shutil.copy(TABLES / "sg13_hv_nmos_tt.npz", path)
    return path


def truncated(folder):
    path = copy_table(folder)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    load_synthetic(folder)


def garbled(folder):
    (folder / "sg13_hv_nmos_tt.npz").write_bytes(np.random.default_rng(1).bytes(4096))
    load_synthetic(folder)


def bad_table(**arguments):
    def case(folder):
        synthetic(folder, SINGLE, LEAKY, **arguments)
        load_synthetic(folder)
    return case


def other_corner(folder):
    path = synthetic(folder, SINGLE, LEAKY, corner="ss_85c")
    path.rename(folder / "sg13_hv_nmos_tt.npz")
    load_synthetic(folder)


FILE_CASES = [
    ("missing file", load_synthetic, TableError),
    ("truncated file", truncated, TableError),
    ("garbled file", garbled, TableError),
    ("format 3", bad_table(format=3), TableError),
    ("no gmb", bad_table(drop=("gmb",)), TableError),
    ("no vgs axis", bad_table(drop=("vgs",)), TableError),
    ("gds one point short", bad_table(gds=np.full((1, 1, 1, 1, 100), 1e-9)), TableError),
    ("cgg not finite", bad_table(cgg=np.full((1, 1, 1, 1, 101), np.nan)), TableError),
    ("holds another corner", other_corner, TableError),
]

NAME_CASES = [
    ("unknown device", dict(device="sg13_lv_nmos"), TableError),
    ("unknown corner", dict(corner="typical"), KitError),
    ("kit nokit", dict(kit="nokit"), KitError),
]


@pytest.mark.parametrize("label, case, error", FILE_CASES, ids=[c[0] for c in FILE_CASES])
def test_bad_table_file(tmp_path, label, case, error):
    with pytest.raises(error) as caught:
        case(tmp_path)
    print(f"{label}: {type(caught.value).__name__}: {caught.value}")
    assert type(caught.value) is error


@pytest.mark.parametrize("label, changes, error", NAME_CASES, ids=[c[0] for c in NAME_CASES])
def test_bad_table_name(label, changes, error):
    arguments = dict(device="sg13_hv_nmos", corner="tt", folder=TABLES) | changes
    with pytest.raises(error) as caught:
        Table.load(**arguments)
    print(f"{label}: {type(caught.value).__name__}: {caught.value}")
    assert type(caught.value) is error


def test_damaged_deflate_stream(tmp_path):
    # Set the first byte of the gm member to deflate block type 3, which zlib always rejects
    path = copy_table(tmp_path)
    with zipfile.ZipFile(path) as archive:
        member = archive.getinfo("gm.npy")
    assert member.compress_type == zipfile.ZIP_DEFLATED
    data = bytearray(path.read_bytes())
    header = member.header_offset
    name_length, extra_length = struct.unpack("<HH", data[header + 26:header + 30])
    data[header + 30 + name_length + extra_length] = 0x07
    path.write_bytes(bytes(data))
    with pytest.raises(TableError) as caught:
        load_synthetic(tmp_path)
    print(f"damaged deflate stream: {caught.value}")


LENGTH_LOW = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}
BASE = {"length": 1.0, "vds": 1.0, "vsb": 0.0, "finger_width": 5.0}


def limit_cases(device):
    edges = {"length": (LENGTH_LOW[device], 30.0), "vds": (0.2, 2.2), "vsb": (0.0, 1.0),
             "finger_width": (0.5, 10.0)}
    for axis, (low, high) in edges.items():
        yield device, axis, low, True
        yield device, axis, low - 0.001, False
        yield device, axis, high, True
        yield device, axis, high + 0.001, False


@pytest.mark.parametrize("device, axis, value, inside",
                         [case for device in DEVICES for case in limit_cases(device)])
def test_grid_limits(device, axis, value, inside):
    lookup = table(device, "tt")
    point = dict(BASE, **{axis: value})
    if inside:
        values = lookup.at(10.0, **point)
        print(f"{device} {axis} {value:g}: gm/ID {values['gm_id']:.3f}, vgs {values['vgs']:.4f} V")
        assert values["gm_id"] == pytest.approx(10.0, rel=0.01)
        assert values["ids"] > 0
    else:
        with pytest.raises(TableError) as caught:
            lookup.at(10.0, **point)
        print(f"{device} {axis} {value:g}: {caught.value}")
        assert type(caught.value) is TableError


@pytest.mark.parametrize("device", DEVICES)
def test_table_grids(device):
    for corner in CORNERS:
        lookup = table(device, corner)
        print(f"{device} {corner}: L {lookup.lengths.tolist()}, fingers {lookup.widths.tolist()}")
        assert lookup.lengths.tolist() == [LENGTH_LOW[device], 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 10,
                                           15, 20, 30]
        assert lookup.widths.tolist() == [0.5, 1, 2, 3, 5, 10]
        assert lookup.vds.tolist() == [0.2, 0.5, 1.0, 1.6, 2.2]
        assert lookup.vsb.tolist() == [0.0, 0.25, 0.5, 0.75, 1.0]
        assert lookup.vgs == pytest.approx(np.arange(331) * 0.01, abs=1e-6)


@pytest.mark.parametrize("gm_id", [0.01, 60.0])
@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_off_curve(device, gm_id):
    with pytest.raises(TableError) as caught:
        table(device, "tt").at(gm_id, 1.0, 1.0, 0.0, 5.0)
    print(f"{device} gm/ID {gm_id:g}: {caught.value}")
    assert type(caught.value) is TableError


@pytest.mark.parametrize("gm_id, inside", [(25.0, True), (25.001, False), (2.0, True),
                                           (1.999, False)])
def test_gm_id_curve_ends(tmp_path, gm_id, inside):
    synthetic(tmp_path, SINGLE, LEAKY)
    if inside:
        vgs = vgs_at(tmp_path, gm_id)
        print(f"gm/ID {gm_id:g} at vgs {vgs:.4f} V")
        assert vgs == pytest.approx(0.5 if gm_id == 25.0 else 1.0, abs=1e-9)
    else:
        with pytest.raises(TableError) as caught:
            vgs_at(tmp_path, gm_id)
        print(f"gm/ID {gm_id:g}: {caught.value}")
        assert type(caught.value) is TableError


SIZING_CASES = [
    ("width at 0 A", lambda t: t.width(0.0, 10.0, 1.0, 1.0)),
    ("width at -1 uA", lambda t: t.width(-1e-6, 10.0, 1.0, 1.0)),
    ("at_current at 0 A", lambda t: t.at_current(0.0, 20.0, 1.0, 1.0)),
    ("at_current at -1 uA", lambda t: t.at_current(-1e-6, 20.0, 1.0, 1.0)),
    ("at_current in 0 um", lambda t: t.at_current(1e-6, 0.0, 1.0, 1.0)),
    ("at_current at 1 A/um", lambda t: t.at_current(1.0, 1.0, 1.0, 1.0)),
    ("at_current at 1e-18 A/um", lambda t: t.at_current(1e-16, 100.0, 1.0, 1.0)),
    ("unknown quantity", lambda t: t.lookup("gmbs", 10.0, 1.0, 1.0)),
]


@pytest.mark.parametrize("label, call", SIZING_CASES, ids=[c[0] for c in SIZING_CASES])
def test_sizing_errors(label, call):
    with pytest.raises(TableError) as caught:
        call(table("sg13_hv_nmos", "tt"))
    print(f"{label}: {caught.value}")
    assert type(caught.value) is TableError


# Finger count ratios of the extrinsic capacitances
def test_finger_ratios_start_at_one_and_follow_the_kit():
    nmos = gmid.Table.load("sg13_hv_nmos", "tt", TABLES)
    pmos = gmid.Table.load("sg13_hv_pmos", "tt", TABLES)
    for table in (nmos, pmos):
        for q in gmid.EXTRINSIC:
            assert table.finger_ratio(q, 1.0, 1) == pytest.approx(1.0, abs=1e-9)

    # The kit's NMOS overlap per width is A + B / ng, so a count between grid points
    # reads the line in 1 / ng exactly; the PMOS overlap does not move
    ratio = {count: nmos.finger_ratio("cgdol", 1.0, count) for count in (4, 6, 8)}
    print("nmos cgdol ratio at 4, 6 and 8 fingers: "
          + ", ".join(f"{value:.4f}" for value in ratio.values()))
    assert ratio[4] > ratio[6] > ratio[8]
    assert ratio[6] == pytest.approx(ratio[4] + (ratio[8] - ratio[4]) * (1 / 6 - 1 / 4) / (1 / 8 - 1 / 4))
    assert pmos.finger_ratio("cgdol", 1.0, 16) == pytest.approx(1.0, abs=1e-3)

    # A shared drain halves the drain junction per width from two fingers on
    assert 0.4 < nmos.finger_ratio("cjd", 1.0, 2) < 0.6


def test_finger_ratio_outside_the_widths_fails():
    table = gmid.Table.load("sg13_hv_nmos", "tt", TABLES)
    with pytest.raises(gmid.TableError, match="finger width"):
        table.finger_ratio("cgdol", 0.3, 4)


# Layout ratios of the capacitances
KIT_PARAMETERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"


def test_pmos_overlap_layout_ratio_by_hand():
    # The kit's pmos overlap length is lov = 3.471e-8 - (1 - pre_layout) 2.4e-8, so an
    # extracted device keeps 1.071 / 3.471 = 0.309 of the table's overlap
    text = KIT_PARAMETERS.read_text()
    assert "lov           =  '3.471e-08 -((1-pre_layout)*2.4e-08 )'" in text
    expected = (3.471e-8 - 2.4e-8) / 3.471e-8
    table = gmid.Table.load("sg13_hv_pmos", "tt", TABLES)
    for length, finger in ((1.0, 5.0), (10.0, 0.5), (0.6, 3.0)):
        ratio = table.layout_ratio("cgdol", length, finger)
        print(f"pmos cgdol layout ratio at L {length:g}, finger {finger:g}: {ratio:.4f}, "
              f"by hand {expected:.4f}")
        assert ratio == pytest.approx(expected, rel=0.01)


def test_nmos_intrinsic_charges_keep_their_layout_value():
    table = gmid.Table.load("sg13_hv_nmos", "tt", TABLES)
    for q in ("cgg", "cgs", "cdg", "cds"):
        assert table.layout_ratio(q, 1.0, 1.0) == pytest.approx(1.0, abs=1e-6)
    assert table.layout_ratio("cgdol", 1.0, 1.0) < 0.7


def test_layout_ratio_outside_the_lengths_fails():
    table = gmid.Table.load("sg13_hv_nmos", "tt", TABLES)
    with pytest.raises(gmid.TableError, match="L 31"):
        table.layout_ratio("cgdol", 31.0, 1.0)


def test_garbled_layout_ratio_fails(tmp_path):
    data = json.loads((TABLES / gmid.FINGERS_FILE).read_text())
    data["layout"]["sg13_hv_nmos"]["cgdol"]["1"] = ["x"]
    shutil.copy(TABLES / "sg13_hv_nmos_tt.npz", tmp_path / "sg13_hv_nmos_tt.npz")
    (tmp_path / gmid.FINGERS_FILE).write_text(json.dumps(data))
    with pytest.raises(gmid.TableError, match="bad layout ratio row"):
        gmid.Table.load("sg13_hv_nmos", "tt", tmp_path)
