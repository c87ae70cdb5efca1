# Drylad

Drylad sizes continuous-time transconductor-C ladder filters for IHP SG13G2 with the
thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd) at 3.3 V and microwatt
currents. You give it a filter specification. `drylad synth` derives the passive ladder and
its Left Inverse type 2 transconductor-C form and chooses the prototype that keeps its
margins under tolerance, `drylad size` sizes one transconductor and the bias cell from
gm/ID tables, `drylad filter` writes the schematics of the filter and its bias cell, the
layout scripts draw the cells with KLayout, and `signoff` judges the result.

The first block is bpf400k, a sixth-order elliptic band-pass filter at 400 kHz (ripple
band 380 to 420 kHz, stopband edges 310.7 and 515.0 kHz, 40 uA at most from 3.3 V). It
holds six gm_fc transconductors, their integrating and coupling cmim capacitors and a bias
cell, and its centre is set by one input current, itune, which the benches tune against a
matched resonator of two cells. In the signoff run of 2026-12-24 its schematic on the
extracted gm_fc met the centre, ripple, stopband and supply rows at tt, ss_85c and
ff_m40c. The filter and its bias cell are not laid out yet, and `signoff/pending` lists
every binding row that is missed or not built. The output noise stretch row (150 uV rms
over 380 to 420 kHz) is missed, and no noise bench is built yet: `make size` estimates
274 uV rms for one resonator at Cu 2 pF in its run of 2026-12-24. The area stretch row
waits for the filter layout.

gm_fc is a fully differential folded-cascode transconductor with a degenerated p-type input
pair, regulated NMOS cascodes (the low impedance inputs zp and zn) and a CMFB of two
differential pairs. A phase-lead capacitor from each input to the folding node of the same
signal sign cancels the lag of the pair and the cascode at 400 kHz, and a neutralising
capacitor from each cascode gate to the other output stops zp and zn following the output.
`drylad size` writes its sizes to `cells/gm_fc.sizes.toml`, which both the schematic writer
and the layout script read.

## Install

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and KLayout,
ngspice, Magic, Netgen and `signoff` on `PATH`. `signoff` is a required tool. It is the
project's sign-off, and a block counts as signed off only when the last line of
`signoff run signoff/bpf400k.toml` is `SIGNOFF PASS`.

`make` makes the virtual environment `.venv` and installs the package on first use, with
`python3` (3.11 or later, or give `PYTHON3=...`). To do it yourself:

```sh
python3 -m venv .venv
.venv/bin/pip install -e '.[test]'
```

## Use

| Command | What it does |
|---|---|
| `make` | runs the synthesis and writes `cells/gm_fc.spice` |
| `make synth` | runs `drylad synth specs/bpf400k.toml` |
| `make tables` | sweeps the gm/ID and passive tables into `build/gmid/` and prints the corner ratios |
| `make layout` | draws `build/gds/gm_fc.gds` with `layout/gm_fc.py` |
| `make test` | builds, draws the layout, runs the guard ring rule and the tests, then `signoff run signoff/bpf400k.toml` |
| `make cost` | reruns one Monte Carlo sample of the ac bench at each corner on one thread and prints its CPU time and AC points |
| `make guard-ring` | runs the guard ring rule on `build/gds/gm_fc.gds` |
| `make wiring` | extracts the drawn gm_fc and keeps its routing capacitance in `cells/gm_fc.wiring.toml` |
| `make lock` | refreshes the committed copy of the locked specification |
| `make pending` | prints the open items |
| `drylad netlist` | writes the gm_fc schematic from its sizes file |
| `drylad tables` | sweeps the tables from the device sets in `build/gmid/dut/` |
| `make size` | runs `drylad size`, which sizes gm_fc from the tables and writes its sizes and predictions |
| `python -m drylad.ratios` | prints the corner ratios of the input pair from the tables |
| `drylad synth [SPEC]` | derives the ladders, matrices, sections and windows, writes `build/synth/NAME.json` and the ideal netlists in `build/ideal/` |

`make pytest` runs the tests alone, on four pytest-xdist workers.

`.ci/run` makes the virtual environment, installs what it needs and runs `make test` on
a clean clone.

## Synthesis

`drylad synth specs/bpf400k.toml` reads the filter specification, derives the low-pass
approximation with scipy.signal and extracts a doubly terminated LC ladder (1 ohm at
both ends, passband edge at 1 rad/s) by zero shifting. Every element of the low-pass is
then transformed to the band-pass on its own, as in Figure 6.3-16 of Transconductor
ladder filters (section 6.3), so that C equals Gamma in the VI representation (V1, V2
and I12, the current of the series branch that comes from L2). The matrices of the
transform that keeps L2 and C2 together (Figure 6.3-13) are written too. Every variable
is scaled to the internal level, 0.04 V peak for 0.2 V peak in, by a congruence that
keeps C = Gamma. The six decompositions of chapter 6 each return first-order sections or
say why they do not apply (Left Direct needs a diagonal Gamma, Right Direct equal
magnitudes on each row of Gamma, the inverse ones a regular Gamma).

The specification is checked as it is read. A missing, negative, contradictory or
unrealisable value stops the command with one message that names the field, and nothing
is written. The order must be odd (equal terminations), and the approximation of that
order must reach the stopband attenuation less 0.1 dB at both stopband edges, because the
edges are written to 0.1 kHz.

The worked example of the thesis (elliptic, 400 kHz centre, 40 kHz bandwidth, 0.1 dB,
50 dB) comes out as follows in the run of `make synth`.

| Quantity | Value |
|---|---|
| Shunt capacitors C1, C3 | 1.0122 |
| Series arm | L2 = 1.1175 with C2 = 0.025841 |
| Transmission zero, stopband edge | 5.8848 rad/s, 5.1088 rad/s |
| Passband edges | 380.5 and 420.5 kHz |
| Stopband edges | 310.7 and 515.0 kHz |
| Transmission zeros | 299.3 and 534.7 kHz |
| Ripple over 380 to 420 kHz at the centre | 0.155 dB |
| Centre-frequency window | -0.71% to +0.47% |
| Window over -0.10 to +0.05 degree of excess phase | -0.56% to +0.31% |
| Common excess phase that holds the limits at the centre | -0.189 to +0.143 degree |

The centre-frequency window is the range of centre error over which the ripple over 380
to 420 kHz stays at or below 0.5 dB and the least attenuation over both whole stopband
ranges (at and below 310.7 kHz, at and above 515.0 kHz) stays at or above 45 dB. An
excess phase phi in every cell of a Left Inverse type 2 ladder with C = Gamma turns s
into s exp(-j phi) in the C and Gamma terms alone, so the window is also given over the
phase span of the gm_fc_phase row. The worked example's window is too narrow for the
error budget of the centre frequency (design review R5), so the command searches third-order
elliptic prototypes (ripple, attenuation and bandwidth) for one that keeps its margins in
the laid-out filter. A prototype counts only if it keeps 45 dB over both stopband ranges at
the exact centre, and is then held under tolerance as described in the next section. The
command also gives the range of common excess phase over which the limits hold at the
exact centre.

| Block prototype (from `make synth`) | Value |
|---|---|
| Approximation | elliptic, order 3, 0.1344 dB ripple, 47.5 dB stopband |
| Bandwidth | 45.3125 kHz (passband edges 378.0 and 423.3 kHz) |
| Shunt capacitors C1, C3 | 1.0827 |
| Series arm | L2 = 1.1155 with C2 = 0.034487 |
| Transmission zeros | 300.8 and 531.9 kHz |
| Ripple and least stopband attenuation at the centre | 0.134 dB, 47.50 dB |
| Centre-frequency window | -1.23% to +1.06% |
| Window over -0.10 to +0.05 degree of excess phase | -1.14% to +0.90% |
| Common excess phase that holds the limits at the centre | -0.189 to +0.293 degree |

### Margins under tolerance

A prototype that meets the rows only at its nominal element values has no margin for the
layout (design review R23, R24, R26 and R29). The search therefore writes each candidate as
an ideal netlist at the sized Cu with the block's output load, reads the netlist back and
evaluates it in a nodal analysis with these changes, taken from `[tolerance]` of the
specification and from the cell figures in `cells/gm_fc.figures.toml`:

| Change | Range |
|---|---|
| Each coupling capacitor pair (both sides together) | plus and minus (1% + 0.1 fF) |
| Output load | plus and minus 10% |
| Every other capacitor (cmim), with the tuning following it | plus and minus 10% |
| Integrator phase of every cell | -0.10 and +0.05 degree |
| Each z input | the cell's own impedance at tt, ss_85c and ff_m40c, as R in parallel with L fitted at the centre, padded to the largest z-node capacitance with a cmim to vss |

The integrator phase is put in as a conductance g phi across each cell's output, which
gives the same ladder as the common-phase model of the window within 0.002 dB. For each z
corner and phase the sign of each coupling pair's change that hurts the ripple (or the
stopband) most is taken from its own effect, and the worst signs are then held at every
cmim and load step. A prototype holds when the worst ripple stays at or below 0.5 dB and
the least stopband at or above 45 dB.

The same block then runs a fixed-seed draw of 400 samples at each of tt, ss_85c and
ff_m40c, with the corner's cmim ratio on every capacitor but the load, the corner's
predicted integrator phase and z input, each cell's g spread by the sizing's predicted
sigma between cells, and the tuning resonator's own two cells as a common error. A sample
passes when it holds both the ripple and the stopband, because the common error of the
tuning moves the stopband edges of a die as it moves its centre. Among the prototypes that
hold under tolerance the search takes the best worst-corner yield. Between equal yields
it takes the wider centre window under the two worst cases, then the larger worst-case
margin. A tie broken by the margin alone chose a prototype whose centre window under
tolerance was -0.11% to +0.47%. The coarse grid is followed by a pattern search that
halves its steps, and at most 400 prototypes are scored. Both are relative to the
specification's bandwidth: the coarse grid takes ripples of 0.05 to 0.45 dB, stopbands
of 45 to 55 dB and bandwidths of 1 to 1.5 times the specification's in steps of 1/16,
the pattern search starts from steps of 0.025 dB, 1.25 dB and 1/32 of that bandwidth,
and a bandwidth is kept to six significant figures.

The run of `make synth` at the committed cell figures (the neutralised Cu 2 pF cell, g
spread 0.217% between cells, laid-out integrator phase -0.005, -0.077 and +0.027 degree)
prints this margin report for the chosen prototype.

| Figure | Value |
|---|---|
| Nominal ripple and stopband | 0.134 dB, 47.50 dB |
| Worst ripple | 0.445 dB at the ss_85c z input, -0.10 degree, cmim +10%, load -10%, set most by the I12 pair into X2 |
| Least stopband | 45.03 dB at the ss_85c z input, +0.05 degree, cmim +10%, load -10%, set most by the input pair into X2 (5.01 fF per side) |
| Centre-frequency window under those two worst cases | -0.82% to +0.82% |
| Share of the draw holding both rows at tt, ss_85c, ff_m40c | 100%, 100%, 100% (worst ripple 0.301, 0.494 and 0.281 dB) |

The synthesis and the sizing do not settle on one prototype. Every candidate near the
choice holds under tolerance, so the worst-corner yield ranks first and the narrower side
of the centre window under tolerance second. The search climbs a ridge on which that
window widens (0.818% at 0.1344 dB and 45.3125 kHz, 0.825% at 0.1375 dB and 45.4688 kHz,
0.839% at 0.1438 dB and 45.7812 kHz) until the worst ss_85c sample of the draw passes 0.5
dB. The sizing takes the shortest tail whose centre sigma fits a sixth of the prototype's
window, and 12/10 um gives 0.1531% against targets of 0.1555% for 0.1438 dB and 0.1520%
for 0.1375 dB. So 0.1438 dB sizes to a 12/10 um tail (g spread 0.2166%), whose figures
choose 0.1375 dB, which sizes to 20/10 um (0.2036%), whose figures choose 0.1438 dB again.
The committed figures are 6.4% off the fresh g spread, and the test that holds them is
listed as drylad:miss:committed_figures. Trial runs closed the loop with a tail target 2%
lower or with the yield term capped at 99%, and neither is taken yet. The search scores its
candidates on up to four worker processes (`drylad synth --workers`), takes the results in
the order of a one-process search and breaks grid ties by the smaller ripple, stopband and
bandwidth, so its choice does not depend on which worker finishes first.

The first block prototype (0.2437 dB, 45.312 dB, 51.875 kHz) is refused by this search.
Under the same tolerances it reads 0.544 dB of ripple and 43.46 dB of stopband
(tests/test_margins.py).

The perturbed block is compared with an ngspice AC run of the same netlist, written out
with every change in place, within 0.05 dB at both stopband edges (tests/test_margins.py).

The cell figures come from the sizing, which in turn comes from the prototype, so `drylad
size` writes them to `build/size/gm_fc.figures.toml` and `make figures` copies them to
`cells/gm_fc.figures.toml`, which is committed. tests/test_size.py fails when the sizing's
figures have moved from the committed ones by more than 0.002 degree of phase or 1% of z
impedance. The sizing itself runs the same draw on the chosen prototype with its fresh
figures, and stops when any corner's share is below 95%.

Both ladders are written with their Left Inverse type 2 sections as fully differential
ideal netlists (`build/ideal/bpf400k_worked_example.spice` and `build/ideal/bpf400k.spice`)
of gm_ideal cells (two VCCS, 0 V z inputs whose current is copied to the outputs), one
floating capacitor per node and a pair of 2 abs(k) Cu coupling capacitors per term into
the z inputs. Each V node's floating capacitor is Cu (1 - sum abs(k)), and the output
node also loses half of the 0.2 pF per side output load that the block holds. The command
reads each netlist back from its file into a nodal analysis and stops unless it matches
the prototype within 1e-6 relative at 200 frequencies from 200 to 800 kHz. The tests also run
the netlist in ngspice. Everything else goes to `build/synth/bpf400k.json`.

## gm/ID tables

`make tables` builds the device tables in `build/gmid/`, which are never committed. The
devices are made by Hdl21 generators (`drylad/hdl21_duts.py`) with the ihp-hdl21 package,
which needs Python 3.11 or 3.12 and is installed into an environment of its own,
`.venv-hdl21`. Hdl21 cannot save device operating-point values along a DC sweep, so the
sweep decks are plain ngspice decks rendered from the jinja2 template
`drylad/templates/gmid_sweep.sp.j2` around the netlists that Hdl21 writes. Each deck runs
with the kit's `.spiceinit` beside it, in a folder of its own under `build/gmid/runs/`,
one thread per run and one run per worker. A failed or missing run stops the build.

| Axis | Values |
|---|---|
| Devices | sg13_hv_nmos, sg13_hv_pmos |
| Corners | tt 27 C, ss_85c, ff_m40c, ss_m40c, ff_85c (cornerMOShv.lib, with cornerRES.lib and cornerCAP.lib for the passives) |
| L | 0.45 um (pmos 0.4 um), 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 10, 15, 20, 30 um |
| Finger width | 0.5, 1, 2, 3, 5, 10 um, one finger each |
| VGS | 0 to 3.3 V in 10 mV steps |
| VDS | 0.2, 0.5, 1.0, 1.6, 2.2 V |
| VSB | 0, 0.25, 0.5, 0.75, 1.0 V |

Each table holds id, gm, gds, gmb, vth, vdsat, the thermal (sid) and flicker (sfl, at 1 Hz)
noise current densities of the PSP model, and the capacitances per um of width. These are
the intrinsic gate, drain and bulk rows (cgg, cgs, cgd, cdd, cdg, cds, cbb, cbg, cbd, cbs)
with the model's own signs, and the overlap and junction capacitances (cgsol, cgdol, cjs,
cjd), which the intrinsic rows leave out. Voltages and currents are magnitudes, so a pmos
reads like an nmos (vgs is VSG). The table devices have one finger, but the kit's junction
capacitances and its NMOS overlap capacitance per width change with the finger count. `make
tables` therefore also runs one tt deck of both devices at 1 to 48 fingers and writes the
ratio of each of the four to one finger's to `build/gmid/fingers.json`
(`Table.finger_ratio`). In the ratios of `make tables`, at 16 fingers the NMOS cgdol per
width is 0.70 of one finger's, and
the PMOS overlap does not move. The same deck runs every length and finger width with the
kit's pre_layout=0, as the extracted devices run, and keeps the ratio of every capacitance
to the table's (`Table.layout_ratio`). The PMOS overlap is then 0.31 of the table's, the
NMOS overlap 0.58, and the PMOS intrinsic charges 0.90 at 1 um. The finger
width is an axis because the narrow-width effect is strong: at the same bias an nmos
carries about 1.5 times the current per um at 1 um fingers as at 10 um fingers.

`drylad.gmid.Table.load(device, corner)` opens a table. `at(gm_id, L, vds, vsb,
finger_width)` returns every quantity at a gm/ID, `at_current(current, width, ...)` at a
current density, and `width(current, gm_id, ...)` the total width. Along each swept curve
the look-up follows the branch on which gm/ID falls with VGS, from its peak above a
current density of 10 pA/um (below it the junction leakage makes gm/ID meaningless). It
then mixes the neighbouring curves in log L, log finger width, VDS and sqrt(0.7 V + VSB),
in logs for the positive per-width quantities, and never extrapolates.

`tests/test_gmid.py` sizes devices from the tables and compares them with direct ngspice
operating points at all five corners. Off the grid in L, finger width, VDS and VSB, id and
gm stay within 1.6%, and gds within 13% (gds is mixed across the saturation knee). The
passive tables fit cmim as capacitance per area and per perimeter and rppd as sheet and end
resistance with its temperature coefficients (`drylad/passives.py`), and
`tests/test_passives.py` holds sizes outside the fit to within 0.06%.

The corner ratios of the planned input pair (20/1 um in 4 fingers, rppd 0.5 by 40 um) come
from `python -m drylad.ratios`, which `make size` runs on the sized pair. g is gm / (2 + (gm + gmb) R) with
R from the rppd table at each corner, and the tail needed for the same centre frequency as
tt also scales with the cmim of the corner.

| Corner | R (kohm) | Cu / tt | g at 0.5 uA (uS) | g at 0.73 uA (uS) | Tail / tt at 0.5 uA | Tail / tt at 0.73 uA | Tail / tt at 0.73 uA, fixed Cu |
|---|---|---|---|---|---|---|---|
| tt | 20.60 | 1.000 | 4.946 | 6.428 | 1.000 | 1.000 | 1.000 |
| ss_85c | 22.89 | 1.100 | 4.208 | 5.503 | 1.436 | 1.479 | 1.268 |
| ff_m40c | 18.37 | 0.900 | 6.079 | 7.804 | 0.651 | 0.638 | 0.743 |
| ss_m40c | 22.44 | 1.100 | 5.713 | 7.262 | 0.930 | 0.956 | 0.821 |
| ff_85c | 18.75 | 0.900 | 4.438 | 5.859 | 1.004 | 0.983 | 1.144 |

The full curve of g against tail current from 0.25 to 2.5 uA is in
`build/gmid/corner_ratios.txt`. The gm bench's resonator of the hand-sized cell used ideal
2.1 pF capacitors, so its tuned tails compare with the fixed-Cu column. In the schematic gm
bench runs of that cell (`signoff sim signoff/bpf400k.toml gm --schematic --corner C`) the tuned tail
was 0.729, 0.944 and 0.531 uA at tt, ss_85c and ff_m40c, ratios of 1.295 and 0.728
against 1.268 and 0.743 from the tables. The g of 4.946 uS at 0.5 uA and tt matches the
gm bench's 4.96 uS within 0.3%. A full `make tables` took 1 min 23 s of wall time on the 8
cores of this machine (5 min 37 s of processor time).

## Sizing

`drylad size specs/bpf400k.toml` (`make size`) sizes gm_fc from the synthesis output and
the tables, and writes `cells/gm_fc.sizes.toml` (generated, do not edit),
`build/size/bpf400k.json` with its predictions at tt, ss_85c and ff_m40c, and
`build/size/gm_bench.inc` with the gm bench's bias replicas, padded z load, nominal tail
current and resonator capacitor. `make` runs synth, size and netlist in that order, and the
layout script reads the generated sizes.

The sizing works as follows:

1. Cu and g. For each Cu, g = 2 pi f0 Cu at the specification's centre f0 (400 kHz for
   bpf400k), and the tail current per side that gives
   that g is found at each corner with the corner's rppd and cmim. Six cells and 1.5 uA of
   bias are added up. The noise is the survey's resonator figure sqrt((kT/C)(1 + F Q)), with
   F = 4 (Voorman, section 4 and Figure 25) and the block prototype's Q, 8.83 in the
   `make size` run of 2026-12-24.
2. Padding. Every z input is padded to the largest coupling capacitance of the block, 0.516
   Cu per side on the X2 cell.
3. Cell model. `drylad/cellmodel.py` builds the cell's operating point and its
   small-signal nodal model from the tables. The model includes the intrinsic charge rows and
   the overlap and junction capacitances (the tables carry cgsol, cgdol, cjs and cjd,
   because the intrinsic cgd and cdd leave them out). From it the sizing reads the excess
   phase of g and the real output admittance at the centre, the loaded z-node Q, |Z| g over
   the tuning span, the output conductance and the cell's own output and input capacitance.
4. Loop Q. The regulating amplifier runs at one unit of the vbp mirror (0.05 uA). The cascode
   gate capacitor is sized for a loaded Q of 0.55 at the padded load, because the loops
   bench read 55.5 to 62.3 degrees of regulating-loop margin at a Q of 0.61 to 0.65. At a
   fixed Q the loop's resonance is Q gm_c / Cz, so a larger amplifier current buys no
   phase, and the amplifier keeps the least unit.
5. Cascode branch. Each Cu gets the largest cascode branch that keeps the ss_85c total
   within 38 uA. The lag spread over the corners and |Z| g both fall as that branch grows.
6. Cf. The integrator phase, phi_g + Re(Yout) / g, is predicted at each corner's tuned
   tail for the schematic and for the laid-out cell, with each z input padded by the
   cmim that the filter uses. The laid-out cell runs the kit's devices with pre_layout=0
   and adds the routing capacitance of the last extraction from `cells/gm_fc.wiring.toml`.
   Cf gives a lead of Cf / (2 Cu) and is centred on the three laid-out phases, on the 5 nm
   grid, and the neighbouring grid step is taken when it leaves more room to the nearer
   edge. Cu is accepted when the phases leave 0.02 degree at each edge of the phase window,
   which is the cell's span (-0.10 to +0.05 degree) inside the prototype's (-0.216 to
   +0.303 degree). The schematic's phases are printed beside them.
7. Tail mirror. Every tail mirrors the one itune diode, whose own error is common to every
   cell and to the tuning resonator and is tuned out, so the spread between cells is one
   tail device's, from the kit's own mismatch coefficients (`drylad/mismatch.py`). A cell's
   g follows the mean of its two tails, and its degeneration resistor adds its own spread
   from the kit's rppd mismatch model. The tail's length (up to 30 um) and gm/ID step
   until a resonator's centre moves by at most half the narrower side of the
   centre-frequency window at three sigma.
8. Other groups. The other groups follow their gm/ID at tt, and the mirror groups are whole
   units of the vbp (0.5/10 um, 0.05 uA) and vcn (1/10 um, 0.1 uA) lines.
9. z input at the stopband edges. Each Cu that holds the phase is also held on the laid-out
   cell's z input: its R g at each stopband edge and corner against the most that the
   prototype bears there, which is the factor on the corner's fitted R || L with which
   both rows still hold at nominal capacitors, times the fit's own R g at that edge. The
   search steps down to the next Cu when it misses.
10. Smallest coupling. The smallest coupling capacitor of the block, 2 |k| Cu per side,
   must be at least the kit's smallest cmim, 1.145 um square (MIM.a, 1.14 um, and MIM.f,
   1.30 um2), 2.15 fF at tt.
11. Cell figures and yield. The laid-out cell's integrator phase and z input at each
   corner, the cmim ratio and the g spread between cells go to
   `build/size/gm_fc.figures.toml`, and the draw of the synthesis runs on the chosen
   prototype with them.

The sizing stops with a message that names the figure if any of these fail:

- no Cu holds the phase window, the loop Q and the z input at the stopband edges within
  the ss_85c budget (38 uA for bpf400k); the message names what the smallest Cu misses;
- the tuning span misses either end of the specification's `tuning.span_hz` (300 and
  530 kHz for bpf400k) at any corner with 10% of current to spare;
- the smallest coupling capacitor is below the kit's smallest cmim;
- the cascode branch is below the peak signal plus z-input current at ff_m40c;
- a saturation margin is below 0.1 V;
- a predicted laid-out phase falls outside the window less its guard;
- the loop Q is above 0.7;
- the share of the draw that holds the ripple and the stopband is below 95% at any corner.

The routing capacitance comes from the layout, which comes from the sizes. After a layout
change you run `make wiring` (`signoff extract` and `drylad wiring`), then `make size`
and `make layout` again until the sizes stop moving. tests/test_wiring.py extracts the
drawn layout and fails when it no longer matches the committed file.

| Chosen by `make size` | Value |
|---|---|
| Cu | 2.0 pF (g 5.027 uS) |
| z inputs padded to | 1.032 pF per side |
| Tail at tt, ss_85c, ff_m40c | 0.511, 0.735, 0.332 uA per side |
| Cascode, amplifier, CMFB branches | 2.1, 0.05, 0.15 uA per side |
| Cf, cascode gate cmim, neutralising cmim | 3.22, 3.65 and 1.59 um square (16.05 fF for Cf) |
| Tail mirror | 20/10 um in 10 fingers at gm/ID 11.8, g sigma 0.204% per cell, centre sigma 0.144% against 0.150% |
| Share of the draw holding both rows | 100% at tt, ss_85c and ff_m40c |
| Filter current | 35.23 uA at tt, 37.92 uA at ss_85c, with 1.5 uA held for the bias cell |

Every Cu above 2 pF that fits the budget misses the laid-out phase spread that the window
leaves. Before the neutralising cmim (design review table, S12) the cell's output
admittance gave a lag that grew with the z-node padding, and its spread over the corners
limited Cu to 1 pF. The neutralising cmim from each regulating gate to the other output
is bisected on the cell model until zp stops following the output at the centre, and Cf
is centred after it.

### Sizing another band-pass

Every frequency that the synthesis and the sizing use comes from the specification: the
centre, the bandwidth and the stopband edges of `[filter]`, the ripple band of `[window]`
and the centre frequencies that itune must reach, `[tuning] span_hz`. To size another
band-pass, copy `specs/bpf400k.toml`, change those, and run both steps into a build
folder of its own. Give `--sizes`, or the sizing overwrites `cells/gm_fc.sizes.toml`.

```sh
.venv/bin/python -m drylad synth specs/mine.toml --build build/mine
.venv/bin/python -m drylad size specs/mine.toml --build build/mine --sizes build/mine/gm_fc.sizes.toml
```

The synthesis holds the prototype against the committed cell figures of bpf400k's cell
(`cells/gm_fc.figures.toml`, normalised to g). The sizing writes the new cell's figures to
`build/mine/size/gm_fc.figures.toml`; give them to `drylad synth --figures` and size again
until the prototype and the figures stop moving.

tests/test_rerun.py runs bpf400k with every frequency scaled to 100 kHz, 200 kHz, 700 kHz
and 1 MHz (`tests/cases/scaled/`). The prototype is the same in relative terms at every
centre: the whole synthesis at 100 kHz chose 0.1063 dB, 47.031 dB and a band of 0.111328
of the centre (11.1328 kHz), as bpf400k does at 400 kHz. Its run printed this table, with
the 400 kHz row from `make size`:

| Centre | Cu | g | Cu f0 | Tail at tt | Filter at tt, ss_85c | Laid-out phase spread |
|---|---|---|---|---|---|---|
| 100 kHz | 8 pF | 5.027 uS | 0.8 pF MHz | 0.511 uA | 35.23, 37.92 uA | 0.088 degree |
| 200 kHz | 4 pF | 5.027 uS | 0.8 pF MHz | 0.511 uA | 35.23, 37.92 uA | 0.091 degree |
| 400 kHz | 2 pF | 5.027 uS | 0.8 pF MHz | 0.511 uA | 35.23, 37.92 uA | 0.100 degree |
| 700 kHz | 1 pF | 4.398 uS | 0.7 pF MHz | 0.426 uA | 35.41, 37.57 uA | 0.062 degree |

From 100 to 400 kHz the budget sets g (5.03 uS), so Cu follows 1 / f0; at 100 kHz Cu
reaches the top of the sizing's grid, 8 pF. At 700 kHz the cell's lag, which grows with
the centre, leaves only Cu 1 pF and a smaller g. The same run refused 1 MHz with one line
and wrote nothing:

```
drylad size: smallest coupling capacitor, from in into X2 per side, in fF against the kit's smallest cmim of 1.145 um square (MIM.a and MIM.f): 1.629 is below its limit of 2.15
```

Before the neutralising cmim, 700 kHz was refused by the same check at 0.53 fF and 1 MHz
by the phase spread at every Cu.

### Spread between cells

Every tail mirrors the one itune diode, so the diode's own error is common to every cell
and to the tuning resonator, and the tuning search removes it. `python -m drylad.spread`
(`make spread`) checks the sizing's spread against ngspice. It runs the gm bench's bias
once without mismatch, then each of 80 cells in its own ngspice run with the kit's mismatch
sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch), a seed of its own and its
bias lines held at the shared bias's voltages. The cells draw no DC current from those
lines, so this is the same as one shared bias. It prints the spread of the short-circuit g
at 1 kHz. One run of all 80 cells in one deck needed thousands of Newton iterations and
took more than 10 minutes, against 6 s this way on 8 cores.

| Tail | Predicted g spread per cell | ngspice, 80 cells (seed 11) | ngspice, 400 cells (seed 13) |
|---|---|---|---|
| 8/10 um, gm/ID 11.7 | 0.357% | 0.375% | 0.360% |
| 4/20 um, gm/ID 6.7 | 0.212% | 0.228% | 0.218% |

The signoff run of 2026-12-24 on the extracted neutralised Cu 2 pF cell read g within
0.19% and the supply current within 0.02% of the predictions, an integrator phase of
-0.058 to +0.027 degree from the resonator with 0.013 to 0.018 degree of agreement with
phi_g + Re(Yout) / g, a loop Q of 0.49 to 0.52, a least saturation margin of 0.466 V, 70.4
to 71.0 degrees of regulating-loop margin and 67.3 to 71.8 degrees of CMFB margin. |Z| g
reads 0.014 to 0.036 over 300 to 530 kHz, which keeps gm_fc_rz_g on the pending list: g
is now five times larger against a 2.1 uA cascode branch. The per-corner comparison of
the Cu 1 pF cell that stood here before is in the history of this file.

## gm_fc

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, gates of the p-type pair |
| zp, zn | input | low impedance current summing inputs at the folding nodes |
| outp, outn | output | differential current output |
| vcm | input | common-mode reference, 1.4 V |
| itail | input | gate line of the PMOS tail mirror, 0.511 uA per tail at tt |
| vbp, vcp, vcn | input | source, cascode and sink bias voltages |
| vdd, vss | supply | 3.3 V and ground |

Two benches judge the cell on its extracted netlist at every corner. `benches/gm.sp`
takes its bias replicas, z padding, nominal tail current, resonator capacitor and the
start of its tuning search from `build/size/gm_bench.inc`. Every z input is padded with
a cap_cmim. The bench measures the short-circuit g (outputs held at vcm by 0 V sources
and 1 F) and the supply current at the nominal tail current. It then tunes the tail
current of a resonator of two cells to 400 kHz within 0.1%, starting from the sizing's
predicted tail at the run's corner and taking secant steps on log f against log itail,
ten at most. The resonator has a cap_cmim of Cu less the cells' own capacitance on each
output pair, and 100 Mohm in series with 1 MH across each Cu as its DC path. At the tuned
current the bench prints the resonator's real admittance at 400 kHz, the phase of the
short-circuit g, the real part of the differential output admittance, the impedance of
each z node and the number of operating points it solved.

`benches/gm_post.py` turns these into the integrator phase, (Re(Y) - Re(Ydc)) / (2 g)
from the resonator and phi_g + Re(Yout) / g from its parts, and their difference. It
compares g and the current with the predictions in `build/size/bpf400k.json` and prints
each predicted figure beside its measure. It also reads the loop Q from the 3 dB points of
the loaded z-node impedance, takes the least vds - vdss over the cell's devices, and counts
the operating points that needed gmin or source stepping (a run whose operating point
failed every fallback fails). `benches/loops.py` breaks the regulating loop at the cascode
gate and the CMFB loop at the gates of its input pair in a copy of the extracted netlist,
and prints the least phase margin over the output loads.

| Row | Figure | Limit |
|---|---|---|
| gm_fc_g_prediction | gm.g_err_pct | within 10% |
| gm_fc_current_prediction | gm.idd_err_pct | within 10% |
| gm_fc_phase | gm.phase_deg, integrator phase from the resonator at 400 kHz and the tuned tail current | -0.10 to +0.05 degree |
| gm_fc_phase_agreement | gm.phase_agree_deg, resonator figure less phi_g + Re(Yout) / g | -0.02 to +0.02 degree |
| gm_fc_rz_g | gm.rz_g, largest impedance magnitude over 300 to 530 kHz times g | at most 0.005 |
| gm_fc_loop_q | gm.loop_q, larger side | at most 0.7 |
| gm_fc_saturation | gm.sat_margin_v | at least 0.1 V |
| gm_fc_pm_reg | loops.pm_reg_deg | at least 60 degrees |
| gm_fc_pm_cmfb | loops.pm_cmfb_deg | at least 60 degrees |

The phase margins are printed by a command bench of their own, not by `benches/gm.sp`,
because a loop inside the cell can only be broken in a copy of its netlist.

## Layout

`layout/gm_fc.py` draws gm_fc from the sizes file with the kit's SG13_dev PCells and
writes `build/gds/gm_fc.gds`, which is never committed. The input pair is a
common-centroid ABBA row with a dummy at each end, the mirrors are interdigitated with
end dummies, every NMOS group has a ptap ring, every PMOS group an ntap ring, and one
closed ptap ring surrounds the cell. The regulating amplifiers, their loads and the gate
capacitors sit beside the cascodes, so that the cascode gates (gp, gn) carry about 5.5 fF
of wiring each (the sum of gp's and gn's capacitors in the netlist of
`signoff extract signoff/bpf400k.toml gm_fc`). Signals are routed on Metal3 and Metal4 by
a maze router, and Metal5 and TopMetal1 are the cmim plates. At the sizes of `make size`
the cell is 168.19 by 45.94 um, as the layout script prints it, with the neutralising
cmims between the gate capacitors and each capacitor of the top row centred in a slot of
whole microns, so that a grid step of a sized side moves none of its taps. The router keeps inp and
inn off both z nets, because a few fF from an input to a z node moves the integrator phase
by a few hundredths of a degree.

A split device is drawn as units of whole fingers, so every unit keeps the schematic's
finger width, and the layout script stops if a device's fingers do not divide into its
units. LVS compares total widths only. A tail drawn at another finger width than the bias
replica's would still pass LVS, but it would carry a different current (at 1 um fingers
against the replica's 2 um, the extracted cell in the CI sign-off run of commit 1586350
drew 0.9% more supply current, which is 6% more tail current, and 4.8% more g).

The helpers in `layout/lib/` place the PCells, draw tie rings and route, and
`layout/lib/check_demo.sh` runs drc, lvs and pex on two small demo cells. The guard ring
rule `layout/rules/guard_ring.py LAYOUT [CELL]` exits non-zero unless every device of the
cell lies inside one closed ptap ring. `make test` runs it on the cell, and the planted
fault `tests/faults/guard_ring.patch`, which removes the ring, must fail it.

The excess phase moves with the router's paths. In extracted gm bench runs with lead
capacitors of 4.0, 3.85, 3.75 and 3.80 um, each step moved it by 0.005 to 0.027 degree, not in
proportion to the capacitance, so rerun the gm bench on the extracted cell after any
layout change.

## Filter block bpf400k

`drylad filter` (`make netlist`) writes `cells/bpf400k.spice` and `cells/bpf400k_bias.spice`
(generated, do not edit) from the Left Inverse type 2 sections of `build/synth/bpf400k.json`,
the sizing in `build/size/bpf400k.json` and `cells/bpf400k_bias.sizes.toml`, and the tables'
cmim fit at tt. Each instance is kept as a record of its ports and nets (`drylad/netlist.py`),
checked against its cell's ports, and gm_fc is written from the same records. The block holds:

- six gm_fc, one per section, each cell's inputs on its source node, swapped for a negative
  coefficient;
- on every node a floating capacitor of Cu (1 - sum abs(k)) on V nodes and Cu on X nodes,
  less half the output load on the output node and less the driving cell's output and the
  reading cell's input capacitance at tt (0.451 and 0.028 pF), drawn as two antiparallel
  cmim halves;
- the coupling capacitors, 2 abs(k) Cu per side with the bottom plate (MINUS) on the z side;
- a cmim from every z input to vss that pads it to the largest z-node capacitance, 1.032 pF;
- the bias cell, whose itune diode is one tail device and the reference half of every tail
  mirror, and whose ibias input is the vbp diode of four vbp units. Four more vbp units feed
  the vcn diode, and one vcn unit sinks the vcp stack, so that every replica carries the gm
  bench's current density. No ideal element, no resistor and no m= is used.

Every capacitor is drawn within 0.2% of its design value at tt (the farthest, the 5.01 fF
input coupling into X2, reads 5.010 fF against 5.013 fF). `drylad size` sizes the bias cell and prints its
voltages against the gm bench's gmbias (within 3.2 mV, and within 1 mV of an ngspice
operating point of the bias cell at tt) and its current at each corner
(1.013, 1.237 and 0.834 uA at tt, ss_85c and ff_m40c). The Cu and cascode search keeps the
plan's 1.5 uA for the bias, so the filter is predicted at 37.66 uA at ss_85c.

The ac bench (`benches/ac.sp`, post script `benches/ac_post.py`) tunes itune until a
resonator of two gm_fc on a bias cell of its own, with the filter's padding and the gm
bench's Cu, resonates within 0.1% of 400 kHz, moving the filter's itune with it. The
secant search starts from the sizing's predicted tail of the corner. Each step reads the
resonator alone, with the filter's input at zero, at 398, 400 and 402 kHz, and takes its
frequency from the susceptance B = a f - b / f through the outer two points. A run of the
tt nominal deck at its tuned itune read the resonator that way within 0.3 Hz of a
1000-point-a-decade sweep, from 398 to 402 kHz and from 390 to 394 kHz alike. The resonator's DC path is the gm bench's (100 Mohm in
series with 1 MH across each Cu), and the filter has none and converges from nodesets.

After tuning, the filter is driven alone, with the resonator's drive at zero, because a
resonator on the filter's itune line carries its 1 A test current into the filter (design
review R36). It is swept at 50 points a decade from 10 kHz to 20 MHz and at 1000 a decade
from 200 to 800 kHz, one octave either side of the centre, with 0.2 pF on each output.
The fine sweep holds the ripple band, the 3 dB points, both stopband edges and both
stopband lobes (near 248 and 640 kHz), and the post script joins the fine points with the
coarse ones outside them. Both sweeps lie on the points of 1000 a decade from 10 kHz that
the bench's one dense sweep used before. The supply current and the output common mode
come from the operating point of the coarse sweep (keepopinfo), so the bench solves one
operating point for each tuning step and each sweep and nothing else.

Each of those operating points cost about 7 s of the extracted filter's 12,379 equations
from rough nodesets (`.op` of the tt nominal deck alone with ngspice's accounting: 95 Newton
steps and two reorders). The deck therefore sets every named net of every cell, of the bias
cells and of the resonator to its value in the tt schematic's operating point, where every
cell sits alike. One operating point at the tuned itune of the nominal sample and of sample 1
at each corner, from the decks of `make cost` with reltol 1e-4, took 13 to 53 Newton steps
from these nodesets and 57 to 172 from the bench's rounder ones before. With a start that
close, ngspice's reltol of 1e-3 let Newton stop within a millivolt of the cascode gates,
which moved f0 of some tt Monte Carlo samples by up to 0.1%, so the deck sets reltol 1e-4
(design review S13). The post script fails when ngspice drops a nodeset on a net that the
netlist lacks. KLU solved the operating point of tt sample 1 about six times faster (0.9
against 6 s), but on the schematic at tt it fell to a transient operating point at every
step and read the resonator out of order, so the bench keeps ngspice's own solver.

The bench prints the figures below.

| Figure | Meaning |
|---|---|
| f0_hz | geometric mean of the two 3 dB points |
| ripple_db, ripple_pass | peak-to-peak gain over 380 to 420 kHz, and 1 when at most 0.5 dB |
| stopband_db | passband peak less the largest gain at or below 310.7 kHz and at or above 515.0 kHz |
| gain_db | passband peak |
| idd_ua | supply current with itune and ibias |
| itune_ua, fres_hz | tuned itune and the resonator's own frequency there |
| f0_fres_pct | f0 against fres, held within 0.1% by the project row bpf400k_tracking |
| vout_cm_mv | output common mode against vcm, held within 20 mV by the project row bpf400k_output_cm |
| op_count, op_stepped | operating points solved, and how many needed gmin or source stepping |

tests/test_ac_sweep.py runs the bench and the dense deck it replaced (tests/cases/ac_dense.sp,
the bench at commit 1c64432 writing its one sweep as both files) through `signoff sim` at the
nominal sample of each corner on the extracted cells. It holds f0 and fres within 10 Hz,
ripple within 0.002 dB, stopband within 0.02 dB and the same ripple pass. Its run on the
final deck read, bench against dense:

| Corner | f0 | fres | Ripple | Stopband |
|---|---|---|---|---|
| tt | 399841 against 399840 Hz | 400065.2 against 400064.4 Hz | 0.15061 against 0.15051 dB | 45.9894 against 45.9896 dB |
| ss_85c | 399986 against 399986 Hz | 400116.0 against 400116.2 Hz | 0.17739 against 0.17722 dB | 45.5479 against 45.5478 dB |
| ff_m40c | 399784 against 399783 Hz | 400184.3 against 400183.8 Hz | 0.13740 against 0.13716 dB | 46.4800 against 46.4784 dB |

Every one of the 120 Monte Carlo sample decks of the clean-clone CI run of 2026-12-24 at
commit 1c64432 was also rerun with the bench's analyses in place of the old ones. Against the
old figures of the same samples, f0 moved by at most 5 Hz, fres by at most 4.2 Hz, ripple by
at most 0.00066 dB and stopband by at most 0.0026 dB, no sample changed its ripple pass, and
the yield (0.95, 0.975 and 0.80 at tt, ss_85c and ff_m40c) and the sigma of f0 against the
resonator (0.384%, 0.285% and 0.560%) came out the same.

`signoff sim signoff/bpf400k.toml ac --schematic --samples 0` gave these figures on the
schematic of the neutralised Cu 2 pF cell (the tuning took two steps at every corner, and
one operating point at ff_m40c stepped gmin).

| Corner | f0 | fres | Ripple | Stopband | Current | Output common mode | itune |
|---|---|---|---|---|---|---|---|
| tt | 399.72 kHz | 399.93 kHz | 0.178 dB | 46.43 dB | 35.35 uA | +0.30 mV | 0.504 uA |
| ss_85c | 400.13 kHz | 400.24 kHz | 0.227 dB | 45.92 dB | 38.34 uA | +0.52 mV | 0.718 uA |
| ff_m40c | 399.53 kHz | 399.91 kHz | 0.220 dB | 46.94 dB | 32.93 uA | +0.13 mV | 0.331 uA |

The signoff run of 2026-12-24, with the extracted gm_fc in the filter and its resonator,
read 399.78 to 399.99 kHz, 0.137 to 0.177 dB of ripple, 45.55 to 46.48 dB of stopband,
33.00 to 38.46 uA and +0.14 to +0.53 mV, all met on the schematic of the block, and f0
against fres of -0.100% at ff_m40c, which misses the 0.1% of bpf400k_tracking by 0.0002%.
One tuned run of it took 40 s on one core and solved four operating points. In the clean-clone CI run of 2026-12-24 the 40-sample Monte Carlo of passband_ripple_yield read
0.80 at ff_m40c and 0.95 to 0.975 at the other two corners, so the yield row is missed. `itl1=1000`
in the deck lets Newton's method take up to 1000 steps, because one Monte Carlo sample's
operating point otherwise fell through gmin and source stepping to a transient op.

The first schematic of the block, before the neutralising cmim, read 0.60 to 0.86 dB of
ripple, against 0.26 dB with every gm_fc replaced by an ideal cell of the sized g, its own
capacitance and its excess phase. The written netlist with ideal cells reproduces the
prototype within 0.002 dB over 380 to 420 kHz and 0.1 dB at the stopband edges
(tests/test_filter.py). Design review row S12 gives the cause and the fix.

## Budgets

CI must end within 60 minutes on the 8 cores of this machine, and every binding row is
still to be held after extraction with 40 Monte Carlo samples at each corner. The figures
below are CPU seconds of one run on one thread, measured with the machine otherwise quiet
(load average below 3) unless a row says so.

| Run | Cost | Run that measured it |
|---|---|---|
| One Monte Carlo ac sample, extracted gm_fc in the filter and its resonator | 15 to 20 s: 776 AC points and 4 operating points | `make cost` on the final deck, twice: 18.9, 20.3, 20.1 s and, with `--reuse`, 17.9, 15.3, 17.1 s at tt, ss_85c and ff_m40c |
| The same samples with the dense deck before this change | 41 to 45 s: 3,784 AC points and 4 operating points | the sample decks of the clean-clone CI run of 2026-12-24 at commit 1c64432, rerun alone with ngspice: 40.9, 45.2, 42.1 s |
| All 120 Monte Carlo samples with the bench's analyses | mean 13.1, 15.5 and 13.5 s at tt, ss_85c and ff_m40c, six at a time; two samples above 25 s (26.8 and 56.4 s at ss_85c, without gmin stepping) | the rerun of that CI run's sample decks described under Filter block bpf400k |
| One gm bench run, extracted cell, tt | 59.8 s: 4 operating points | `signoff sim signoff/bpf400k.toml gm --corner tt`, its deck rerun alone |
| `make synth` | 1 min 8 s wall, 255 s CPU on four worker processes, against 3 min 33 s wall and 213 s CPU on one | `/usr/bin/time -v make -W specs/bpf400k.toml synth` before and after the parallel search, load 3.7 to 12 |
| pytest | 6 min 22 s wall on four workers for 1,188 passed and 5 xfailed, against 8 min 25 s serial for 1,113 tests | `make pytest` on the final tree, and the clean-clone CI run at commit 1c64432 |

One operating point of the extracted filter costs about as much as 600 AC points, so the
ac bench is held to one operating point per tuning step and per sweep. `make cost`
(`benches/cost.py`) lets `signoff sim` write the Monte Carlo decks of the ac bench at the
three corners, reruns sample 1 of each alone on one thread and prints its CPU seconds, its
analyses, AC points and tuning steps. Timings on this machine scatter by about 25% between
runs of the same deck.

`make test` prints the wall time of each stage (make, pytest, signoff run) as it ends, and
`.ci/run` prints the install time and the whole time. The clean-clone CI run of 2026-12-24
at commit 45f9f1b, with an empty HOME, took these, beside the run at commit 1c64432 before
this change, which ran beside other work on the machine:

| Stage | At 1c64432 | At 45f9f1b |
|---|---|---|
| install and make | 6 min 1 s | 29 s and 4 min 2 s |
| pytest | 8 min 15 s serial | 6 min 24 s on four workers |
| signoff run | 36 min 18 s (spec 29 min 31 s, faults 6 min 46 s) | 9 min 47 s (spec 5 min 17 s, faults 4 min 29 s) |
| whole run | 50 min 35 s | 20 min 42 s |

## Open items

Every binding row not met or not built yet, and every part of the specification not built
yet, stands in `signoff/pending`, which CI prints.
The two stretch rows are not on it: output noise (150 uV rms over 380 to 420 kHz) is
missed and has no bench yet, and area waits for the filter layout.
The design review findings and the test that covers each are in
`doc/design_review.rst`.
