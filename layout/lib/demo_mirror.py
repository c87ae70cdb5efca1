# Current mirror demo cell

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13  # noqa: E402
from sg13 import rules  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds")
                               else os.path.join(ROOT, "build", "layout", "demo_mirror.gds"))

W, L = "2u", "2u"
GAP = 0.6            # Activ to Activ inside a row
RING_GAP = 1.0       # between the rings and the NWell

layout, top = sg13.new_layout("demo_mirror")

# Place the NMOS row, a dummy at each end
row = []
for _ in range(4):
    x = 0.0 if not row else row[-1].pin("D", -1).right + rules.CONT_ACTIV_ENCLOSURE + GAP
    row.append(sg13.mosfet(top, "nmosHV", W, L, ng=1, x=x, y=0.0, gate="top"))
dummy_left, ma, mb, dummy_right = row
nmos_oxide = sg13.thick_oxide(top, row)

# Place the PMOS pair above, with the diode's gate centred over mb's drain
x = mb.pin("D").center().x - ma.pin("poly").center().x + ma.instance.dcplx_trans.disp.x
nmos_ring_top = nmos_oxide.top + rules.TGO_ACTIV_SPACE + rules.RING_WIDTH
pmos_y = (nmos_ring_top + RING_GAP + rules.NWELL_TIE_ENCLOSURE + rules.RING_WIDTH + rules.TGO_ACTIV_SPACE
          + rules.NWELL_PACTIV_ENCLOSURE_HV)
mpa = sg13.mosfet(top, "pmosHV", W, L, ng=1, x=x, y=pmos_y, gate="bottom")
mpb = sg13.mosfet(top, "pmosHV", W, L, ng=1, x=mpa.pin("D").right + rules.CONT_ACTIV_ENCLOSURE + GAP, y=pmos_y, gate="bottom")
pmos_oxide = sg13.thick_oxide(top, [mpa, mpb])
sg13.cover(top, [mpa, mpb], "pSD")

# Ring the NMOS row with a substrate tie
nmos_ring = sg13.ptap_ring(top, sg13.ring_hole([nmos_oxide], rules.TGO_ACTIV_SPACE))

# Ring the PMOS pair with an NWell tie
pmos_ring = sg13.ntap_ring(top, sg13.ring_hole([pmos_oxide], rules.TGO_ACTIV_SPACE))
if pmos_ring.well.bottom - nmos_ring.outer.top < RING_GAP - 1e-6:
    raise SystemExit("the PMOS ring's NWell is too close to the NMOS ring")

# Ring the whole cell
outer = sg13.ptap_ring(top, sg13.ring_hole([nmos_ring.outer, pmos_ring.well], RING_GAP))

# Tie the dummies to vss
ring_bottom = nmos_ring.inner.bottom
ring_top = nmos_ring.inner.top
for dummy in (dummy_left, dummy_right):
    for strip in dummy.pins["S"] + dummy.pins["D"]:
        sg13.rect(top, 1, sg13.box(strip.left, ring_bottom, strip.right, strip.bottom))
    bar = dummy.pin("G")
    sg13.rect(top, 1, sg13.box(bar.left, bar.top, bar.right, ring_top))

# Tie the NMOS sources to vss
for device in (ma, mb):
    strip = device.pin("S")
    sg13.rect(top, 1, sg13.box(strip.left, ring_bottom, strip.right, strip.bottom))

# Join the NMOS gates and the diode's drain (in)
gates = sg13.rect(top, 1, sg13.box(ma.pin("G").left, ma.pin("G").bottom, mb.pin("G").right, ma.pin("G").top))
drain = ma.pin("D")
sg13.rect(top, 1, sg13.box(drain.left, drain.top, drain.right, gates.bottom))

# Tie the PMOS sources to vdd
for device in (mpa, mpb):
    strip = device.pin("S")
    sg13.rect(top, 1, sg13.box(strip.left, strip.top, strip.right, pmos_ring.inner.top))

# Join the PMOS gates and the diode's drain (x)
pgates = sg13.rect(top, 1, sg13.box(mpa.pin("G").left, mpa.pin("G").bottom, mpb.pin("G").right, mpa.pin("G").top))
drain = mpa.pin("D")
sg13.rect(top, 1, sg13.box(drain.left, pgates.top, drain.right, drain.bottom))

# Route x from mb's drain up to the PMOS gates on Metal2
drain = mb.pin("D")
x_net = drain.center().x
sg13.via(top, 1, x_net, drain.center().y)
sg13.via(top, 1, x_net, pgates.center().y)
sg13.wire(top, 2, [(x_net, drain.center().y), (x_net, pgates.center().y)])

# Bring in to the left edge on Metal2
in_x = ma.pin("poly").center().x
in_y = gates.center().y
sg13.via(top, 1, in_x, in_y)
sg13.wire(top, 2, [(in_x, in_y), (outer.outer.left + rules.METALN_WIDTH / 2, in_y)])

# Bring out to the right edge on Metal2
drain = mpb.pin("D")
out_y = drain.center().y
sg13.via(top, 1, drain.center().x, out_y)
sg13.wire(top, 2, [(drain.center().x, out_y), (outer.outer.right - rules.METALN_WIDTH / 2, out_y)])

# Join the NMOS ring to the outer ring
strap = sg13.box(nmos_ring.outer.center().x - 0.5, outer.inner.bottom, nmos_ring.outer.center().x + 0.5, nmos_ring.outer.bottom)
sg13.rect(top, 1, strap)

# Label the ports
edge = rules.METALN_WIDTH
sg13.label(top, 2, "in", outer.outer.left + edge / 2, in_y,
           pin=sg13.box(outer.outer.left, in_y - edge / 2, outer.outer.left + edge, in_y + edge / 2))
sg13.label(top, 2, "out", outer.outer.right - edge / 2, out_y,
           pin=sg13.box(outer.outer.right - edge, out_y - edge / 2, outer.outer.right, out_y + edge / 2))
side = pmos_ring.side("top")
sg13.label(top, 1, "vdd", side.center().x, side.center().y, pin=side)
side = outer.side("bottom")
sg13.label(top, 1, "vss", side.center().x, side.center().y, pin=side)
sg13.boundary(top, outer.outer)

sg13.save(layout, GDS)
print(f"demo_mirror: {outer.outer.width():.2f} x {outer.outer.height():.2f} um")
