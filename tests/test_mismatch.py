"""Mismatch prediction tests"""

import math
import shutil

import numpy as np
import pytest

from drylad import mismatch, ngspice
from drylad.corners import KitError, corner, kit_root

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# Monte Carlo mirror of sg13_hv_pmos
SUPPLY = 3.3
DRAIN = 1.8
REFERENCE = 0.6e-6
WIDTH = 4.0
LENGTH = 4.0
SAMPLES = 200
SEED = 17
DRAWS = ("iout", "delvto1", "delvto2", "factuo1", "factuo2")

# 200 samples hold a spread estimate to about 5%, while a factor of 2 or a stray sqrt(2)
# lands far outside this
LIMIT = 0.25


@pytest.fixture
def kit_copy(tmp_path):
    """A copy of the kit's two mismatch files under a scratch kit folder."""
    root = tmp_path / "kit"
    (root / mismatch.MODELS).mkdir(parents=True)
    for name in (mismatch.COEFFICIENTS, mismatch.SUBCIRCUITS):
        shutil.copy(kit_root() / name, root / name)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# Kit coefficients

def test_kit_parameters_are_read():
    for device in DEVICES:
        kit = mismatch.kit_parameters(device)
        print(f"{device}: A_VT {kit['a_vt_mv_um']:g} mV um, A_beta {kit['a_beta_pct_um']:g} % um, "
              f"dW {kit['dw_nm']:g} nm, dL {kit['dl_nm']:g} nm from {kit['file']}")
        assert kit["file"] == kit_root() / mismatch.COEFFICIENTS
        assert all(kit[key] > 0 for key in ("a_vt_mv_um", "a_beta_pct_um", "dw_nm", "dl_nm"))


def test_missing_kit_file_is_named(tmp_path):
    print(f"reading from the empty folder {tmp_path / 'nokit'}")
    with pytest.raises(KitError, match="sg13g2_moshv_mismatch.lib: kit mismatch file is missing"):
        mismatch.kit_parameters("sg13_hv_pmos", kit_root=tmp_path / "nokit")


def test_missing_model_file_is_named(kit_copy):
    (kit_copy / mismatch.SUBCIRCUITS).unlink()
    with pytest.raises(KitError, match="sg13g2_moshv_mod_mismatch.lib: kit mismatch model file"):
        mismatch.kit_parameters("sg13_hv_nmos", kit_root=kit_copy)


@pytest.mark.parametrize("garbled", ["= 0.00x45", "= ", "0.0045", "= -0.0045",
                                     "= 0.0045 0.001", "= 'gauss(0.0045)'"])
def test_garbled_parameter_fails(kit_copy, garbled):
    edit(kit_copy / mismatch.COEFFICIENTS, "sg13g2_hv_pmos_delvto_mm  = 0.0045",
         f"sg13g2_hv_pmos_delvto_mm  {garbled}")
    with pytest.raises(KitError, match=r"sg13g2_moshv_mismatch.lib:\d+: cannot read "
                                       r".param sg13g2_hv_pmos_delvto_mm") as error:
        mismatch.kit_parameters("sg13_hv_pmos", kit_root=kit_copy)
    print(error.value)


def test_absent_parameter_fails(kit_copy):
    edit(kit_copy / mismatch.COEFFICIENTS, ".param sg13g2_hv_nmos_factuo_mm", "* removed")
    with pytest.raises(KitError, match="no .param sg13g2_hv_nmos_factuo_mm") as error:
        mismatch.kit_parameters("sg13_hv_nmos", kit_root=kit_copy)
    print(error.value)


def test_changed_area_scaling_fails(kit_copy):
    edit(kit_copy / mismatch.SUBCIRCUITS, "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
         "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12*ng)")
    with pytest.raises(KitError, match="sg13g2_hv_pmos_delvto_mm is not divided") as error:
        mismatch.kit_parameters("sg13_hv_pmos", kit_root=kit_copy)
    print(error.value)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "nokit_hv_pmos", ""])
def test_unknown_device_fails(device):
    with pytest.raises(KitError, match="no mismatch data for device") as error:
        mismatch.kit_parameters(device)
    print(error.value)
    with pytest.raises(KitError):
        mismatch.mirror_sigma(device, 4.0, 4.0, 1, 10.0)


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 1), (1.0, -1.0, 1), (1.0, 1.0, 0),
                                       (1.0, 1.0, 1.5)])
def test_bad_size_fails(arguments):
    with pytest.raises(ValueError):
        mismatch.sigma_vth("sg13_hv_nmos", *arguments)


# Scaling with size

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("first, second", [((2.0, 1.0), (8.0, 4.0)), ((8.0, 4.0), (2.0, 1.0))])
def test_sigma_falls_as_one_over_root_area(device, first, second):
    # Scale w and l together, so the dW/W and dL/L terms follow the same 1/sqrt(area) law
    expected = math.sqrt((second[0] * second[1]) / (first[0] * first[1]))
    for name, function in (("vth", mismatch.sigma_vth), ("beta", mismatch.sigma_beta)):
        ratio = function(device, *first) / function(device, *second)
        print(f"{device} sigma_{name} {first} over {second}: {ratio:.6f}, expected {expected:.6f}")
        assert ratio == pytest.approx(expected, rel=1e-12)
    ratio = (mismatch.mirror_sigma(device, *first, 1, 12.0)
             / mismatch.mirror_sigma(device, *second, 1, 12.0))
    assert ratio == pytest.approx(expected, rel=1e-12)


def test_fingers_leave_sigma_unchanged():
    for device in DEVICES:
        one = mismatch.mirror_sigma(device, 8.0, 2.0, 1, 12.0)
        four = mismatch.mirror_sigma(device, 8.0, 2.0, 4, 12.0)
        print(f"{device}: ng 1 {one:.4%}, ng 4 {four:.4%}")
        assert four == pytest.approx(one, rel=1e-12)


def test_pmos_and_nmos_differ_with_their_coefficients():
    nmos = mismatch.kit_parameters("sg13_hv_nmos")
    pmos = mismatch.kit_parameters("sg13_hv_pmos")
    assert nmos["a_vt_mv_um"] != pmos["a_vt_mv_um"]
    assert nmos["a_beta_pct_um"] != pmos["a_beta_pct_um"]

    threshold = {d: mismatch.sigma_vth(d, 4.0, 4.0) for d in DEVICES}
    print(f"sigma_vth at 4u/4u: nmos {threshold['sg13_hv_nmos'] * 1e3:.4f} mV, "
          f"pmos {threshold['sg13_hv_pmos'] * 1e3:.4f} mV")
    assert threshold["sg13_hv_nmos"] / threshold["sg13_hv_pmos"] == pytest.approx(
        nmos["a_vt_mv_um"] / pmos["a_vt_mv_um"], rel=1e-12)

    # Take the dW and dL terms out again, because they scale with size exactly as factuo does
    mobility = {}
    for device, kit in (("sg13_hv_nmos", nmos), ("sg13_hv_pmos", pmos)):
        beta = mismatch.sigma_beta(device, 4.0, 4.0)
        edges = (kit["dw_nm"] * 1e-3 / 4.0) ** 2 + (kit["dl_nm"] * 1e-3 / 4.0) ** 2
        mobility[device] = math.sqrt(beta ** 2 - edges)
        print(f"{device} sigma_beta at 4u/4u: {beta:.4%}, of which factuo {mobility[device]:.4%}")
    assert mobility["sg13_hv_nmos"] / mobility["sg13_hv_pmos"] == pytest.approx(
        nmos["a_beta_pct_um"] / pmos["a_beta_pct_um"], rel=1e-9)

    mirror = {d: mismatch.mirror_sigma(d, 4.0, 4.0, 1, 10.0) for d in DEVICES}
    assert mirror["sg13_hv_nmos"] > mirror["sg13_hv_pmos"]


# Monte Carlo of the kit

def mirror_deck(section, control):
    """A 1:1 sg13_hv_pmos mirror fed by an ideal reference, with the output held."""
    return "\n".join([
        f"* sg13_hv_pmos mirror with {section}",
        f".lib cornerMOShv.lib {section}",
        "",
        f"vdd vdd 0 {SUPPLY:g}",
        f"iref ref 0 dc {REFERENCE:g}",
        f"x1 ref ref vdd vdd sg13_hv_pmos w={WIDTH:g}u l={LENGTH:g}u ng=1",
        f"x2 out ref vdd vdd sg13_hv_pmos w={WIDTH:g}u l={LENGTH:g}u ng=1",
        f"vout out 0 dc {DRAIN:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def operating_point(folder):
    deck = mirror_deck(corner("tt").mos, [
        "op",
        "let ids1 = @n.x1.nsg13_hv_pmos[ids]",
        "let ids2 = @n.x2.nsg13_hv_pmos[ids]",
        "let gm2 = @n.x2.nsg13_hv_pmos[gm]",
        "wrdata op.txt ids1 ids2 gm2",
    ])
    ngspice.run(deck, folder, name="mirror_op")
    columns = ngspice.read_columns(folder / "op.txt", ["ids1", "ids2", "gm2"])
    return {name: abs(float(columns[name][0])) for name in ("ids1", "ids2", "gm2")}


def monte_carlo(folder):
    # Seed before the first mc_source, because the draws made while the deck is loaded
    # come from an unseeded generator and are thrown away
    control = [f"setseed {SEED}", "set curplot = new", "set scratch = $curplot",
               f"let sample = vector({SAMPLES})"]
    control += [f"let {name} = vector({SAMPLES})" for name in DRAWS]

    # Re-source the deck for every sample, because the kit's agauss() draws are made
    # only when the netlist is read
    control += ["let run = 0", f"while run < {SAMPLES}", "  mc_source", "  op",
                "  let {$scratch}.iout[{$scratch}.run] = i(vout)"]
    for device in (1, 2):
        for name in ("delvto", "factuo"):
            control.append(f"  let {{$scratch}}.{name}{device}[{{$scratch}}.run] = "
                           f"@n.x{device}.nsg13_hv_pmos[{name}]")

    # Go back to the scratch plot before counting, because every op makes its own plot current
    control += ["  setplot $scratch", "  let run = run + 1", "end",
                f"wrdata mc.txt {' '.join(DRAWS)}"]

    deck = mirror_deck(f"{corner('tt').mos}_mismatch", control)
    ngspice.run(deck, folder, name="mirror_mc")
    columns = ngspice.read_columns(folder / "mc.txt", list(DRAWS))
    return {name: columns[name] for name in DRAWS}


def test_mirror_sigma_against_monte_carlo(tmp_path):
    # Take gm/ID of the output device from a nominal operating point
    print("running the nominal operating point")
    op = operating_point(tmp_path / "op")
    gm_id = op["gm2"] / op["ids2"]
    print(f"reference {op['ids1'] * 1e6:.4f} uA, output {op['ids2'] * 1e6:.4f} uA, "
          f"gm/ID {gm_id:.3f} 1/V")
    assert op["ids1"] == pytest.approx(REFERENCE, rel=1e-3)
    assert op["ids2"] == pytest.approx(REFERENCE, rel=0.03)

    # Run the kit's own mismatch draws
    print(f"running {SAMPLES} Monte Carlo samples with seed {SEED}")
    draws = monte_carlo(tmp_path / "mc")
    assert all(len(values) == SAMPLES for values in draws.values())
    current = draws["iout"]
    assert np.all(current > 0)
    measured = np.std(current, ddof=1) / np.mean(current)

    # Check the per-device draws against the coefficients read from the kit
    kit = mismatch.kit_parameters("sg13_hv_pmos")
    threshold = mismatch.sigma_vth("sg13_hv_pmos", WIDTH, LENGTH, 1)
    mobility = kit["a_beta_pct_um"] * 1e-2 / math.sqrt(WIDTH * LENGTH)
    drawn_threshold = np.std(np.concatenate([draws["delvto1"], draws["delvto2"]]), ddof=1)
    drawn_mobility = np.std(np.concatenate([draws["factuo1"], draws["factuo2"]]), ddof=1)
    print(f"delvto sigma: drawn {drawn_threshold * 1e3:.4f} mV, "
          f"predicted {threshold * 1e3:.4f} mV")
    print(f"factuo sigma: drawn {drawn_mobility:.4%}, predicted {mobility:.4%}")
    assert drawn_threshold == pytest.approx(threshold, rel=LIMIT)
    assert drawn_mobility == pytest.approx(mobility, rel=LIMIT)

    # Compare the output spread with the prediction
    predicted = mismatch.mirror_sigma("sg13_hv_pmos", WIDTH, LENGTH, 1, gm_id)
    print(f"output current sigma: Monte Carlo {measured:.4%}, predicted {predicted:.4%}, "
          f"ratio {measured / predicted:.3f}")
    assert measured == pytest.approx(predicted, rel=LIMIT)
