"""Substrate ring rule"""

import sys
from pathlib import Path

import klayout.db as kdb

ACTIV, GATPOLY, PSD, METAL1, NWELL, MIM = (1, 0), (5, 0), (14, 0), (8, 0), (31, 0), (36, 0)


class RuleError(RuntimeError):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def enclosed(layout, cell):
    """Whether one closed ptap ring in the cell holds all of its devices."""
    ring = (region(layout, cell, ACTIV) & region(layout, cell, PSD)
            & region(layout, cell, METAL1)) - region(layout, cell, NWELL)
    ring = ring.merged()
    contents = (region(layout, cell, ACTIV) + region(layout, cell, GATPOLY)
                + region(layout, cell, MIM)).merged()
    if contents.is_empty():
        return False, "no devices"
    for polygon in ring.each():
        if polygon.holes() == 0:
            continue
        piece = kdb.Region(polygon)
        filled = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
        inside = filled - piece
        if (contents - piece - inside).is_empty():
            return True, "enclosed"
    return False, "no closed substrate ring holds every device"


def check(path, name="gm_fc"):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path}: no cell {name}")
    ok, reason = enclosed(layout, cell)
    if not ok:
        raise RuleError(f"{path}: {name} is not enclosed by a closed substrate ring ({reason})")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: guard_ring.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    name = argv[2] if len(argv) == 3 else "gm_fc"
    print(f"guard_ring: checking {name} in {argv[1]}")
    try:
        check(argv[1], name)
    except RuleError as error:
        print(f"guard_ring: FAIL {error}")
        return 1
    print(f"guard_ring: PASS every {name} is enclosed by a closed substrate ring")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
