# gm_fc transconductor layout

import heapq
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

import sg13  # noqa: E402
from sg13 import rules  # noqa: E402
from drylad import gmfc  # noqa: E402

GDS = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds")
                               else os.path.join(ROOT, "build", "gds", "gm_fc.gds"))
SIZES = globals().get("sizes") or os.environ.get("GM_FC_SIZES") or os.path.join(ROOT, "cells", "gm_fc.sizes.toml")

KINDS = {"pmos": "pmosHV", "nmos": "nmosHV"}
UNIT_GAP = 0.6        # metal of one unit to the Activ of the next
LINE_PITCH = 0.8      # Metal2 gate lines
TRACK_WIDTH = 0.4     # Metal2 lines and buses, wide enough to hold a via pad
RING_CLEARANCE = 0.4  # Metal1 and Metal2 inside a ring to its inner edge
BLOCK_GAP = 1.0       # ring to ring, and NWell to ptap ring
TIER_GAP = 1.0        # NWell of the PMOS tier to whatever lies below it
CAP_GAP = 1.0         # Metal5 plate to plate
SPACE = 0.25          # Metal3 and Metal4 space kept by the router, over the wide-metal rule
GRID_PITCH = 0.65     # routing grid, two via pads and the space between them
GRID_MARGIN = 0.9     # routing grid inside the substrate ring, clear of the vss strap over it
PAD = 0.195           # half side of a via pad grown to the Metal2 to Metal4 area
BUCKET = 5.0          # side of the router's search buckets
CUT = 10              # key of Via(n) cuts in the router's records, CUT + n
NEIGHBOUR_COST = 1.0  # extra cost of a step beside a wire of another net
CROSSING_COST = 0.5   # and across one
QUIET = ("gp", "gn")  # routed first, with the next tracks on their own metal kept free of other nets
QUIET_RANGE = 1.2     # reach of that keep-out from the quiet net's metal
# Nets that pay to come near each net. A few fF from an input to a z node moves the
# integrator phase by a few hundredths of a degree, so the inputs keep off both z nets.
APART = {"gp": ("gn",), "gn": ("gp",), "zp": ("zn", "inp", "inn"), "zn": ("zp", "inp", "inn"),
         "inp": ("zp", "zn"), "inn": ("zp", "zn")}
APART_RANGE = 2.6     # reach of that band
APART_COST = {"gp": 6.0, "gn": 6.0, "zp": 3.0, "zn": 3.0, "inp": 3.0, "inn": 3.0}  # extra cost of a step in it


def fail(message):
    # Exit with a status, because KLayout ends a script that raises SystemExit with a message silently and with status 0
    print(f"gm_fc: {message}", file=sys.stderr)
    sys.exit(1)


# Read sizes and nets

sizes = gmfc.read_sizes(SIZES)["device"]
DEVICES = {}
for name, group, nets in gmfc.TOPOLOGY:
    if group is None:
        continue
    device = dict(sizes[group])
    pins = ("d", "g", "s", "b") if device["kind"] in KINDS else ("plus", "minus", "b")[:len(nets.split())]
    device.update(zip(pins, nets.split()))
    DEVICES[name] = device

# Record each device of the schematic as it is drawn
placed = set()


class Unit:
    """One PCell of a split device, or a dummy."""

    def __init__(self, name, kind, w, l, ng, d, g, s):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.nets = {"d": d, "g": g, "s": s}
        self.device = None

    @property
    def dummy(self):
        return self.name is None


def units(name, parts):
    """A device split into parts equal units of whole fingers."""
    device = DEVICES[name]

    # Keep the finger width of the schematic, which the narrow-width effect makes part of
    # the current a mirror carries
    if device["ng"] % parts:
        fail(f"{name}: {device['ng']} fingers do not split into {parts} equal units")
    return [Unit(name, KINDS[device["kind"]], device["w"] / parts, device["l"], device["ng"] // parts,
                 device["d"], device["g"], device["s"]) for _ in range(parts)]


def interleave(pairs):
    """Matched pairs (a, b, parts), outermost first, nested ABBA so that every pair shares a centroid."""
    if not pairs:
        return []
    (first, second, parts), rest = pairs[0], pairs[1:]
    a, b = units(first, parts), units(second, parts)
    order = []
    for index in range(parts):
        order += [a.pop(), b.pop()] if index % 2 == 0 else [b.pop(), a.pop()]
    return order[:parts] + interleave(rest) + order[parts:]


def with_dummies(order, supply, fingers=None):
    """A dummy at each end, the size of its neighbour, every pin on the supply."""
    ends = []
    for unit in (order[0], order[-1]):
        ng = fingers or unit.ng
        ends.append(Unit(None, unit.kind, unit.w / unit.ng * ng, unit.l, ng, supply, supply, supply))
    return [ends[0]] + order + [ends[1]]


# Blocks

class Block:
    """A matched group in its own tie ring, drawn in a cell of its own and flattened later."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(f"gm_fc_{name}")
        self.pins = []     # (net, Metal2 box where a Via2 may sit)
        self.units = []
        self.ring = None
        self.trans = db.DCplxTrans()

    @property
    def outline(self):
        return self.trans * self.ring.box

    def placed_pins(self):
        return [(net, self.trans * shape) for net, shape in self.pins]


def tie_ring(block, kind, inner):
    if kind == "pmosHV":
        return sg13.ntap_ring(block.cell, inner)
    return sg13.ptap_ring(block.cell, inner)


def finish_row(block, devices, kind, extra):
    oxide = sg13.thick_oxide(block.cell, devices)
    if kind == "pmosHV":
        sg13.cover(block.cell, devices, "pSD")
    hole = sg13.bounds(sg13.ring_hole([oxide], rules.TGO_ACTIV_SPACE), *[sg13.ring_hole([shape], RING_CLEARANCE) for shape in extra])
    block.ring = tie_ring(block, kind, hole)


def column(layout, name, order, supply, compact=False):
    """Units stacked upwards, supply sources to the left side of the ring, other strips picked up on Metal2.

    Gate nets run as Metal2 lines up the middle of the column, over the whole
    column or, in a compact column, over their own units only. The dummies at
    the ends have their gates outward.
    """
    block = Block(layout, name)
    block.units = order
    cell = block.cell
    kind = order[0].kind
    y = 0.0
    for index, unit in enumerate(order):
        gate = "bottom" if index == 0 else "top"
        unit.device = sg13.mosfet(cell, kind, unit.w, unit.l, unit.ng, x=0.0, y=y, gate=gate)
        top = max(unit.device.pin("S").top, unit.device.pin("G").top)
        y = sg13.snap_up(top + UNIT_GAP)
    devices = [unit.device for unit in order]
    finish_row(block, devices, kind, [])
    ring = block.ring

    # Tie supply sources and dummies to the ring
    for index, unit in enumerate(order):
        device = unit.device
        if unit.nets["s"] == supply:
            for strip in device.pins["S"]:
                sg13.rect(cell, 1, sg13.box(ring.inner.left, strip.bottom, strip.right, strip.top))
        if unit.dummy:
            for strip in device.pins["D"]:
                sg13.rect(cell, 1, sg13.box(strip.left, strip.bottom, ring.inner.right, strip.top))
            bar = device.pin("G")
            if index == 0:
                sg13.rect(cell, 1, sg13.box(bar.left, ring.inner.bottom, bar.right, bar.bottom))
            else:
                sg13.rect(cell, 1, sg13.box(bar.left, bar.top, bar.right, ring.inner.top))

    # Pick up drains and other sources
    for unit in order:
        if unit.dummy:
            continue
        strips = [("d", strip) for strip in unit.device.pins["D"]]
        if unit.nets["s"] != supply:
            strips += [("s", strip) for strip in unit.device.pins["S"]]
        # Stagger the two pins of a unit so that their branches pass each other
        offset = min(0.3, sg13.snap(unit.device.pin("D").height() / 2 - 0.2)) if len(strips) > 1 else 0.0
        for pin, strip in strips:
            x, y = strip.center().x, strip.center().y + (offset if pin == "d" else -offset)
            sg13.via(cell, 1, x, y)
            block.pins.append((unit.nets[pin], sg13.box(x, y, x, y)))

    # Join the gates on Metal2 lines
    nets = []
    for unit in order:
        if not unit.dummy and unit.nets["g"] not in nets:
            nets.append(unit.nets["g"])
    centre = min(unit.device.pin("G").center().x for unit in order)
    for number, net in enumerate(nets):
        x = sg13.snap(centre + (number - (len(nets) - 1) / 2) * LINE_PITCH)
        bars = [unit.device.pin("G") for unit in order if not unit.dummy and unit.nets["g"] == net]
        for bar in bars:
            sg13.via(cell, 1, x, bar.center().y)
        active = [unit.device.pin("G").center().y for unit in order if not unit.dummy]
        low, high = active[0], active[-1]
        if compact:
            low, high = min(bar.center().y for bar in bars), max(bar.center().y for bar in bars)
        sg13.wire(cell, 2, [(x, low), (x, high)], width=TRACK_WIDTH)
        block.pins.append((net, sg13.box(x, low, x, high)))
    return block


def row(layout, name, order, compact=False):
    """Units side by side with gates on top, sources and drains on Metal2 buses across the Activ.

    A compact row runs each bus and gate line over its own net's units only,
    and lets nets that do not overlap share a level, so that lines of the two
    sides never run alongside each other.
    """
    block = Block(layout, name)
    block.units = order
    cell = block.cell
    kind = order[0].kind
    x = 0.0
    for unit in order:
        unit.device = sg13.mosfet(cell, kind, unit.w, unit.l, unit.ng, x=x, y=0.0, gate="top")
        right = max(strip.right for strip in unit.device.pins["S"] + unit.device.pins["D"])
        x = sg13.snap_up(right + rules.CONT_ACTIV_ENCLOSURE + UNIT_GAP)
    active = [unit for unit in order if not unit.dummy]
    height = min(unit.device.pin("S").height() for unit in order)

    # Lay the source and drain buses over the Activ
    strips = []
    for unit in active:
        device = unit.device
        strips += [(unit.nets["s"], strip) for strip in device.pins["S"]]
        strips += [(unit.nets["d"], strip) for strip in device.pins["D"]]
    buses = []
    for net, _ in strips:
        if net not in buses:
            buses.append(net)
    spans = {net: (min(strip.center().x for _, strip in strips), max(strip.center().x for _, strip in strips)) for net in buses}
    if compact:
        spans = {net: (min(strip.center().x for each, strip in strips if each == net),
                       max(strip.center().x for each, strip in strips if each == net)) for net in buses}
    levels = share_levels(buses, spans) if compact else {net: number for number, net in enumerate(buses)}
    for net in buses:
        y = sg13.snap(height * (levels[net] + 0.5) / (max(levels.values()) + 1))
        for each, strip in strips:
            if each == net:
                sg13.via(cell, 1, strip.center().x, y)
        ends = spans[net]
        sg13.wire(cell, 2, [(ends[0], y), (ends[1], y)], width=TRACK_WIDTH)
        block.pins.append((net, sg13.box(ends[0], y, ends[1], y)))

    # Run the gates up to Metal2 lines above the bars
    nets = []
    for unit in active:
        if unit.nets["g"] not in nets:
            nets.append(unit.nets["g"])
    bar_top = max(unit.device.pin("G").top for unit in order)
    spans = {net: (active[0].device.pin("G").center().x, active[-1].device.pin("G").center().x) for net in nets}
    if compact:
        spans = {net: (min(unit.device.pin("G").center().x for unit in active if unit.nets["g"] == net),
                       max(unit.device.pin("G").center().x for unit in active if unit.nets["g"] == net)) for net in nets}
    levels = share_levels(nets, spans) if compact else {net: number for number, net in enumerate(nets)}
    pads = []
    for net in nets:
        y = sg13.snap(bar_top + UNIT_GAP + levels[net] * LINE_PITCH)
        for unit in active:
            if unit.nets["g"] == net:
                bar = unit.device.pin("G")
                x = bar.center().x
                sg13.rect(cell, 1, sg13.box(x - 0.08, bar.bottom, x + 0.08, y))
                pads.append(sg13.via(cell, 1, x, y)[1])
        ends = spans[net]
        sg13.wire(cell, 2, [(ends[0], y), (ends[1], y)], width=TRACK_WIDTH)
        block.pins.append((net, sg13.box(ends[0], y, ends[1], y)))

    devices = [unit.device for unit in order]
    finish_row(block, devices, kind, [sg13.bounds(*pads)])
    ring = block.ring

    # Tie the dummies to the ring
    for unit in order:
        if unit.dummy:
            for strip in unit.device.pins["S"] + unit.device.pins["D"]:
                sg13.rect(cell, 1, sg13.box(strip.left, ring.inner.bottom, strip.right, strip.bottom))
            bar = unit.device.pin("G")
            sg13.rect(cell, 1, sg13.box(bar.left, bar.top, bar.right, ring.inner.top))
    return block


def share_levels(nets, spans, clearance=2.0):
    """The lowest level for each net whose span keeps clear of the spans already on that level."""
    levels = {}
    for net in nets:
        level = 0
        while any(levels[other] == level and spans[net][0] - clearance < spans[other][1] and spans[other][0] - clearance < spans[net][1]
                  for other in levels):
            level += 1
        levels[net] = level
    return levels


def fixed(shape):
    return shape.width() == 0 and shape.height() == 0


def tap_x(preferred, plate, apart=(), margin=1.5, spacing=3.6):
    """A capacitor tap on the plate, as near the preferred place as the other taps allow."""
    for step in range(int(plate.width() / 0.05)):
        for x in (preferred + step * 0.05, preferred - step * 0.05):
            x = sg13.snap(x)
            if plate.left + margin <= x <= plate.right - margin and all(abs(x - other) >= spacing for other in apart):
                return x
    fail("no room for a capacitor tap")


def put(top, block, x, y, rotation=0):
    """Place a block with the lower left corner of its outline at x, y."""
    turn = db.DCplxTrans(1.0, rotation, False, 0, 0)
    shape = turn * block.ring.box
    block.trans = db.DCplxTrans(1.0, rotation, False, sg13.snap(x - shape.left), sg13.snap(y - shape.bottom))
    top.insert(db.DCellInstArray(block.cell.cell_index(), block.trans))
    placed.update(unit.name for unit in block.units if not unit.dummy)
    return block.outline


# Routing

class Access:
    """A way from a pin onto the routing grid: the shapes and vias that join them, and the node reached."""

    def __init__(self, node, shapes, vias):
        self.node, self.shapes, self.vias = node, shapes, vias


class Router:
    """A maze router on a uniform grid of Metal3 (mostly vertical) and Metal4 (mostly horizontal).

    Every node stands for a via pad. A node is free for a net when no shape of
    another net touches its pad and no shape at all lies closer than SPACE
    without touching it. Wires on neighbouring nodes then keep the metal space,
    and shapes of one net leave no sliver between them.
    """

    STEP = {3: (3, 1), 4: (1, 3)}   # cost of a step along x and along y
    VIA = 2

    def __init__(self, cell, area):
        self.cell = cell
        self.x0 = sg13.snap_up(area.left + GRID_MARGIN)
        self.y0 = sg13.snap_up(area.bottom + GRID_MARGIN)
        self.nx = int((area.right - GRID_MARGIN - self.x0) // GRID_PITCH) + 1
        self.ny = int((area.top - GRID_MARGIN - self.y0) // GRID_PITCH) + 1
        self.touch, self.near, self.reserved = {}, {}, {}
        self.apart = {}
        self.shapes = {2: [], 3: [], 4: []}
        self.reservations = []
        self.drawing = []
        self.index = {}
        self.pending = {}
        self.recent = []

    def buckets(self, metal, shape, reach=0.0):
        for bx in range(math.floor((shape.left - reach) / BUCKET), math.floor((shape.right + reach) / BUCKET) + 1):
            for by in range(math.floor((shape.bottom - reach) / BUCKET), math.floor((shape.top + reach) / BUCKET) + 1):
                yield metal, bx, by

    def add_to_index(self, metal, shape, net, reserved):
        for key in self.buckets(metal, shape):
            self.index.setdefault(key, []).append((shape, net, reserved))

    def x(self, i):
        return round(self.x0 + i * GRID_PITCH, 6)

    def y(self, j):
        return round(self.y0 + j * GRID_PITCH, 6)

    @staticmethod
    def distance(first, second):
        dx = max(0.0, first.left - second.right, second.left - first.right)
        dy = max(0.0, first.bottom - second.top, second.bottom - first.top)
        return math.hypot(dx, dy)

    def footprint(self, i, j):
        return sg13.box(self.x(i) - PAD, self.y(j) - PAD, self.x(i) + PAD, self.y(j) + PAD)

    def nodes_around(self, shape, reach):
        low_i = max(0, math.floor((shape.left - reach - self.x0) / GRID_PITCH))
        high_i = min(self.nx - 1, math.ceil((shape.right + reach - self.x0) / GRID_PITCH))
        low_j = max(0, math.floor((shape.bottom - reach - self.y0) / GRID_PITCH))
        high_j = min(self.ny - 1, math.ceil((shape.top + reach - self.y0) / GRID_PITCH))
        for i in range(low_i, high_i + 1):
            for j in range(low_j, high_j + 1):
                yield i, j

    def block(self, metal, shape, net):
        """Record a drawn shape of a net."""
        self.shapes.setdefault(metal, []).append((shape, net))
        self.add_to_index(metal, shape, net, False)
        if metal not in (3, 4):
            return
        for i, j in self.nodes_around(shape, PAD + SPACE):
            gap = self.distance(shape, self.footprint(i, j))
            if gap < 1e-6:
                self.touch.setdefault((metal, i, j), set()).add(net)
            elif gap < SPACE - 1e-6:
                self.near.setdefault((metal, i, j), set()).add(net)

    def reserve(self, metal, shape, net):
        """Keep other nets away from a shape that is not drawn yet."""
        self.reservations.append((metal, shape, net))
        self.add_to_index(metal, shape, net, True)
        for i, j in self.nodes_around(shape, PAD + SPACE):
            if self.distance(shape, self.footprint(i, j)) < SPACE - 1e-6:
                self.reserved.setdefault((metal, i, j), set()).add(net)

    def free(self, node, net):
        metal, i, j = node
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        if self.near.get(node):
            return False
        if self.touch.get(node, {net}) != {net}:
            return False
        return not (self.reserved.get(node, set()) - {net})

    def clean(self, metal, shape, net):
        """Whether a shape off the grid keeps the space to every recorded shape, or touches its own net."""
        seen = set()
        for key in self.buckets(metal, shape, SPACE):
            for other, owner, reserved in self.index.get(key, ()):
                if id(other) in seen:
                    continue
                seen.add(id(other))
                gap = self.distance(shape, other)
                if gap >= SPACE - 1e-6 or (owner == net and (reserved or gap < 1e-6)):
                    continue
                return False
        return True

    # Pin access

    def pad(self, x, y):
        return sg13.box(x - PAD, y - PAD, x + PAD, y + PAD)

    def grid_range(self, low, high, origin, count):
        first = max(0, math.ceil((low - origin) / GRID_PITCH - 1e-6))
        last = min(count - 1, math.floor((high - origin) / GRID_PITCH + 1e-6))
        return range(first, last + 1)

    def stub(self, metal, points):
        half = rules.METALN_WIDTH / 2
        return [(metal, sg13.box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
                for (x1, y1), (x2, y2) in zip(points, points[1:]) if abs(x1 - x2) + abs(y1 - y2) > 1e-6]

    def accesses(self, net, metal, pin):
        """Every clean way from a pin onto a free node, nearest first."""
        found = []
        if pin.width() > 0 or pin.height() > 0:
            # A Metal2 line takes a Via2 anywhere along it and a straight Metal3 stub to the grid
            if pin.width() >= pin.height():
                y = pin.center().y
                j = (y - self.y0) / GRID_PITCH
                for i in self.grid_range(pin.left, pin.right, self.x0, self.nx):
                    for row in {math.floor(j), math.ceil(j)}:
                        found.append((3, i, row, [(self.x(i), y), (self.x(i), self.y(row))], [(2, self.x(i), y)]))
            else:
                x = pin.center().x
                i = (x - self.x0) / GRID_PITCH
                for j in self.grid_range(pin.bottom, pin.top, self.y0, self.ny):
                    for column in {math.floor(i), math.ceil(i)}:
                        found.append((3, column, j, [(x, self.y(j)), (self.x(column), self.y(j))], [(2, x, self.y(j))]))
        else:
            x, y = pin.left, pin.bottom
            i, j = (x - self.x0) / GRID_PITCH, (y - self.y0) / GRID_PITCH
            layers = [(3, [(2, x, y)] if metal == 2 else [(3, x, y)])]
            if metal == 4:
                layers.append((4, []))
            for layer, vias in layers:
                for column in range(math.floor(i) - 1, math.ceil(i) + 2):
                    for row in range(math.floor(j) - 1, math.ceil(j) + 2):
                        corner_x, corner_y = self.x(column), self.y(row)
                        for bend in ((corner_x, y), (x, corner_y)):
                            found.append((layer, column, row, [(x, y), bend, (corner_x, corner_y)], vias))
        result = []
        for layer, i, j, points, vias in found:
            node = (layer, i, j)
            if not (0 <= i < self.nx and 0 <= j < self.ny) or not self.free(node, net):
                continue
            shapes = self.stub(layer, points)
            for lower, x, y in vias:
                shapes += [(lower, self.pad(x, y)), (lower + 1, self.pad(x, y))]
            if all(self.clean(each, shape, net) for each, shape in shapes if each in (3, 4)) \
                    and all(self.cut_clear(lower, x, y) for lower, x, y in vias):
                length = sum(shape.width() + shape.height() for _, shape in shapes)
                result.append((length, Access(node, shapes, vias)))
        result.sort(key=lambda item: item[0])
        return [access for _, access in result]

    # Search

    def search(self, net, sources, targets):
        """The cheapest path of free nodes from any source node to any target node."""
        if not targets:
            return None
        low_i = min(node[1] for node in targets)
        high_i = max(node[1] for node in targets)
        low_j = min(node[2] for node in targets)
        high_j = max(node[2] for node in targets)

        def guess(node):
            _, i, j = node
            return max(0, low_i - i, i - high_i) + max(0, low_j - j, j - high_j)

        queue = []
        cost = {}
        parent = {}
        for node, start in sources.items():
            cost[node] = start
            parent[node] = None
            heapq.heappush(queue, (start + guess(node), start, node))
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, math.inf):
                continue
            if node in targets:
                path = []
                while node is not None:
                    path.append(node)
                    node = parent[node]
                return path[::-1]
            metal, i, j = node
            along_x, along_y = self.STEP[metal]
            for step, following in ((along_x, (metal, i + 1, j)), (along_x, (metal, i - 1, j)),
                                    (along_y, (metal, i, j + 1)), (along_y, (metal, i, j - 1)),
                                    (self.VIA, (7 - metal, i, j))):
                total = spent + step
                if total >= cost.get(following, math.inf) or not self.free(following, net):
                    continue
                if net in self.apart.get(following, ()):
                    total += APART_COST[net]
                if following[0] != metal and not self.cut_clear(3, self.x(i), self.y(j)):
                    continue
                total += self.crowding(following, net)
                if total >= cost.get(following, math.inf):
                    continue
                cost[following] = total
                parent[following] = node
                heapq.heappush(queue, (total + guess(following), total, following))
        return None

    def crowding(self, node, net):
        """Extra cost for a node beside or across wires of other nets, which keeps their coupling down."""
        metal, i, j = node
        extra = 0.0
        for neighbour in ((metal, i + 1, j), (metal, i - 1, j), (metal, i, j + 1), (metal, i, j - 1)):
            if self.touch.get(neighbour, {net}) != {net}:
                extra += NEIGHBOUR_COST
        if self.touch.get((7 - metal, i, j), {net}) != {net}:
            extra += CROSSING_COST
        return extra

    def commit(self, net, shapes, vias):
        for metal, shape in shapes:
            self.block(metal, shape, net)
            self.recent.append(shape)
        for lower, x, y in vias:
            self.block(CUT + lower, self.cut(x, y), net)
        self.drawing.append((net, shapes, vias))

    @staticmethod
    def cut(x, y):
        half = rules.VIA_SIZE / 2
        return db.DBox(x - half, y - half, x + half, y + half)

    def cut_clear(self, lower, x, y):
        """Whether a via cut here keeps the via space to every other cut on its layer."""
        shape = self.cut(x, y)
        for key in self.buckets(CUT + lower, shape, rules.VIA_SPACE):
            others = [other for other, _, _ in self.index.get(key, ())] + self.pending.get(key, [])
            if any(self.distance(shape, other) < rules.VIA_SPACE - 1e-6 for other in others):
                return False
        return True

    def commit_path(self, net, path):
        shapes, vias = [], []
        start = 0
        for index in range(1, len(path) + 1):
            if index == len(path) or path[index][0] != path[start][0]:
                metal = path[start][0]
                points = [(self.x(i), self.y(j)) for _, i, j in path[start:index]]
                corners = [points[0]] + [point for before, point, after in zip(points, points[1:], points[2:])
                                         if (before[0] == point[0]) != (point[0] == after[0])] + [points[-1]]
                shapes += self.stub(metal, corners)
                if index < len(path):
                    x, y = points[-1]
                    vias.append((3, x, y))
                    shapes += [(3, self.pad(x, y)), (4, self.pad(x, y))]
                start = index
        self.commit(net, shapes, vias)

    def route(self, net, pins):
        """Join the pins of a net, each (metal, box), one at a time to the growing tree. False if one has no way."""
        centre_x = sum(shape.center().x for _, shape in pins) / len(pins)
        centre_y = sum(shape.center().y for _, shape in pins) / len(pins)
        pending = sorted(pins, key=lambda pin: abs(pin[1].center().x - centre_x) + abs(pin[1].center().y - centre_y))
        first = pending.pop(0)
        starts = {}
        for access in self.accesses(net, *first):
            starts.setdefault(access.node, access)
        if not starts:
            return False
        tree = None
        known = {}
        while pending:
            # Look for the ways onto the grid again only where something was drawn since
            targets = {}
            for pin in pending:
                key = id(pin)
                reach = pin[1].enlarged(3 * GRID_PITCH, 3 * GRID_PITCH)
                if key not in known or any(shape.overlaps(reach) for shape in self.recent[known[key][0]:]):
                    known[key] = (len(self.recent), self.accesses(net, *pin))
                for access in known[key][1]:
                    targets.setdefault(access.node, (pin, access))
            sources = {node: 0 for node in (tree if tree is not None else starts)}

            # Keep the path's vias off the cuts of the accesses it may end on
            ends = [access for _, access in targets.values()] + (list(starts.values()) if tree is None else [])
            self.pending = {}
            for access in ends:
                for lower, x, y in access.vias:
                    for key in self.buckets(CUT + lower, self.cut(x, y)):
                        self.pending.setdefault(key, []).append(self.cut(x, y))
            path = self.search(net, sources, targets)
            self.pending = {}
            if path is None:
                return False
            if tree is None:
                start = starts[path[0]]
                self.commit(net, start.shapes, start.vias)
                tree = {path[0]}
            pin, access = targets[path[-1]]
            self.commit_path(net, path)
            self.commit(net, access.shapes, access.vias)
            tree.update(path)
            pending.remove(pin)
        self.keep_clear(net)
        return True

    def keep_clear(self, net):
        """Reserve the nodes next to a quiet net's Metal3 and Metal4 for it, and a wider band against its partner."""
        if net not in QUIET and net not in APART:
            return
        for metal in (3, 4):
            for shape, owner in self.shapes[metal]:
                if owner != net:
                    continue
                for i, j in self.nodes_around(shape, APART_RANGE):
                    gap = self.distance(shape, self.footprint(i, j))
                    if gap < QUIET_RANGE - PAD and net in QUIET:
                        self.reserved.setdefault((metal, i, j), set()).add(net)
                    if gap < APART_RANGE - PAD and net in APART:
                        self.apart.setdefault((metal, i, j), set()).update(APART[net])

    def save(self):
        return ({key: set(value) for key, value in self.touch.items()}, {key: set(value) for key, value in self.near.items()},
                {key: set(value) for key, value in self.reserved.items()}, {metal: list(value) for metal, value in self.shapes.items()},
                list(self.reservations), {key: set(value) for key, value in self.apart.items()})

    def restore(self, saved):
        touch, near, reserved, shapes, reservations, apart = saved
        self.apart = {key: set(value) for key, value in apart.items()}
        self.touch = {key: set(value) for key, value in touch.items()}
        self.near = {key: set(value) for key, value in near.items()}
        self.reserved = {key: set(value) for key, value in reserved.items()}
        self.shapes = {metal: list(value) for metal, value in shapes.items()}
        self.reservations = list(reservations)
        self.drawing = []
        self.index = {}
        for metal, value in self.shapes.items():
            for shape, net in value:
                self.add_to_index(metal, shape, net, False)
        for metal, shape, net in self.reservations:
            self.add_to_index(metal, shape, net, True)

    def draw_all(self):
        for net, shapes, vias in self.drawing:
            for metal, shape in shapes:
                sg13.rect(self.cell, metal, shape)
            for lower, x, y in vias:
                sg13.via(self.cell, lower, x, y)
        self.fill_notches()

    def fill_notches(self):
        """Close the notches, gaps and necks that stubs leave against pads and wires of their own net."""
        dbu = self.cell.layout().dbu
        half = round(rules.METALN_SPACE / 2 / dbu)
        width = round(rules.METALN_WIDTH / dbu)
        grid = round(rules.GRID / dbu)

        # Grow a box to a least side, out to the drawing grid
        def outward(shape, side):
            middle = shape.center()
            half_x, half_y = max(shape.width(), side) / 2, max(shape.height(), side) / 2
            return db.Box(math.floor((middle.x - half_x) / grid) * grid, math.floor((middle.y - half_y) / grid) * grid,
                          math.ceil((middle.x + half_x) / grid) * grid, math.ceil((middle.y + half_y) / grid) * grid)

        for metal in (3, 4):
            for net in sorted({net for _, net in self.shapes[metal]}):
                drawn = db.Region([shape.to_itype(dbu) for shape, owner in self.shapes[metal] if owner == net]).merged()
                region = drawn.dup()
                for _ in range(4):
                    region = region.sized(half, half, 2).sized(-half, -half, 2)
                    necks = [outward(pair.bbox(), 1.5 * width) for pair in region.width_check(width).each()]
                    gaps = [outward(pair.bbox(), 0) for pair in region.space_check(2 * half).each()]
                    if not necks and not gaps:
                        break
                    region = (region + db.Region(necks + gaps)).merged()
                for polygon in (region - drawn).each():
                    self.cell.shapes(sg13.layer(self.cell, rules.METALS[metal])).insert(polygon)


# Build the groups

layout, top = sg13.new_layout("gm_fc")

sinks = column(layout, "sinks", with_dummies(interleave([
    ("xsinkcp", "xsinkcn", DEVICES["xsinkcp"]["ng"]),
    ("xsinkp", "xsinkn", DEVICES["xsinkp"]["ng"])]), "vss"), "vss")
# Keep the regulators at the end next to the NMOS cascodes, and their gate lines short
loads = column(layout, "loads", with_dummies(units("xcmdx", 1) + units("xcmdy", 1) + units("xregn", 1) + units("xregp", 1), "vss"),
               "vss", compact=True)
cascodes_n = row(layout, "cascodes_n", with_dummies(interleave([("xcasnp", "xcasnn", 1)]), "vss"), compact=True)
cascodes_p = row(layout, "cascodes_p", with_dummies(interleave([("xcaspp", "xcaspn", 1)]), "vdd"), compact=True)
sources = column(layout, "sources", with_dummies(interleave([
    ("xcmta", "xcmtb", DEVICES["xcmta"]["ng"]),
    ("xsrcp", "xsrcn", DEVICES["xsrcp"]["ng"])]), "vdd"), "vdd")
regulator_loads = column(layout, "regulator_loads", with_dummies(interleave([("xloadp", "xloadn", DEVICES["xloadp"]["ng"])]), "vdd"), "vdd")
tails = column(layout, "tails", with_dummies(interleave([("xtailp", "xtailn", DEVICES["xtailp"]["ng"])]), "vdd"), "vdd")
pair = row(layout, "pair", with_dummies(interleave([("xpairp", "xpairn", 2)]), "vdd", fingers=1))
cmfb = column(layout, "cmfb", with_dummies(interleave([("xcma1", "xcmb1", 1), ("xcma2", "xcmb2", 1)]), "vdd"), "vdd")

# Place the NMOS tier
x = 0.0
for block, rotation in ((sinks, 90), (cascodes_n, 0), (loads, 90)):
    x = put(top, block, x, 0.0, rotation).right + BLOCK_GAP
nmos_tier = [sinks, cascodes_n, loads]
nmos_top = max(block.outline.top for block in nmos_tier)

# Place the degeneration resistor above it
degeneration = DEVICES["xrdeg"]
resistor = sg13.resistor(top, degeneration["w"], degeneration["l"], rotation=270)
placed.add("xrdeg")
shift = db.DVector(sg13.snap(sinks.outline.left + 2.0 - resistor.box.left), sg13.snap(nmos_top + BLOCK_GAP - resistor.box.bottom))
resistor.instance.transform(db.DTrans(shift))
resistor.box = resistor.box.moved(shift)
resistor.pins = {name: [shape.moved(shift) for shape in shapes] for name, shapes in resistor.pins.items()}

# Place two PMOS tiers with their ring tops level
middle_tier = [(sources, 270), (pair, 0)]
top_tier = [(cmfb, 270), (tails, 270), (cascodes_p, 0)]
bottom = max(resistor.box.top, nmos_top) + TIER_GAP
for tier in (middle_tier, top_tier):
    x = 0.0
    heights = [(db.DCplxTrans(1.0, rotation, False, 0, 0) * block.ring.box).height() for block, rotation in tier]
    for (block, rotation), height in zip(tier, heights):
        x = put(top, block, x, bottom + max(heights) - height, rotation).right + BLOCK_GAP
    bottom += max(heights) + BLOCK_GAP
pmos_tier = [block for block, _ in middle_tier + top_tier]

# Place the regulator loads over the NMOS cascodes, drains towards the regulators, well merged with the sources
well = regulator_loads.ring.box
put(top, regulator_loads, cascodes_n.outline.right - well.width(), sources.outline.bottom - well.height())
if regulator_loads.outline.bottom < cascodes_n.outline.top + BLOCK_GAP:
    fail("no room for the regulator loads over the NMOS cascodes")
blocks = nmos_tier + pmos_tier + [regulator_loads]

# Merge the wells of the PMOS tiers
sg13.draw(top, "NWell", sg13.bounds(*[block.outline for block in pmos_tier]))

# Size the substrate ring to hold the blocks and the capacitor row
# The row has both plates tapped at its upper edge. The gate capacitors hang from the bottom of the ring instead.
# The lead capacitors sit side by side at the end nearer the pair, so that inp and inn run alike.
CAP_ROW = ("xcmcp", "xcmcn", "xleadp", "xleadn")
GATE_CAPS = ("xgatep", "xgaten")
NEUTRAL_CAPS = ("xneutp", "xneutn")
NEUTRAL_GAP = 2.0     # Metal5 plate to plate between the neutralising capacitors, keeps gp and gn apart
PLATE = 0.6           # Metal5 plate beyond the MIM
BRIDGE = 1.8          # TopMetal1 from a gate capacitor's top plate over its neutralising capacitor, over TM1.a
ROW_DROP = 8.0        # ring top to the row's plates, room for the plate taps
SLOT = 1.0            # capacitor slots are whole steps of this, so that a grid step of a sized side moves no tap


def slot(name):
    """Width of a capacitor's slot, its plates with their margins rounded up to SLOT."""
    return sg13.snap_up(DEVICES[name]["w"] + 2 * PLATE, SLOT)


rows_width = sum(slot(name) + CAP_GAP for name in CAP_ROW) - CAP_GAP
rows_height = max(DEVICES[name]["l"] for name in CAP_ROW) + 2 * PLATE + ROW_DROP + 1.0
substrate_hole = sg13.ring_hole([block.outline for block in blocks] + [resistor.box], BLOCK_GAP)
grow_x = max(0.0, sg13.snap_up((rows_width - substrate_hole.width()) / 2))
grow_y = max(0.0, sg13.snap_up(rows_height - substrate_hole.height()))
substrate_hole = sg13.box(substrate_hole.left - grow_x, substrate_hole.bottom, substrate_hole.right + grow_x, substrate_hole.top + grow_y)
substrate_outer = substrate_hole.enlarged(rules.RING_WIDTH, rules.RING_WIDTH)

# Draw the substrate ring round the cell
sg13.ptap_ring(top, substrate_hole)

router = Router(top, substrate_hole)

# Strap vss on Metal4 over the substrate ring and under the NMOS tier
vss_ring = db.DPolygon(substrate_outer)
vss_ring.insert_hole(substrate_hole.enlarged(-0.5, -0.5))
sg13.draw(top, "Metal4", vss_ring)
for side in (sg13.box(substrate_outer.left, substrate_outer.bottom, substrate_outer.right, substrate_hole.bottom + 0.5),
             sg13.box(substrate_outer.left, substrate_hole.top - 0.5, substrate_outer.right, substrate_outer.top),
             sg13.box(substrate_outer.left, substrate_outer.bottom, substrate_hole.left + 0.5, substrate_outer.top),
             sg13.box(substrate_hole.right - 0.5, substrate_outer.bottom, substrate_outer.right, substrate_outer.top)):
    router.block(4, side, "vss")
stacks = []
for count, start, end, level, along_x in ((int(substrate_hole.width() // 8) + 1, substrate_hole.left, substrate_hole.right, substrate_hole.bottom - 0.1, True),
                                          (int(substrate_hole.width() // 8) + 1, substrate_hole.left, substrate_hole.right, substrate_hole.top + 0.1, True),
                                          (int(substrate_hole.height() // 8) + 1, substrate_hole.bottom, substrate_hole.top, substrate_hole.left - 0.1, False),
                                          (int(substrate_hole.height() // 8) + 1, substrate_hole.bottom, substrate_hole.top, substrate_hole.right + 0.1, False)):
    for number in range(count):
        along = sg13.snap(start + (end - start) * (number + 0.5) / count)
        stacks.append((along, level) if along_x else (level, along))
for block in nmos_tier:
    outer, inner = block.trans * block.ring.outer, block.trans * block.ring.inner
    y = (outer.bottom + inner.bottom) / 2
    count = int(outer.width() // 4) + 1
    stacks += [(sg13.snap(outer.left + outer.width() * (number + 0.5) / count), sg13.snap(y)) for number in range(count)]
    # Widen the ring side under the via pads, which are 10 nm wider than the ring
    sg13.rect(top, 1, sg13.box(outer.left, y - 0.16, outer.right, y + 0.16))
    strap = sg13.box(outer.left, substrate_hole.bottom, outer.right, inner.bottom)
    sg13.rect(top, 4, strap)
    router.block(4, strap, "vss")
for x, y in stacks:
    pads = sg13.vias(top, 1, 4, x, y)
    router.block(2, pads[1], "vss")
    router.block(3, pads[2], "vss")

# Strap vdd on Metal4 over the top PMOS tier
outers = [block.trans * block.ring.outer for block, _ in top_tier]
inners = [block.trans * block.ring.inner for block, _ in top_tier]
y = sg13.snap((outers[0].top + inners[0].top) / 2)
vdd_strap = sg13.box(min(shape.left for shape in outers), y - 0.4, max(shape.right for shape in outers), y + 0.4)
sg13.rect(top, 4, vdd_strap)
router.block(4, vdd_strap, "vdd")
for outer in outers:
    sg13.rect(top, 1, sg13.box(outer.left, y - 0.16, outer.right, y + 0.16))
    count = int(outer.width() // 4) + 1
    for number in range(count):
        pads = sg13.vias(top, 1, 4, sg13.snap(outer.left + outer.width() * (number + 0.5) / count), y)
        router.block(2, pads[1], "vdd")
        router.block(3, pads[2], "vdd")

# Tie the middle PMOS rings up to the top tier on Metal1
# A ring with nothing above it is bridged to its left neighbour instead, along the level ring tops.
for number, (block, _) in enumerate(middle_tier):
    lower_ring = block.trans * block.ring.outer
    for other, _ in top_tier:
        upper_ring = other.trans * other.ring.outer
        left, right = max(lower_ring.left, upper_ring.left), min(lower_ring.right, upper_ring.right)
        if right - left > 2.0:
            middle = (left + right) / 2
            sg13.rect(top, 1, sg13.box(middle - 0.5, lower_ring.top - rules.RING_WIDTH, middle + 0.5, upper_ring.bottom + rules.RING_WIDTH))
            break
    else:
        if number == 0:
            fail("a middle PMOS ring has no neighbour above to take vdd from")
        neighbour = middle_tier[number - 1][0].trans * middle_tier[number - 1][0].ring.outer
        if abs(neighbour.top - lower_ring.top) > 1e-6:
            fail("a middle PMOS ring is not level with its neighbour")
        sg13.rect(top, 1, sg13.box(neighbour.right - rules.RING_WIDTH, lower_ring.top - rules.RING_WIDTH, lower_ring.left + rules.RING_WIDTH, lower_ring.top))

# Bridge the regulator load ring to the sources ring above
lower_ring = regulator_loads.trans * regulator_loads.ring.outer
upper_ring = sources.trans * sources.ring.outer
middle = sg13.snap(lower_ring.center().x)
sg13.rect(top, 1, sg13.box(middle - 0.5, lower_ring.top - rules.RING_WIDTH, middle + 0.5, upper_ring.bottom + rules.RING_WIDTH))


def tap_top_plate(name, cap, tap, tap_y):
    """Bring a capacitor's top plate down to a Metal4 pin at (tap, tap_y)."""
    net = DEVICES[name]["plus"]
    stack = sg13.via_stack(top, 4, "TopMetal1", x=tap, y=tap_y, rows=1, columns=1)
    tab = cap.pin("PLUS")
    sg13.draw(top, "TopMetal1", sg13.box(tap - 0.9, min(tab.bottom + 1.0, tap_y), tap + 0.9, max(tab.top - 1.0, tap_y)))
    if not router.clean(4, stack.pin("BOTTOM"), net):
        fail(f"the top plate tap of {name} lands on Metal4 of another net")
    router.block(4, stack.pin("BOTTOM"), net)
    pins.append((net, 4, sg13.box(tap, tap_y, tap, tap_y)))


# Place the capacitor row under the top of the ring
pins = []
taps = []
plate_top = substrate_outer.top - ROW_DROP
widths = [slot(name) for name in CAP_ROW]
x = sg13.snap(substrate_hole.center().x - (sum(widths) + CAP_GAP * (len(CAP_ROW) - 1)) / 2)
for name, width in zip(CAP_ROW, widths):
    device = DEVICES[name]
    middle = sg13.snap(x + width / 2)
    cap = sg13.capacitor(top, device["w"], device["l"], x=sg13.snap(middle - device["w"] / 2),
                         y=plate_top - PLATE - device["l"])
    placed.add(name)
    plate = cap.pin("MINUS")

    # Tap both plates at the upper edge, clear of the vss straps below, at places that the
    # least side of the slot allows, so that they stay put while the sized side moves in it
    least = width - 2 * PLATE - SLOT
    top_x = sg13.snap(middle + min(3.0, max(0.0, least / 2 - 0.9)))
    tap, tap_y = tap_x(top_x, plate, taps), sg13.snap(plate.top + 1.15)
    lower_x = tap_x(sg13.snap(middle - least / 2 + 0.9), plate, [tap], margin=0.5, spacing=1.2)
    lower_y = sg13.snap(plate.top - 0.3)
    pad = sg13.via(top, 4, lower_x, lower_y)[0]
    if not router.clean(4, pad, device["minus"]):
        fail(f"the bottom plate tap of {name} lands on Metal4 of another net")
    router.block(4, pad, device["minus"])
    pins.append((device["minus"], 4, sg13.box(lower_x, lower_y, lower_x, lower_y)))
    tap_top_plate(name, cap, tap, tap_y)
    taps.append(tap)
    x += width + CAP_GAP

# Hang the gate capacitors from the bottom of the vss ring, under the NMOS cascodes
# The neutralising capacitors sit between them, each beside the gate capacitor of its own gate,
# so that one TopMetal1 bridge joins the two top plates and gp and gn need no Metal4 of their own there.
for gate_cap, neutral_cap in zip(GATE_CAPS, NEUTRAL_CAPS):
    if DEVICES[gate_cap]["minus"] != "vss":
        fail(f"{gate_cap} hangs from the vss ring but its bottom plate is {DEVICES[gate_cap]['minus']}")
    if DEVICES[neutral_cap]["plus"] != DEVICES[gate_cap]["plus"]:
        fail(f"{neutral_cap} shares no top plate net with {gate_cap}")

# Mirror the right half about the middle of the NMOS cascodes
centre = sg13.snap(cascodes_n.outline.center().x)


def half_capacitor(name, x, y, side):
    """A cmim with its MIM corner at x, y in the left half, or its mirror image in the right half."""
    device = DEVICES[name]
    placed.add(name)
    if side < 0:
        return sg13.capacitor(top, device["w"], device["l"], x=x, y=y)
    return sg13.capacitor(top, device["w"], device["l"], x=2 * centre - x, y=y, rotation=180, mirror=True)


gate_taps = []
for side, gate_cap, neutral_cap in zip((-1, 1), GATE_CAPS, NEUTRAL_CAPS):
    neutral_x = sg13.snap(centre - NEUTRAL_GAP / 2 - DEVICES[neutral_cap]["w"] - PLATE)
    gate_x = sg13.snap(centre - NEUTRAL_GAP / 2 - slot(neutral_cap) - CAP_GAP - PLATE - DEVICES[gate_cap]["w"])

    # Gate capacitor, its bottom plate on the vss strap
    cap = half_capacitor(gate_cap, gate_x, substrate_outer.bottom + PLATE, side)
    plate = cap.pin("MINUS")
    count = max(1, int(plate.width() // 2))
    for number in range(count):
        sg13.via(top, 4, sg13.snap(plate.center().x + 2 * (number - (count - 1) / 2)), sg13.snap(plate.bottom + 0.3))

    # Tap its top plate above the plate, as near under the cascode gate pin as the plate allows
    net = DEVICES[gate_cap]["plus"]
    gate = next(shape for each, shape in cascodes_n.placed_pins() if each == net)
    tap, tap_y = tap_x(gate.center().x, plate, gate_taps), sg13.snap(plate.top + 1.15)
    tap_top_plate(gate_cap, cap, tap, tap_y)
    gate_taps.append(tap)

    # Neutralising capacitor, centred on the bridge
    gate_plate = cap.pin("PLUS")
    band = (gate_plate.bottom, sg13.snap(gate_plate.bottom + BRIDGE))
    cap = half_capacitor(neutral_cap, neutral_x, sg13.snap((band[0] + band[1] - DEVICES[neutral_cap]["l"]) / 2), side)
    top_plate, plate = cap.pin("PLUS"), cap.pin("MINUS")

    # Bridge the top plates on TopMetal1, which also widens the small top plate to TM1.a
    reach = gate_plate.right - 1.0 if side < 0 else gate_plate.left + 1.0
    sg13.draw(top, "TopMetal1", sg13.box(min(reach, top_plate.left), band[0], max(reach, top_plate.right), band[1]))

    # Tap the bottom plate at its upper corner nearer the middle
    net = DEVICES[neutral_cap]["minus"]
    lower_x = sg13.snap(plate.right - 0.5 if side < 0 else plate.left + 0.5)
    lower_y = sg13.snap(plate.top - 0.3)
    pad = sg13.via(top, 4, lower_x, lower_y)[0]
    if not router.clean(4, pad, net):
        fail(f"the bottom plate tap of {neutral_cap} lands on Metal4 of another net")
    router.block(4, pad, net)
    pins.append((net, 4, sg13.box(lower_x, lower_y, lower_x, lower_y)))

# Stop on any device of the schematic that is not drawn
missing = [name for name, group, _ in gmfc.TOPOLOGY if group is not None and name not in placed]
if missing:
    fail(f"{', '.join(missing)} in the schematic but not placed")

# Gather the pins of every net
for block in blocks:
    pins += [(net, 2, shape) for net, shape in block.placed_pins()]
for name, net in (("PLUS", degeneration["plus"]), ("MINUS", degeneration["minus"])):
    head = resistor.pin(name).center()
    sg13.via(top, 1, head.x, head.y)
    reach = (head.x - 1.5, head.x + 1.5)
    sg13.wire(top, 2, [(reach[0], head.y), (reach[1], head.y)], width=TRACK_WIDTH)
    pins.append((net, 2, sg13.box(reach[0], head.y, reach[1], head.y)))
nets = {}
for net, metal, shape in pins:
    nets.setdefault(net, []).append((metal, shape))

# Keep other nets off the fixed Metal2 pins, then route the nets with most pins first
for net, items in nets.items():
    for metal, shape in items:
        if metal == 2 and fixed(shape):
            router.reserve(3, router.pad(shape.left, shape.bottom), net)
order = sorted((net for net in nets if len(nets[net]) > 1), key=lambda net: (net not in QUIET, -len(nets[net])))
start = router.save()

# Move a net that finds no way to the front and try again
for attempt in range(len(order) * 2):
    router.restore(start)
    for net in order:
        if not router.route(net, nets[net]):
            print(f"attempt {attempt + 1}: no way for {net}, routing it earlier")
            order.remove(net)
            order.insert(0, net)
            break
        print(f"routed {net}: {len(nets[net])} pins")
    else:
        break
else:
    fail("routing failed")
router.draw_all()

# Label the ports
for net in gmfc.PORTS.split():
    if net == "vdd":
        sg13.label(top, 4, net, vdd_strap.center().x, vdd_strap.center().y)
    elif net == "vss":
        sg13.label(top, 4, net, substrate_outer.center().x, substrate_hole.bottom - 0.1)
    else:
        metal, shape = next((metal, shape) for metal, shape in nets[net] if metal == 2)
        sg13.label(top, metal, net, shape.center().x, shape.center().y)
sg13.boundary(top, substrate_outer)

# Flatten the blocks into the top cell
for block in blocks:
    for instance in list(top.each_inst()):
        if instance.cell_index == block.cell.cell_index():
            instance.flatten(1)
    layout.delete_cell(block.cell.cell_index())

sg13.save(layout, GDS)
print(f"gm_fc: {substrate_outer.width():.2f} x {substrate_outer.height():.2f} um")
