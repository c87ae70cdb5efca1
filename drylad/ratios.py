"""Corner ratios of the degenerated input pair"""

import tomllib
from pathlib import Path

import numpy as np

from . import gmid, passives
from .corners import CORNERS

VDD = 3.3

# The folding node sits one regulating-amplifier VGS above ground, and 0.55 V is the
# weak-inversion VGS of the 0.3/12 um amplifier at 0.05 uA
FOLDING_NODE_V = 0.55
TAILS_UA = (0.25, 0.35, 0.5, 0.73, 1.0, 1.5, 2.0, 2.5)


class RatioError(ValueError):
    pass


def pair_sizes(path="cells/gm_fc.sizes.toml"):
    data = tomllib.loads(Path(path).read_text())
    pair = data["device"]["pair"]
    degeneration = data["device"]["degeneration"]
    return {"w": pair["w"], "l": pair["l"], "ng": pair["ng"], "r_w": degeneration["w"],
            "r_l": degeneration["l"], "vcm": data["budget"]["vcm"], "tail": data["budget"]["tail"]}


def pair_g(table, resistance, tail, sizes):
    """g = gm / (2 + (gm + gmb) R) of the pair at one tail current per side (A)."""
    finger = sizes["w"] / sizes["ng"]
    vsg = 1.0
    for _ in range(20):
        source = sizes["vcm"] + vsg
        vsb = min(max(VDD - source, 0.0), 1.0)
        vds = min(source - FOLDING_NODE_V, gmid.VDS[-1])
        values = table.at_current(tail, sizes["w"], sizes["l"], vds, vsb, finger)
        if abs(values["vgs"] - vsg) < 1e-4:
            break
        vsg = values["vgs"]
    gm = values["gm"] * sizes["w"]
    gmb = values["gmb"] * sizes["w"]
    return gm / (2 + (gm + gmb) * resistance), values["gm_id"]


def report(folder="build/gmid", sizes_path="cells/gm_fc.sizes.toml", corners=None):
    sizes = pair_sizes(sizes_path)
    corners = list(CORNERS) if corners is None else corners
    tables, passive = {}, {}
    for name in corners:
        tables[name] = gmid.Table.load("sg13_hv_pmos", name, folder)
        passive[name] = passives.load(name, folder)
    if "tt" not in tables:
        raise RatioError("the ratios need the tt tables")
    resistance = {name: passive[name].rppd(sizes["r_w"], sizes["r_l"]) for name in corners}
    cap = {name: passive[name].cmim_area / passive["tt"].cmim_area for name in corners}

    # Tabulate g against the tail current
    curves = {}
    for name in corners:
        curves[name] = [pair_g(tables[name], resistance[name], tail * 1e-6, sizes)
                        for tail in TAILS_UA]

    # Solve for the tail that gives the same g / Cu as tt, by bisection in log current
    def tail_for(name, target):
        low, high = np.log(0.1e-6), np.log(3.0e-6)
        for _ in range(40):
            middle = (low + high) / 2
            g, _ = pair_g(tables[name], resistance[name], np.exp(middle), sizes)
            if g / cap[name] < target:
                low = middle
            else:
                high = middle
        return np.exp((low + high) / 2)

    # The gm bench's resonator uses ideal 2.1 pF capacitors, so its tuned tails are compared
    # with the ratios for a fixed Cu as well
    ratios = {}
    for reference in (sizes["tail"], 0.73):
        g_tt, _ = pair_g(tables["tt"], resistance["tt"], reference * 1e-6, sizes)
        ratios[f"{reference:g} uA"] = {name: tail_for(name, g_tt) / (reference * 1e-6)
                                      for name in corners}
    actual = dict(cap)
    cap.update({name: 1.0 for name in corners})
    g_tt, _ = pair_g(tables["tt"], resistance["tt"], 0.73e-6, sizes)
    ratios["0.73 uA, fixed Cu"] = {name: tail_for(name, g_tt) / 0.73e-6 for name in corners}
    cap.update(actual)
    return sizes, resistance, cap, curves, ratios


def lines(result):
    sizes, resistance, cap, curves, ratios = result
    out = [f"Pair {sizes['w']:g}/{sizes['l']:g} um in {sizes['ng']} fingers, rppd "
           f"{sizes['r_w']:g} x {sizes['r_l']:g} um, vcm {sizes['vcm']:g} V, folding node "
           f"{FOLDING_NODE_V:g} V", ""]
    out.append(f"{'corner':<9} {'R kohm':>7} {'Cu/tt':>6} " + " ".join(
        f"{tail:>7.2f}" for tail in TAILS_UA) + "   g in uS against tail uA")
    for name, curve in curves.items():
        out.append(f"{name:<9} {resistance[name] / 1e3:7.2f} {cap[name]:6.3f} "
                   + " ".join(f"{g * 1e6:7.3f}" for g, _ in curve))
    out.append("")
    out.append(f"{'corner':<9} " + " ".join(f"{'tail/tt at ' + r:>25}"
                                            for r in ratios))
    for name in curves:
        out.append(f"{name:<9} " + " ".join(f"{ratios[r][name]:25.3f}" for r in ratios))
    return out


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="drylad ratios")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--sizes", default="cells/gm_fc.sizes.toml")
    args = parser.parse_args(argv)
    text = "\n".join(lines(report(args.tables, args.sizes)))
    print(text)
    (Path(args.tables) / "corner_ratios.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
