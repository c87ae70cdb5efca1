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
    if isinstance(path, dict):
        return dict(path)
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


class Pair:
    """g of the sized pair against tail current at each corner, with the corner's rppd and cmim."""

    def __init__(self, folder, sizes_path, corners):
        if "tt" not in corners:
            raise RatioError("the ratios need the tt tables")
        self.sizes = pair_sizes(sizes_path)
        self.tables, self.resistance, area = {}, {}, {}
        for name in corners:
            self.tables[name] = gmid.Table.load("sg13_hv_pmos", name, folder)
            passive = passives.load(name, folder)
            self.resistance[name] = passive.rppd(self.sizes["r_w"], self.sizes["r_l"])
            area[name] = passive.cmim_area
        self.cap = {name: value / area["tt"] for name, value in area.items()}

    def g(self, corner, tail_ua):
        value, _ = pair_g(self.tables[corner], self.resistance[corner], tail_ua * 1e-6, self.sizes)
        return value

    def tail_for(self, corner, g_target, low_ua=0.05, high_ua=5.0):
        """Tail current (uA) that gives g_target (S), by bisection in log current."""
        if self.g(corner, high_ua) < g_target:
            raise RatioError(f"{corner}: g of {g_target * 1e6:.3f} uS needs more than {high_ua:g} uA "
                             "per tail")
        low, high = np.log(low_ua), np.log(high_ua)
        for _ in range(40):
            middle = (low + high) / 2
            if self.g(corner, np.exp(middle)) < g_target:
                low = middle
            else:
                high = middle
        return float(np.exp((low + high) / 2))


def report(folder="build/gmid", sizes_path="cells/gm_fc.sizes.toml", corners=None):
    corners = list(CORNERS) if corners is None else corners
    pair = Pair(folder, sizes_path, corners)
    curves = {name: [pair_g(pair.tables[name], pair.resistance[name], tail * 1e-6, pair.sizes)
                     for tail in TAILS_UA] for name in corners}

    # Solve for the tail that gives the same g / Cu as tt. The gm bench's resonator uses
    # ideal 2.1 pF capacitors, so its tuned tails are compared with a fixed Cu as well.
    ratios = {}
    for reference, label, scaled in ((pair.sizes["tail"], f"{pair.sizes['tail']:g} uA", True),
                                     (0.73, "0.73 uA", True), (0.73, "0.73 uA, fixed Cu", False)):
        g_tt = pair.g("tt", reference)
        ratios[label] = {name: pair.tail_for(name, g_tt * (pair.cap[name] if scaled else 1.0))
                         / reference for name in corners}
    return pair.sizes, pair.resistance, pair.cap, curves, ratios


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
