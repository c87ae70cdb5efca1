# Kit parts demo cell

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13  # noqa: E402
from sg13 import rules  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds")
                               else os.path.join(ROOT, "build", "layout", "demo_parts.gds"))
SPACE = 2.0

layout, top = sg13.new_layout("demo_parts")

# Place a four-finger NMOS turned on its side, gate bar to the right
mos = sg13.mosfet(top, "nmosHV", "8u", "0.45u", ng=4, x=0.0, y=0.0, rotation=90, gate="bottom")
oxide = sg13.thick_oxide(top, [mos])

# Strap sources and drains on Metal2
source_x = mos.pin("S").left + 0.4
drain_x = mos.pin("S").right - 0.4
for strip in mos.pins["S"]:
    sg13.via(top, 1, source_x, strip.center().y)
for strip in mos.pins["D"]:
    sg13.via(top, 1, drain_x, strip.center().y)
source_bus = (mos.pin("S", 0).center().y, mos.pin("S", -1).center().y)
drain_bus = (mos.pin("D", 0).center().y, mos.pin("D", -1).center().y)
sg13.wire(top, 2, [(drain_x, drain_bus[0]), (drain_x, drain_bus[1])])

# Place an rppd and a cmim to the right
resistor = sg13.resistor(top, "0.5u", "2u", x=oxide.right + SPACE, y=oxide.bottom + 1.0)
capacitor = sg13.capacitor(top, "5u", "5u", x=sg13.bounds(resistor).right + SPACE, y=oxide.bottom)

# Add a ptap1 beside the NMOS and a via stack up to Metal4 on the drain bus
tie = sg13.tap(top, "ptap1", x=oxide.left, y=oxide.top + SPACE)
stack = sg13.via_stack(top, 2, 4, x=drain_x, y=drain_bus[1] + 1.2, rows=1, columns=1)
sg13.wire(top, 2, [(drain_x, drain_bus[1]), (drain_x, stack.pin("BOTTOM").center().y)])

# Ring the cell and tie the sources, the ptap1 and the resistor body to it
ring = sg13.ptap_ring(top, sg13.ring_hole([oxide, resistor, capacitor, tie, stack], SPACE / 2))
sg13.wire(top, 2, [(source_x, ring.inner.bottom - rules.RING_WIDTH / 2), (source_x, source_bus[1])])
sg13.via(top, 1, source_x, ring.inner.bottom - rules.RING_WIDTH / 2)
pin = tie.pin("TIE")
sg13.rect(top, 1, sg13.box(pin.left, pin.top, pin.left + 0.3, ring.inner.top))

# Label the ports
bar = mos.pin("G")
sg13.label(top, 1, "g", bar.center().x, bar.center().y)
sg13.label(top, 4, "d", stack.pin("TOP").center().x, stack.pin("TOP").center().y)
sg13.label(top, 1, "p", resistor.pin("PLUS").center().x, resistor.pin("PLUS").center().y)
sg13.label(top, 1, "m", resistor.pin("MINUS").center().x, resistor.pin("MINUS").center().y)
top_plate = capacitor.pin("PLUS")
sg13.label(top, "TopMetal1", "top", top_plate.center().x, top_plate.center().y)
bottom_plate = capacitor.pin("MINUS")
sg13.label(top, 5, "bot", bottom_plate.left + 0.3, bottom_plate.center().y)
side = ring.side("bottom")
sg13.label(top, 1, "vss", side.center().x, side.center().y)
sg13.boundary(top, ring.outer)

sg13.save(layout, GDS)
print(f"demo_parts: {ring.outer.width():.2f} x {ring.outer.height():.2f} um")
