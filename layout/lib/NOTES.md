# SG13G2 layout helpers

The transconductor layouts are drawn by Python scripts on top of `sg13.py`. It places the kit's SG13_dev PCells and reads back their pins, draws closed substrate and NWell tie rings as plain shapes, routes Metal1 to Metal4 with vias, and writes the net labels that LVS turns into ports. Every design rule that the helpers rely on is a named constant in `sg13_rules.py`, with the rule name of the kit's KLayout deck beside it. Coordinates are in um on the 0.005 um grid, and the helpers snap what they draw to it.

| file | contents |
| --- | --- |
| `sg13.py` | the helpers |
| `sg13_rules.py` | layer map, label datatypes and design rules |
| `demo_mirror.py`, `demo_mirror.spice` | NMOS current mirror with dummies and a PMOS mirror, in tie rings |
| `demo_parts.py`, `demo_parts.spice` | a turned four-finger nmosHV, rppd, cmim, ptap1 and via_stack |
| `check_demo.sh` | draws both demo cells and runs signoff on them in a scratch project |

## Running a layout script

A script runs either in KLayout or in the Python that has the `klayout` module, and writes its GDS under `build/`:

```sh
export PDK_ROOT=/opt/pdk
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
klayout -zz -r layout/lib/demo_mirror.py                     # build/layout/demo_mirror.gds
klayout -zz -r layout/lib/demo_mirror.py -rd gds=/tmp/x.gds  # somewhere else
$PYTHON_EXE layout/lib/demo_mirror.py /tmp/x.gds
```

Both give the same geometry. A script puts `layout/lib` on `sys.path` and imports `sg13`; `sg13.new_layout("name")` returns a layout in technology `sg13g2` with its top cell.

## How the kit's PCells are loaded

KLayout runs `tech/pymacros/autorun.lym` from `KLAYOUT_PATH` at start-up. It adds `python/` and `python/pycell4klayout-api/source/python/` to `sys.path` and imports `sg13g2_pycell_lib`, whose `PyCellLib` registers the library `SG13_dev` with the technology `SG13_dev` of the CNI layer. The technology `sg13g2` comes from `tech/sg13g2.lyt`. Where neither is registered (plain Python, or KLayout without `KLAYOUT_PATH`), `sg13.load_kit()` does the same itself, with bytecode writing turned off so that nothing is written into the PDK.

PCell parameters are strings such as `'2u'`. A MOSFET's `w` is the total width, split over `ng` fingers. The helpers take `'2u'`, `2e-6` or `2.0` (um) and pass strings on.

## Helpers

Functions that place or draw take the cell to draw in first. Boxes are `klayout.db.DBox` in that cell's coordinates.

| function | draws | returns |
| --- | --- | --- |
| `new_layout(top="TOP")` | | `(layout, top_cell)` in technology sg13g2 |
| `save(layout, path)` | | writes the GDS, making its folder |
| `mosfet(cell, kind, w, l, ng=1, x=0, y=0, rotation=0, mirror=False, gate="top")` | nmosHV, pmosHV (or nmos, pmos) with contacted gates on `"top"`, `"bottom"` or `None` | `Device`, pins `S`, `D`, `G`, `poly`, `ThickGateOx`, and `NWell`, `pSD` for a PMOS |
| `resistor(cell, w, l, x=0, y=0, rotation=0, mirror=False, b=0, ps="0.18u")` | rppd | `Device`, pins `PLUS`, `MINUS` (Metal1 heads) |
| `capacitor(cell, w, l, x=0, y=0, rotation=0, mirror=False)` | cmim | `Device`, pins `PLUS` (TopMetal1), `MINUS` (Metal5) |
| `tap(cell, kind, w="1u", l="1u", x=0, y=0)` | ptap1 or ntap1 | `Device`, pins `TIE` (Metal1), `WELL` (ntap1) |
| `via_stack(cell, bottom, top, x=0, y=0, rows=2, columns=2)` | the kit's via_stack, with pads grown to the metal area rules | `Device`, pins `BOTTOM`, `TOP` |
| `place(cell, kind, x=0, y=0, rotation=0, mirror=False, **params)` | any SG13_dev PCell | `Device`, pins keyed by layer name from the PCell's pin shapes |
| `cover(cell, devices, name, margin=0)` | one box on layer `name` over the devices' own | the box |
| `thick_oxide(cell, devices, margin=0)` | `cover` on ThickGateOx | the box |
| `ring_hole(items, clearance)` | | the inner edge of a ring round devices, rings and boxes |
| `ptap_ring(cell, inner, width=0.30)` | closed Activ, pSD, Cont and Metal1 ring | `Ring` |
| `ntap_ring(cell, inner, width=0.30, well=0.24)` | closed Activ, Cont and Metal1 ring in one NWell over the ring and its inside | `Ring`, with `well` |
| `wire(cell, metal, points, width=None)` | Manhattan wire of minimum width by default; ends run on by half the width | the segment boxes |
| `rect(cell, metal, box)` | a metal rectangle | the box |
| `via(cell, lower, x, y, rows=1, columns=1)` | Via(lower) cuts with pads on both metals | `(lower_pad, upper_pad)` |
| `vias(cell, bottom, top, x, y, rows=1, columns=1)` | a stack of `via` | the pad on each metal, bottom up |
| `label(cell, metal, text, x, y, pin=None)` | a label on MetalN/25, and a pin box on MetalN/2 if given | |
| `boundary(cell, box)` | prBoundary | the box |
| `um`, `spice`, `snap`, `snap_up`, `box`, `bounds` | unit and grid helpers | |

A `Device` holds `kind`, `instance`, `params`, `box` and `pins` (name to a list of boxes); `device.pin("S", 1)` is the second source strip. A `Ring` holds `inner` and `outer` (the edges of its Activ and Metal1), `well` for an NWell ring, and `side("bottom")` (also top, left, right), the Metal1 of one side.

`via` pads enclose the cuts by 0.05 um on every side and are grown to the metal's minimum area, so a lone via passes DRC. A Via1 on a 0.16 um source or drain strip therefore widens the strip locally to 0.31 um. Keep its centre at least 0.155 um inside the strip's end on the gate side, or its pad comes too close to the gate bar.

## Pin geometry

In the PCell's own frame, the origin of a MOSFET is the lower left corner of its Activ. With `f = w/ng` and `L = l`:

| shape | place |
| --- | --- |
| source and drain strips (Metal1) | 0.16 um wide, at x = 0.07 + k(L + 0.38), y from 0 to f; k even is a source, k odd a drain |
| gate fingers (GatPoly) | x = 0.34 + k(L + 0.38), y from -0.18 to f + 0.18 |
| ThickGateOx | 0.27 um beyond the Activ in x and 0.52 um in y (nmosHV); 0.62 um all round (pmosHV) |
| NWell (pmosHV) | 0.62 um beyond the Activ |
| pSD (pmosHV) | 0.18 um beyond the Activ in x and 0.40 um in y |
| gate bar from `mosfet` (Metal1) | over all fingers, 0.18 to 0.44 um beyond the strips' end, on the chosen side |

The PCells draw no gate contact, and their pin shapes cover only the first source and drain strip, so `mosfet` reads every strip from the drawn Metal1. It adds a poly head to each finger (0.46 um beyond the strips' end, widened to 0.30 um where the finger is narrower), a row of contacts and the Metal1 bar. The bar clears the strips by the Metal1 space, so it can run over source and drain strips that it must not touch. To join a strip to the bar, draw Metal1 from the strip's end to the bar. For fingers under 0.57 um, whose strips are below the Metal1 area, `mosfet` lengthens every strip away from the gate and reports the longer strips.

An rppd's PLUS head lies just below its origin and MINUS at the far end of its body. A cmim's PLUS is the TopMetal1 top plate, 0.345 um inside the MIM, and MINUS the Metal5 bottom plate, 0.6 um outside it.

## Rings

A ring is one polygon with a hole on Activ and on Metal1, with a single row of contacts on its centre line all the way round, so it is closed and meets LU.d. The default width of 0.30 um is the narrowest that holds a contact (Cnt.c). A ptap ring has a pSD ring 0.03 um larger on each side (pSD.c1). An ntap ring has no pSD and sits in one NWell rectangle that reaches 0.24 um beyond it (NW.e) and covers everything inside, which merges the PMOS PCells' own NWells.

Place the rings with `ring_hole`:

| ring round | clearance from | value |
| --- | --- | --- |
| an HV device group | its `thick_oxide` box | `TGO_ACTIV_SPACE`, 0.27 um (TGO.b) |
| an NWell ring, from a ptap ring | the `well` box | at least `NWELL_PTAP_SPACE`, 0.24 um (NW.f); the demo uses 1 um |
| another ptap ring | its `outer` box | at least 0.37 um, so that the pSD rings keep pSD.b; the demo uses 1 um |

Draw one `thick_oxide` box over each HV group, because device oxides closer than 0.86 um fail TGO.e, and one `cover(..., "pSD")` box over a PMOS row, because the PCells' pSD regions are 0.24 um apart at a 0.6 um Activ gap and fail pSD.b. Rings joined only through the substrate are one net to Magic, but tie them with Metal1 as well. No nBuLay is drawn under an ntap ring.

## Labels and ports

Put each port's label in the top cell, on the metal that carries it, with datatype 25 (MetalN text, for example 8/25 for Metal1 and 10/25 for Metal2). The kit's KLayout decks read their labels from there, and Magic reads it as text on that metal. TopMetal1 labels go on 126/25, Metal5 on 67/25. signoff found ports on datatypes 0, 2 and 25 alike.

| label | result in LVS |
| --- | --- |
| MetalN/25, top cell, on drawn metal | port found |
| MetalN/0 or MetalN/2 | port found |
| TEXT 63/0 | "no label on a drawn shape", port missing |
| any layer in a subcell | ignored |

A pin box on MetalN/2 is optional, and drawn metal must cover it (Pin.a to Pin.h).

## The demo cell

`demo_mirror` is an NMOS current mirror that feeds a PMOS mirror. Current into `in` flows through the diode `ma` and is copied by `mb`, the diode `mpa` takes it from `vdd` on the inner net `x`, and `mpb` returns it at `out`.

| device | d | g | s | b | size |
| --- | --- | --- | --- | --- | --- |
| XMA | in | in | vss | vss | sg13_hv_nmos w=2u l=2u ng=1 |
| XMB | x | in | vss | vss | sg13_hv_nmos w=2u l=2u ng=1 |
| XMD1, XMD2 | vss | vss | vss | vss | sg13_hv_nmos w=2u l=2u ng=1 |
| XMPA | x | x | vdd | vdd | sg13_hv_pmos w=2u l=2u ng=1 |
| XMPB | out | x | vdd | vdd | sg13_hv_pmos w=2u l=2u ng=1 |

The NMOS row (dummy, `ma`, `mb`, dummy) sits in a ptap ring and the PMOS pair in an ntap ring whose Metal1 is `vdd`. A ptap ring round the whole cell is `vss`, strapped to the NMOS ring. `in` and `out` leave on Metal2 to the left and right edges, where they are labelled, and `x` runs on Metal2 from the drain of `mb` up to the PMOS gate bar. The cell is 18.58 by 12.64 um.

In a schematic, a device is an `X` instance of the kit's subcircuit, with pins in the order d g s b and the total width: `XM1 d g s b sg13_hv_nmos w=2u l=2u ng=1 m=1`. An rppd is `XR1 a b bn rppd w=0.5u l=2u m=1 b=0` and a cmim is `XC1 plus minus cap_cmim w=5u l=5u m=1`, top plate first.

## Checking

`layout/lib/check_demo.sh` draws both demo cells into `/tmp/layout_demo`, writes `signoff/demo.toml` there (kind `analog`, kit `ihp-sg13g2`, corners tt, ss at 85 C and ff at -40 C, one `[[cell]]` each with `name`, `layout`, `schematic` and `ports`) and runs

```sh
cd /tmp/layout_demo && signoff run signoff/demo.toml --only drc,lvs,pex -v
```

The configuration's paths are relative to the folder it runs in. The `lock` check is left out with `--only`, since it fails in a scratch folder. Give other checks as the first argument (`check_demo.sh drc`). The kit's DRC can also be run alone:

```sh
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=build/layout/demo_mirror.gds --topcell=demo_mirror --run_dir=/tmp/drc_demo --no_density
```

Results on this machine (wall time of each run on its own):

| check | demo_mirror | both cells |
| --- | --- | --- |
| drc (kit deck, main and maximal) | pass, 6.2 s | pass, 5.9 s |
| lvs (Magic and netgen) | pass, 6 devices and 4 ports, 1.0 s | pass, 1.1 s |
| pex | pass, 7.54 fF of wiring, 1.0 s | pass, 1.2 s |
| drc, lvs and pex together | | pass, 5.9 s |
| `run_drc.py` alone | 0 errors, 13.9 s | |

With `parasitics = "rc"` the pex of `demo_mirror` gives 114 wiring resistors and still passes.

## Traps

- The MOSFET PCells draw no gate contact, and mark only the first source and drain as pins. `mosfet` adds the contacts and reads every strip.
- A finger under 0.3 um that is no multiple of 10 nm gets no contacts, and `w/ng` off the 5 nm grid is floored by the PCell. `mosfet` refuses both.
- A strip shorter than 0.57 um fails M1.d. `mosfet` lengthens it.
- Neighbouring HV devices need one ThickGateOx box (TGO.e), and neighbouring PMOS devices one pSD box (pSD.b).
- The kit's `via_stack` with one via draws 0.29 by 0.2 um pads, which fail M1.d and Mn.d. The wrapper adds pads of the minimum area and defaults to 2 by 2.
- An ntap1 under 0.52 um fails NBL.a, because its nBuLay is only 0.48 um wider, and smaller ones fail Act.d and M1.d too. `tap` refuses sides under the PCell default of 0.78 um, which passes. signoff's notes ask for 1 um, which is the default.
- An rppd with an even `b` and `ps` of 0.4 um or more is drawn broken. `resistor` refuses it. LVS does not tell PLUS from MINUS, and Magic lists the rppd body as a floating net with only capacitance in the pex netlist.
- signoff's LVS drops dummies whose four pins are shorted, so the schematic may list them or not. Magic gives the whole `vss` diffusion to one dummy's `as` and `ps`, which does not matter for a shorted device.
- Labels must be on a metal layer of the top cell. A label on TEXT 63/0, where the PCells put their own texts, is no port.
- The machine's environment sets `PDK=sky130A`. signoff takes the kit from the configuration, so it does not matter there, but set it to `ihp-sg13g2` for other tools that read it.
