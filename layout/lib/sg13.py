# SG13G2 layout helpers

import dataclasses
import math
import os
import re
import sys

import klayout.db as db

import sg13_rules as rules

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
MOSFETS = ("nmos", "pmos", "nmosHV", "pmosHV")
MIN_LENGTH = {"nmos": rules.GATE_LENGTH, "pmos": rules.GATE_LENGTH,
              "nmosHV": rules.GATE_LENGTH_NMOS_HV, "pmosHV": rules.GATE_LENGTH_PMOS_HV}
MIN_WIDTH = {"nmos": rules.FINGER_WIDTH, "pmos": rules.FINGER_WIDTH,
             "nmosHV": rules.FINGER_WIDTH_HV, "pmosHV": rules.FINGER_WIDTH_HV}


def kit_klayout():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def load_kit():
    """The SG13_dev PCell library, loaded here when no KLayout autorun macro has done it."""
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        # Keep bytecode out of the PDK, which must stay untouched.
        sys.dont_write_bytecode = True
        python = os.path.join(kit_klayout(), "python")
        for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
            if path not in sys.path:
                sys.path.append(path)
        import sg13g2_pycell_lib  # noqa: F401
        library = db.Library.library_by_name(LIBRARY)
    if not db.Technology.has_technology(TECHNOLOGY):
        technology = db.Technology()
        technology.load(os.path.join(kit_klayout(), "tech", "sg13g2.lyt"))
        db.Technology.register_technology(technology)
    return library


def new_layout(top="TOP"):
    """A layout in the sg13g2 technology with a top cell: (layout, cell)."""
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout, layout.create_cell(top)


def save(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")


# Units and grid

def um(value):
    """'2u', '500n', 2e-6 or 2.0 (already um) as um."""
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munp]?)\s*", value)
        if not match:
            raise ValueError(f"not a length: {value!r}")
        scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[match[2]]
        return float(match[1]) * scale
    return value * 1e6 if abs(value) < 1e-3 else float(value)


def spice(value):
    """um as a SPICE length such as '2u'."""
    return f"{round(value, 6):g}u"


def snap(value, grid=rules.GRID):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid=rules.GRID):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def on_grid(value, grid=rules.GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def bounds(*items):
    """The box round devices, rings and boxes."""
    total = db.DBox()
    for item in items:
        total += item if isinstance(item, db.DBox) else item.box
    return total


def layer(cell, name, datatype=None):
    number, kind = rules.LAYERS[name]
    return cell.layout().layer(number, kind if datatype is None else datatype)


def draw(cell, name, shape, datatype=None):
    cell.shapes(layer(cell, name, datatype)).insert(shape)
    return shape


# Devices

@dataclasses.dataclass
class Device:
    """A placed PCell. Pins are lists of boxes in the coordinates of the cell it was placed in."""

    kind: str
    instance: db.Instance
    params: dict
    box: db.DBox
    pins: dict

    def pin(self, name, index=0):
        return self.pins[name][index]


def _pcell(layout, kind, params):
    cell = layout.create_cell(kind, LIBRARY, params)
    if cell is None:
        raise ValueError(f"{LIBRARY} has no PCell {kind}")
    return cell


def _shapes(cell, name, datatype=None):
    number, kind = rules.LAYERS[name]
    index = cell.layout().find_layer(number, kind if datatype is None else datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def _transform(x, y, rotation, mirror):
    return db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))


def place(cell, kind, x=0.0, y=0.0, rotation=0, mirror=False, **params):
    """Any SG13_dev PCell, with its pin boxes read from its metal pin shapes."""
    layout = cell.layout()
    master = _pcell(layout, kind, params)
    trans = _transform(x, y, rotation, mirror)
    instance = cell.insert(db.DCellInstArray(master.cell_index(), trans))
    pins = {}
    for name in rules.LAYERS:
        found = _shapes(master, name, rules.PIN)
        if found:
            pins[name] = [trans * each for each in found]
    return Device(kind, instance, params, trans * master.dbbox(), pins)


def mosfet(cell, kind, w, l, ng=1, x=0.0, y=0.0, rotation=0, mirror=False, gate="top"):
    """A MOSFET with contacted gates.

    w is the total width; x, y place the PCell's origin, the lower left corner
    of its Activ. Pins: S and D are the Metal1 strips (S first, alternating),
    poly the gate fingers, G the Metal1 bar over the gate contacts (none with
    gate=None), and ThickGateOx, NWell and pSD the PCell's own boxes where it
    draws them.
    """
    if kind not in MOSFETS:
        raise ValueError(f"{kind} is not one of {MOSFETS}")
    if gate not in ("top", "bottom", None):
        raise ValueError(f"gate must be 'top', 'bottom' or None, not {gate!r}")
    width, length, fingers = um(w), um(l), int(ng)
    finger = width / fingers
    if length < MIN_LENGTH[kind] - 1e-9 or finger < MIN_WIDTH[kind] - 1e-9:
        raise ValueError(f"{kind} w={w} l={l} ng={ng}: a finger must be at least {MIN_WIDTH[kind]} by {MIN_LENGTH[kind]} um")
    if not on_grid(length) or not on_grid(finger):
        raise ValueError(f"{kind} w={w} l={l} ng={ng}: l and w/ng must be on the {rules.GRID} um grid")
    if finger < rules.FINGER_FINE_WIDTH and not on_grid(finger, rules.FINGER_FINE_GRID):
        raise ValueError(f"{kind} w={w} ng={ng}: a finger under {rules.FINGER_FINE_WIDTH} um must be a multiple of 10 nm")
    params = {"w": spice(width), "l": spice(length), "ng": fingers}
    layout = cell.layout()
    master = _pcell(layout, kind, params)
    trans = _transform(x, y, rotation, mirror)
    instance = cell.insert(db.DCellInstArray(master.cell_index(), trans))

    # Read strips and fingers in the PCell's frame
    strips = _shapes(master, "Metal1")
    activ = bounds(*_shapes(master, "Activ"))
    fingers_poly = [each for each in _shapes(master, "GatPoly") if each.height() > activ.height()]
    local = {"poly": fingers_poly}
    for name in ("ThickGateOx", "NWell", "pSD"):
        found = _shapes(master, name)
        if found:
            local[name] = [bounds(*found)]

    # Lengthen short strips away from the gate to the Metal1 area
    needed = snap_up(rules.METAL1_AREA / rules.METAL1_WIDTH + rules.GRID)
    if strips[0].height() < needed:
        grown = []
        for strip in strips:
            if gate == "bottom":
                longer = box(strip.left, strip.bottom, strip.right, strip.bottom + needed)
            else:
                longer = box(strip.left, strip.top - needed, strip.right, strip.top)
            draw(cell, "Metal1", trans * longer)
            grown.append(longer)
        strips = grown
    local.update(S=strips[0::2], D=strips[1::2])

    # Contact the gates above or below the Activ
    if gate:
        edge = bounds(activ, *_shapes(master, "Metal1"))
        local["G"] = [_gate_contacts(cell, trans, fingers_poly, edge, gate)]
    pins = {name: [trans * each for each in boxes] for name, boxes in local.items()}
    return Device(kind, instance, params, bounds(trans * master.dbbox(), *pins["S"], *pins.get("G", [])), pins)


def _gate_contacts(cell, trans, fingers_poly, edge, side):
    """Poly heads with contacts on each finger, joined by one Metal1 bar. Returns the bar in the PCell's frame.

    The bar is kept METAL1_SPACE clear of the source and drain strips, which
    end at edge, so it can run across every finger. A finger too short for a
    contact gets a wider head, held off the Activ by Gat.d.
    """
    near = max(rules.CONT_POLY_ACTIV_SPACE, rules.METAL1_SPACE + rules.METAL1_CONT_ENDCAP)
    far = near + rules.CONT_SIZE
    pitch = rules.CONT_SIZE + rules.CONT_SPACE
    narrowest = rules.CONT_SIZE + 2 * rules.CONT_POLY_ENCLOSURE
    pivot = edge.top + edge.bottom
    left = right = None
    for poly in fingers_poly:
        middle = poly.center().x
        head_left = min(poly.left, middle - narrowest / 2)
        head_right = max(poly.right, middle + narrowest / 2)
        heads = [box(poly.left, edge.top - rules.POLY_ENDCAP, poly.right, edge.top + far + rules.CONT_POLY_ENCLOSURE),
                 box(head_left, edge.top + near - rules.CONT_POLY_ENCLOSURE, head_right, edge.top + far + rules.CONT_POLY_ENCLOSURE)]
        for head in heads:
            draw(cell, "GatPoly", trans * _flip(head, pivot, side))
        span = head_right - head_left - 2 * rules.CONT_POLY_ENCLOSURE
        count = max(1, int((span + rules.CONT_SPACE + 1e-9) // pitch))
        start = head_left + snap((head_right - head_left - (count * pitch - rules.CONT_SPACE)) / 2)
        for n in range(count):
            cont = box(start + n * pitch, edge.top + near, start + n * pitch + rules.CONT_SIZE, edge.top + far)
            draw(cell, "Cont", trans * _flip(cont, pivot, side))
        left = head_left if left is None else min(left, head_left)
        right = head_right if right is None else max(right, head_right)
    bar = _flip(box(left, edge.top + near - rules.METAL1_CONT_ENDCAP, right, edge.top + far + rules.METAL1_CONT_ENDCAP), pivot, side)
    draw(cell, "Metal1", trans * bar)
    return bar


def _flip(shape, pivot, side):
    """A box drawn above the Activ, mirrored below it for side 'bottom'."""
    if side == "top":
        return shape
    return db.DBox(shape.left, pivot - shape.top, shape.right, pivot - shape.bottom)


def resistor(cell, w, l, x=0.0, y=0.0, rotation=0, mirror=False, b=0, ps="0.18u", **params):
    """An rppd with b bends. Pins PLUS and MINUS are its Metal1 heads; the body runs up from y."""
    if um(w) < rules.RPPD_WIDTH - 1e-9:
        raise ValueError(f"rppd w={w} is under {rules.RPPD_WIDTH} um (Rppd.a)")
    if b and b % 2 == 0 and um(ps) >= rules.RPPD_BEND_SPACE - 1e-9:
        raise ValueError(f"rppd b={b} ps={ps}: the PCell draws an even number of bends this far apart broken")
    device = place(cell, "rppd", x, y, rotation, mirror, w=spice(um(w)), l=spice(um(l)), b=b, ps=spice(um(ps)), **params)
    trans = device.instance.dcplx_trans

    # Tell the heads apart in the PCell's frame, where PLUS lies just below the origin
    heads = _shapes(device.instance.cell, "Metal1", rules.PIN)
    plus = min(heads, key=lambda head: abs(head.top) + abs(head.left))
    device.pins = {"PLUS": [trans * plus], "MINUS": [trans * head for head in heads if head != plus]}
    return device


def capacitor(cell, w, l, x=0.0, y=0.0, rotation=0, mirror=False):
    """A cmim. PLUS is the TopMetal1 top plate, MINUS the Metal5 bottom plate."""
    device = place(cell, "cmim", x, y, rotation, mirror, w=spice(um(w)), l=spice(um(l)))
    trans = device.instance.dcplx_trans
    master = device.instance.cell
    device.pins = {"PLUS": [trans * bounds(*_shapes(master, "TopMetal1"))],
                   "MINUS": [trans * bounds(*_shapes(master, "Metal5"))]}
    return device


def tap(cell, kind, w="1u", l="1u", x=0.0, y=0.0):
    """A ptap1 or ntap1 with its corner at x, y. TIE is its Metal1 pin, WELL an ntap1's NWell."""
    if kind not in ("ptap1", "ntap1"):
        raise ValueError(f"{kind} is not ptap1 or ntap1")
    if min(um(w), um(l)) < rules.TAP_SIZE - 1e-9:
        raise ValueError(f"{kind} w={w} l={l}: keep each side at least {rules.TAP_SIZE} um (NBL.a, M1.d, Act.d)")
    device = place(cell, kind, x, y, w=spice(um(w)), l=spice(um(l)))
    device.pins = {"TIE": [bounds(*device.pins["Metal1"])]} | ({"WELL": device.pins["NWell"]} if "NWell" in device.pins else {})
    return device


def via_stack(cell, bottom, top, x=0.0, y=0.0, rows=2, columns=2):
    """The kit's via_stack centred on x, y, from Metal(bottom) to Metal(top) or a name such as "TopMetal1".

    BOTTOM and TOP are its end metals. The PCell's pads for a single via are
    under the metal area rules (M1.d, Mn.d), so every metal up to Metal5 gets a
    pad of the minimum area as well.
    """
    names = [rules.METALS.get(bottom, bottom), rules.METALS.get(top, top)]
    device = place(cell, "via_stack", x, y, b_layer=names[0], t_layer=names[1], vn_rows=rows, vn_columns=columns)
    trans = device.instance.dcplx_trans
    master = device.instance.cell
    pads = {}
    for name in rules.LAYERS:
        found = _shapes(master, name)
        if found and (name.startswith("Metal") or name.startswith("TopMetal")):
            pads[name] = bounds(*found)
    for metal, name in rules.METALS.items():
        if name in pads and pads[name].area() < metal_area(metal) + 1e-9:
            side = snap_up(math.sqrt(metal_area(metal)) + rules.GRID)
            half = snap_up(max(side, pads[name].width(), pads[name].height()) / 2)
            pads[name] = box(-half, -half, half, half)
            draw(cell, name, trans * pads[name])
    device.pins = {"BOTTOM": [trans * pads[names[0]]], "TOP": [trans * pads[names[1]]]}
    return device


def cover(cell, devices, name, margin=0.0):
    """One box on layer name over the same layer of a group of devices, so that no gap or notch is left between them.

    Use it for ThickGateOx (TGO.e) and for the pSD of a PMOS row (pSD.b).
    """
    found = bounds(*(device.pin(name) for device in devices))
    shape = box(found.left - margin, found.bottom - margin, found.right + margin, found.top + margin)
    draw(cell, name, shape)
    return shape


def thick_oxide(cell, devices, margin=0.0):
    return cover(cell, devices, "ThickGateOx", margin)


# Rings

@dataclasses.dataclass
class Ring:
    """A closed tap ring. inner and outer bound its Activ and Metal1; sides holds the Metal1 of each side."""

    inner: db.DBox
    outer: db.DBox
    sides: dict
    well: db.DBox = None

    @property
    def box(self):
        return self.well if self.well else self.outer

    def side(self, name):
        return self.sides[name]


def ring_hole(items, clearance):
    """The inner edge of a ring that keeps clearance from everything in items."""
    found = bounds(*items)
    return box(found.left - clearance, found.bottom - clearance, found.right + clearance, found.top + clearance)


def _ring(cell, inner, width):
    inner = box(inner.left, inner.bottom, inner.right, inner.top)
    width = snap_up(max(width, rules.RING_WIDTH))
    outer = inner.enlarged(width, width)
    shape = db.DPolygon(outer)
    shape.insert_hole(inner)
    for name in ("Activ", "Metal1"):
        draw(cell, name, shape)

    # Contact every side along the centre line
    pitch = rules.CONT_SIZE + rules.CONT_SPACE
    margin = snap((width - rules.CONT_SIZE) / 2)

    def row(start, end):
        if end - start < rules.CONT_SIZE - 1e-9:
            return []
        count = max(1, int((end - start - rules.CONT_SIZE + 1e-9) // pitch) + 1)
        step = (end - start - rules.CONT_SIZE) / (count - 1) if count > 1 else 0
        step = max(pitch, math.floor(step / rules.GRID + 1e-6) * rules.GRID)
        offset = snap((end - start - rules.CONT_SIZE - step * (count - 1)) / 2)
        return [snap(start + offset + n * step) for n in range(count)]

    for bottom in (outer.bottom + margin, inner.top + margin):
        for left in row(outer.left + margin, outer.right - margin):
            draw(cell, "Cont", box(left, bottom, left + rules.CONT_SIZE, bottom + rules.CONT_SIZE))
    low, high = outer.bottom + margin + pitch, outer.top - margin - pitch
    for left in (outer.left + margin, inner.right + margin):
        for bottom in row(low, high):
            draw(cell, "Cont", box(left, bottom, left + rules.CONT_SIZE, bottom + rules.CONT_SIZE))

    sides = {"bottom": db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             "top": db.DBox(outer.left, inner.top, outer.right, outer.top),
             "left": db.DBox(outer.left, outer.bottom, inner.left, outer.top),
             "right": db.DBox(inner.right, outer.bottom, outer.right, outer.top)}
    return Ring(inner, outer, sides)


def ptap_ring(cell, inner, width=rules.RING_WIDTH):
    """A closed substrate tie: Activ, pSD, Cont and Metal1 round the box inner."""
    ring = _ring(cell, inner, width)
    grown = rules.PSD_TIE_ENCLOSURE
    implant = db.DPolygon(ring.outer.enlarged(grown, grown))
    implant.insert_hole(ring.inner.enlarged(-grown, -grown))
    draw(cell, "pSD", implant)
    return ring


def ntap_ring(cell, inner, width=rules.RING_WIDTH, well=rules.NWELL_TIE_ENCLOSURE):
    """A closed NWell tie: Activ, Cont and Metal1 round the box inner, in one NWell that covers the ring and all inside."""
    ring = _ring(cell, inner, width)
    ring.well = ring.outer.enlarged(snap_up(well), snap_up(well))
    draw(cell, "NWell", ring.well)
    return ring


# Routing

def metal_width(metal):
    return rules.METAL1_WIDTH if metal == 1 else rules.METALN_WIDTH


def metal_area(metal):
    return rules.METAL1_AREA if metal == 1 else rules.METALN_AREA


def wire(cell, metal, points, width=None):
    """A Manhattan wire through points (x, y). Each end runs on by half the width, so corners are filled."""
    width = snap_up(width if width is not None else metal_width(metal))
    half = width / 2
    drawn = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError(f"wire from {x1, y1} to {x2, y2} is not Manhattan")
        segment = box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        drawn.append(draw(cell, rules.METALS[metal], segment))
    return drawn


def rect(cell, metal, shape):
    """A Metal rectangle, snapped to the grid."""
    return draw(cell, rules.METALS[metal], box(shape.left, shape.bottom, shape.right, shape.top))


def via(cell, lower, x, y, rows=1, columns=1):
    """Vias from Metal(lower) to Metal(lower + 1) centred on x, y: (lower pad, upper pad).

    Both pads enclose the cuts by VIA_ENDCAP on every side, which meets both
    the side and endcap rules, and are grown to the minimum metal area, so a
    via is DRC clean on its own.
    """
    space = rules.VIA_ARRAY_SPACE if rows > 3 and columns > 3 else rules.VIA_SPACE
    pitch = rules.VIA_SIZE + space
    width = columns * pitch - space
    height = rows * pitch - space
    left, bottom = snap(x - width / 2), snap(y - height / 2)
    for row in range(rows):
        for column in range(columns):
            cut = box(left + column * pitch, bottom + row * pitch,
                      left + column * pitch + rules.VIA_SIZE, bottom + row * pitch + rules.VIA_SIZE)
            draw(cell, rules.VIAS[lower], cut)
    pads = []
    for metal in (lower, lower + 1):
        pad_width, pad_height = width + 2 * rules.VIA_ENDCAP, height + 2 * rules.VIA_ENDCAP
        if pad_width * pad_height < metal_area(metal) + 1e-9:
            side = snap_up(math.sqrt(metal_area(metal)) + rules.GRID)
            pad_width, pad_height = max(pad_width, side), max(pad_height, side)
        pad = box(x - snap_up(pad_width / 2), y - snap_up(pad_height / 2), x + snap_up(pad_width / 2), y + snap_up(pad_height / 2))
        pads.append(draw(cell, rules.METALS[metal], pad))
    return tuple(pads)


def vias(cell, bottom, top, x, y, rows=1, columns=1):
    """A stack of vias from Metal(bottom) up to Metal(top): the pad on each metal, from the bottom up."""
    pads = []
    for lower in range(bottom, top):
        low, high = via(cell, lower, x, y, rows, columns)
        pads = pads[:-1] + [low, high]
    return pads


def label(cell, metal, text, x, y, pin=None):
    """A net label on a metal (a number, or a name such as "TopMetal1") in cell, with an optional pin box inside its drawn metal."""
    number, _ = rules.LAYERS[rules.METALS.get(metal, metal)]
    cell.shapes(cell.layout().layer(number, rules.LABEL)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
    if pin is not None:
        cell.shapes(cell.layout().layer(number, rules.PIN)).insert(box(pin.left, pin.bottom, pin.right, pin.top))


def boundary(cell, shape):
    return draw(cell, "prBoundary", box(shape.left, shape.bottom, shape.right, shape.top))
