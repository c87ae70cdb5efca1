Design review
=============

The plan was reviewed twice before and during the first cell's design. Each finding
below is kept as a row with its severity, the fix that the design carries, and the test
or run that covers it. A row whose test belongs to a part that is not built yet names
that part and says so. Unless a row says otherwise, figures quoted here come from
``signoff sim signoff/bpf400k.toml gm|loops [--schematic] --corner CORNER`` on the
repaired, hand-sized gm_fc (the 3.8 um lead capacitor, the 3.4 um gate capacitor and
the 12/0.45 um cascode), on the schematic and on the netlist extracted from
build/gds/gm_fc.gds. Rows C4, R17 to R20 and S1 to S5 quote the cell that ``drylad size``
generates (Cu 1.5 pF) where they say so.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A floating Cu sees half the drain-current difference, so sizing Cu from
       gm/(1 + gm R) puts the resonator near 200 kHz instead of 400 kHz.
     - g is the short-circuit current out of one output per volt of differential
       input, gm/(2 + n gm R), 4.96 uS at 0.5 uA per tail at tt in the schematic run.
     - gm bench row gm_fc_g_prediction (within 10% at tt, ss_85c and ff_m40c), the hand
       check in tests/test_gm_bench.py, and tests/test_gmid.py, where the pair's g from
       the gm/ID and rppd tables agrees with an ngspice AC run of the pair within 0.4% at
       all five corners while gm/(1 + gm R) is 85 to 89% off. The resonator unit test
       with the sized Cu belongs to the sizing and is not built yet.
   * - R2
     - high
     - Coupling capacitors into z inputs written as k Cu per side, or subtracted whole
       from Cu, give 23 to 36 dB of ripple.
     - 2 abs(k) Cu per side, Cu (1 - sum abs(k)) floating on V nodes, error above 0.8.
     - drylad.ideal.compare reads the written netlist back (1.7e-10 and 3.1e-11
       relative for the worked example and the block prototype in ``make synth``).
       tests/test_ideal.py reads tests/cases/r2_two_node.spice back as 0.05, runs the
       netlist in ngspice, and applies tests/faults/coupling_k_cu.patch, which must
       fail the read-back.
   * - R3
     - high
     - Scaling every branch with itune takes ss_85c above 40 uA.
     - Only the tails follow itune, the rest runs from ibias. gm_fc draws 4.60 uA at tt
       at the nominal tail current.
     - gm bench row gm_fc_current_prediction for the cell. From the tables
       (``python -m drylad.ratios``, README, gm/ID tables) the tail needs 1.44 times its
       tt current at ss_85c and 0.65 times at ff_m40c for the same centre frequency,
       with rppd (+11%) and cmim (+10%) of the corner included. The filter total and the
       38 uA sizing case are not built yet.
   * - R4
     - high
     - A 100 mV internal level gives -20 dBc HD3 per cell at ff_m40c.
     - Level set from the simulated one-cell HD3 at ff_m40c.
     - dist bench and the sizing check, not built yet.
   * - R5
     - high
     - The ripple band is wider than the worked example's passband, so the centre
       window is only -0.71% to +0.47%, and -0.56% to +0.31% over the phase span of
       the gm_fc_phase row.
     - Prototype chosen for the widest window over that phase span. ``make synth``
       picks elliptic 0.2437 dB, 45.312 dB, 51.875 kHz, with a window of -1.50% to
       +1.50% over the phase span. The sizing check against the error budget is not
       built yet.
     - tests/test_window.py (the worked example's window, the study's ripple at five
       phases, the phase model against the sections, the search in both orders).
   * - R6
     - medium
     - 530 kHz at ss_85c needs about 3 times the typical itune.
     - Sweep itune from 0.3 to 3.5 times, edge measures in may_fail.
     - The tables give g against tail current at five corners (g grows as the tail to
       the power 0.66 at tt between 0.5 and 1 uA). The tune bench and the sizing span
       check are not built yet.
   * - R7
     - high
     - The tuning search undoes faults that act on the shared Cu or cell.
     - The tail mirror fault is judged by the gm bench, which does not tune.
     - [[fault]] tail_mirror against gm_fc_g_prediction. The capacitor fault is not
       built yet.
   * - R8
     - medium
     - Proofs that compare a value with itself pass the factor-2 errors of R1 and R2.
     - Compare the cell's AC short-circuit g with the prediction, and read the ideal
       netlist back from its file.
     - tests/test_gm_bench.py (a doubled g reads as 100% error), and
       tests/faults/coupling_k_cu.patch against the read-back in tests/test_ideal.py.
       The symbolic proof (drylad.proof, tests/test_proof.py and every ``make synth``)
       compares the sections' transfer function with the ladder's in exact rationals,
       and tests/test_proof.py changes one coefficient by 1/1000 and by 2^-80 and swaps
       one sign, each of which must fail it.
   * - R9
     - medium
     - 1.3 pF on a z input leaves the regulating loop with 5 to 10 degrees of margin,
       and the CMFB loop has no common-mode load of its own.
     - The regulating loop is damped as in R12, with z loaded by 0.8 pF. The CMFB has
       Miller capacitors of 0.86 pF from each output to its output and a pair at w/l
       of 1/10 to lower its gm. Over the three corners the regulating loop keeps 62.7
       to 67.3 degrees on the schematic and 68.2 to 70.4 after extraction, and the CMFB
       loop 67.6 to 71.9 and 67.0 to 71.3.
     - loops bench rows gm_fc_pm_reg and gm_fc_pm_cmfb on the extracted cell, with the
       outputs held, lightly loaded (0.76 pF floating, 0.1 pF to ground) and heavily
       loaded (3.8 pF floating, 2 pF to ground).
   * - R10
     - medium
     - Rz g of 0.01 already adds 0.14 dB of ripple.
     - Rz g of 0.005 or less.
     - gm bench row gm_fc_rz_g. It is not met (see C1 and R14).
   * - C1
     - high
     - With the dominant-pole regulating loop of the first cell (0.6 pF on the cascode
       gates) the loop gain at 400 kHz was near 1, so Rz stayed near 1/gm of the
       cascode, and Rz g came to 0.39 to 0.48 over 300 to 530 kHz. The repaired loop
       of R12 brings it to 0.023 to 0.050 on the schematic and 0.026 to 0.055 after
       extraction, still above 0.005 (R14).
     - Rz is measured over 300 to 530 kHz, not at low frequency, and rz_g is the
       largest magnitude there, band edges included. Still open and listed in
       signoff/pending with its figure. The filter effect of the real Rz must be taken
       into the synthesis before the filter is sized.
     - gm bench row gm_fc_rz_g.
   * - C2
     - high
     - The filter output V3 carries no stated load. A next stage of 1 pF per side
       detunes the last resonator by about 6% and raises the ripple to about 1.2 dB.
     - State the load per side in the filter's port table, subtract it from the V3
       floating capacitor and apply it in every filter bench.
     - The specification states 0.2 pF per side (R24), the ideal netlists subtract it
       and hold it, and the README's port table gives it. tests/test_ideal.py. The filter
       benches are not built yet.
   * - C3
     - high
     - A stopband row read only at 310.7 and 515.0 kHz can land on a transmission
       zero and miss a prototype whose stopband is only 40 dB elsewhere.
     - The prototype search accepts only prototypes with at least 45 dB at and below
       310.7 kHz and at and above 515.0 kHz, and stopband_db is the least attenuation
       over both ranges.
     - The synthesis window and search (tests/test_window.py, a prototype with its
       zeros on the edges). The ac bench's stopband_db is part of the filter benches,
       which signoff/pending lists as not built (bpf400k:spec:*).
   * - C4
     - high
     - The block prototype's coupling puts up to 0.53 Cu per side on a z input (the X2
       cell), 1.06 pF at Cu = 2 pF and 1.46 pF at the 2.75 pF that the current budget
       alone allows. The gm and loops benches load the z inputs
       with 0.8 pF, and the loop Q grows with the z-node capacitance (R19). In schematic
       gm bench runs of the present cell with every 0.8 pF z load of benches/gm.sp set to
       1.5 pF (a scratch copy, ``signoff sim signoff/bpf400k.toml gm --schematic
       --corner C``) the loaded Q was 0.754, 0.729 and 0.759 at tt, ss_85c and ff_m40c,
       and the excess phase -0.086, -0.188 and -0.029 degree, so loop_q fails at every
       corner and the phase at ss_85c.
     - ``drylad size`` pads every z input to the largest coupling (0.53 Cu per side),
       predicts the loaded Q and the excess phase at that load from its cell model, sizes
       the cascode gate capacitor for a Q of 0.55 and centres the phase with Cf. The gm and
       loops benches load every z input with the padded value from
       build/size/gm_bench.inc (0.795 pF at the chosen Cu of 1.5 pF).
     - gm bench rows gm_fc_loop_q and gm_fc_phase at three corners with the padded load,
       and tests/test_size.py, which checks that every z load of benches/gm.sp is the
       sized one.
   * - R11
     - high
     - A 0.6 pF dominant-pole capacitor on each cascode gate made g at 400 kHz lag by
       5.5 degrees at tt, and 0.2 degree of common lag already gives 0.53 dB of ripple.
     - No dominant-pole capacitor. A phase-lead cmim Cf of 3.8 by 3.8 um (22.3 fF)
       from each input to the folding node that carries that input's signal with the
       same sign (xleadp from inp to zp, xleadn from inn to zn). The excess phase at
       400 kHz is -0.011, -0.061 and +0.013 degree at tt, ss_85c and ff_m40c on the
       schematic, and -0.001, -0.072 and +0.039 after extraction. Cf was set between
       the two views. In extracted runs with Cf of 4.0, 3.85, 3.75 and 3.80 um each step
       moved the phase by 0.005 to 0.027 degree, not in proportion to Cf, because the
       router's paths change too, so the phase must be rerun after any layout edit.
     - gm bench row gm_fc_phase at three corners, schematic and extracted. The
       tracking of the ideal netlist is not built yet.
   * - R12
     - high
     - Without a gate capacitor the regulating loop rings (Q of 8.8 on 1.3 pF).
     - The loop is damped by the ratio of the cascode's gm to the amplifier's. The
       cascode is short (12/0.45 um) so that its gm is high against its gate
       capacitance, the amplifier runs at 0.05 uA with w/l of 0.3/12, and 17.9 fF of
       cmim (3.4 by 3.4 um) sits on each gate. The layout adds 5.5 fF of wiring to each
       gate (sum of the gate net's capacitors in the netlist of ``signoff extract``), which
       the margin tolerates and the phase of R11 includes. Loaded Q is 0.54
       to 0.56 on the schematic and 0.50 to 0.52 after extraction, and the margin is
       given in R9. A larger gate capacitor buys margin at the cost of corner spread of
       the phase, about 0.006 degree of spread for each degree of margin at ff_m40c in
       schematic runs of the gm and loops benches with gate capacitors of 3.3 to 3.7 um.
     - gm bench row gm_fc_loop_q and loops bench row gm_fc_pm_reg, three corners.
       tests/test_gm_bench.py checks the Q figure against parallel RLC curves and
       tests/test_gm_phase.py against a simulated RLC z node.
   * - R13
     - medium
     - The z-path magnitude rises by 0.2 to 1.7% at 400 kHz with the z-node
       capacitance, so unequal z loads give unequal g.
     - Every z input is padded to the block's largest z-node capacitance. The gm bench
       loads each z input with 0.8 pF until the synthesis gives the value.
     - gm bench figure mag_err_pct (0.58 to 1.22% on the schematic, 0.69 to 1.43%
       after extraction). The padding and the filter's ripple at three corners are not
       built yet.
   * - R14
     - medium
     - Rz g of 0.005 was not reached inside the current budget.
     - None inside the budget. Rz at 400 kHz is mostly the inductance Cg / (gm_c
       gm_a) of the loop, and a Q of 0.7 or less on 0.8 pF ties it to
       w Cz / (Q^2 gm_c^2). Reaching 0.005 at tt needs about 2.8 times the cascode's
       gm, which its 1.6 uA cannot give in weak inversion. The row stays listed with
       its figure. ``drylad size`` gives the cascode branch all the current that the
       ss_85c budget leaves, and Cu falls with the phase window. Three sized cells were
       run on the schematic (|Z| g at ff_m40c to ss_85c):

       - Cu 2.0 pF with a 2.1 uA branch: 0.0117 to 0.0259;
       - Cu 1.75 pF with 2.2 uA: 0.0102 to 0.0265;
       - Cu 1.5 pF with 2.3 uA: 0.0076 to 0.0197.

       The last gives 0.0086 to 0.0218 after extraction. With Rz g falling as
       1 / gm_c^2, the 1.5 pF cell would need about twice its cascode gm at ss_85c, and
       the budget leaves no current for it.
     - gm bench row gm_fc_rz_g at three corners, on the schematic and after extraction.
   * - R15
     - high
     - The filter output V3 had no stated load.
     - 0.2 pF per side (R24), applied by every filter bench and taken from V3's capacitor.
     - Ideal netlists and the tolerant search. Filter benches, not built yet (C2).
   * - R16
     - high
     - A prototype whose transmission zeros fall on the stopband edges reads far more
       than 45 dB there.
     - stopband_db is the least attenuation over both stopband ranges.
     - Synthesis window and search. The ac bench is not built yet (C3).
   * - R17
     - medium
     - Cf on one input sees half the differential input, so its lead is w Cf / (2 g).
     - Cf is sized by w Cf / (2 g). At tt on the schematic the lead of the 22.3 fF Cf
       is 0.247 degree (phase with and without it) against 0.249 by the formula at g of
       6.435 uS. With Cf moved to the other folding node the lag roughly doubles
       (-0.51 degree at tt against -0.26 without Cf), which shows its sign. These
       three runs were the gm bench on copies of the schematic with Cf removed or
       moved.
     - gm bench row gm_fc_phase. ``drylad size`` sets Cf from the predicted lag at each
       corner's tuned tail with a lead of Cf / (2 Cu), and tests/test_cellmodel.py holds
       the model's phase against ngspice at tt.
   * - R18
     - high
     - The pair's lag and the lead of Cf scale as 1/g, so the phase only means
       something at the tail current that the filter runs at.
     - The gm bench bisects the tail current of a two-cell resonator (a cap_cmim of Cu
       less the cells' own capacitance floating on each output pair, the sized padding
       on every z input, the same Cf) to 400 kHz and measures the phase there. At the
       sizes of ``make size`` it tuned to 0.345, 0.483 and 0.230 uA at tt, ss_85c and
       ff_m40c on the schematic, against 0.348, 0.490 and 0.230 uA predicted.
     - gm bench figures itail_ua and fres_hz, and tests/test_gm_phase.py, which runs
       the deck on stand-in cells with a pole and a zero at 4 MHz and reads
       -5.7106 and +5.7106 degrees within 0.005 degree and the resonance within 0.1%.
   * - R19
     - medium
     - At 1.6 uA cascode branches and 0.1 uA amplifiers the loaded Q was above 0.7.
     - The amplifier stays at one 0.05 uA unit of vbp, and ``drylad size`` sizes the
       gate capacitor for a loaded Q of 0.55 at the real padded capacitance. The Q of 0.65
       first chosen left the regulating loop 55.5 to 62.3 degrees of margin.
     - gm bench row gm_fc_loop_q (0.528, 0.506 and 0.539 on the schematic at tt, ss_85c
       and ff_m40c), loops bench row gm_fc_pm_reg (62.7 to 68.8 degrees), and
       tests/test_cellmodel.py (the model's Q against ngspice within 20%).
   * - R20
     - high
     - A resonator with unpadded z nodes tunes the filter 0.4 to 0.6% high.
     - The gm bench's resonator has the sized padding on every z input and the same Cf.
     - The ac bench's resonator frequency against f0 is not built yet.
   * - R21
     - high
     - The row gm_fc_phase read the short-circuit g alone. The cell's real differential
       output admittance at 400 kHz is negative (-2.15e-8 S at tt on the Cu 1.5 pF cell),
       about 0.33 degree of further lag that a floating Cu turns into Q enhancement.
     - gm_fc_phase reads the integrator phase from the tuning resonator's real admittance,
       (Re(Y) - Re(Ydc)) / (2 g) with Ydc the two DC paths from the deck's own element
       values, and gm_fc_phase_agreement holds it within 0.02 degree of phi_g + Re(Yout) / g.
       The cell model predicts Re(Yout) and the sizing centres Cf on the sum.
     - gm bench rows gm_fc_phase and gm_fc_phase_agreement (0.003, 0.002 and 0.005 degree
       after extraction at tt, ss_85c and ff_m40c). tests/test_gm_phase.py runs the
       bench on a stand-in with 10 Mohm per output, which reads 0.54278 and 0.54277 degree
       against 0.54279 by hand. tests/test_gm_bench.py holds the formula, a case just past
       the agreement limit on each side and the DC path taken off with the wrong sign.
       tests/test_cellmodel.py holds the model's Re(Yout) within 10% and its integrator
       phase within 0.02 degree of ngspice at tt.
   * - R22
     - high
     - The gm bench padded z with ideal capacitors while the filter pads with cmim, which
       moves with the cap corner.
     - The gm and loops benches pad every z input with a cap_cmim of the side that
       ``drylad size`` writes (cz_side), and the cell model takes the padding from the
       corner's cmim.
     - tests/test_gmfc.py and tests/test_size.py, every z load of both benches is that
       cmim. In ``signoff sim signoff/bpf400k.toml gm --schematic`` on the cell with the
       3.46 um Cf and the 4/20 um tail the model's integrator phase (-0.097, -0.145 and
       -0.065 degree) met the bench's resonator figure (-0.096, -0.139 and -0.069) within
       0.006 degree, and the bench's two figures agreed within 0.005.
   * - R23
     - high
     - The input coupling into X2 places the transmission zeros, and 0.25 fF more per side
       costs about 0.6 dB of stopband.
     - ``drylad synth`` holds the prototype under tolerance: each coupling pair at plus and
       minus (1% + 0.1 fF), the load at plus and minus 10% and the cmim at plus and minus
       10% with the tuning following it, over the phase span and the z input of each
       corner. The first prototype reads 43.46 dB there and is refused. The chosen one
       (0.1063 dB, 47.031 dB, 44.5312 kHz) keeps 45.08 dB, set most by the input pair into
       X2 (2.66 fF per side at Cu 1 pF), in the run of ``make synth``. The router keeps inp
       and inn off both z nets. The extracted-netlist coupling rule is not built yet.
     - tests/test_margins.py (each limit just inside and just past, the corners in both
       orders, the first prototype refused, the perturbed block against ngspice within
       0.05 dB at the stopband edges), tests/test_spec.py for malformed tolerances.
   * - R24
     - high
     - The stated 0.5 pF output load does not follow the cmim corner.
     - 0.2 pF per side in the specification and the ideal netlists, and the tolerant
       search moves it by plus and minus 10% against the cmim.
     - tests/test_margins.py and the margin report of ``make synth``. The filter benches
       and the 40-sample yield row are not built yet.
   * - R25
     - medium
     - At DC each resonator is a loop of two cells, and 100 Mohm alone across Cu adds lead.
     - The gm bench's resonator has 100 Mohm in series with 1 MH across each Cu, whose
       real admittance at 400 kHz (1.6e-17 S per path) the post script takes off. The
       tuning search starts from the sizing's predicted tail and takes secant steps to
       0.1%, ten at most. The bench prints its operating points and how many needed
       stepping.
     - gm bench op_count and ops_stepped. In ``signoff sim signoff/bpf400k.toml gm`` on the
       extracted cell all five operating points stepped gmin or sources at every corner, and
       the search took two steps.
   * - R26
     - high
     - The cells' z inputs carry their own impedance, which lowers the stopband by up to
       0.7 dB at ss_85c.
     - The sizing predicts each corner's z input of the laid-out cell at 400 kHz and fits
       R in parallel with L (R g 0.0416, 0.0537 and 0.0296 with omega0 L g 0.0055, 0.0083
       and 0.0033 at tt, ss_85c and ff_m40c). The tolerant search and the draw put it in
       every z input beside the padding. The worst stopband of the chosen prototype falls
       at the ss_85c z input.
     - tests/test_margins.py (the fit against a hand value, the padding of every z input,
       ngspice on the block with the z inputs in place); the ac bench is not built yet.
   * - R27
     - high
     - The sizing predicted 0.51% of g per cell from a mirror pair's spread, against 0.32%
       in an 80-cell mismatch run, and the tables stopped at 10 um.
     - The cells share one itune diode, so a tail's spread is one device's and a cell's g
       follows the mean of its two tails. With the kit's rppd mismatch (R3 model, smm_rsh
       and smm_w) the prediction for the 8/10 um tail was 0.357% per cell, against 0.375%
       and 0.353% in two 80-cell runs (seeds 11 and 12) and 0.360% in 400 cells (seed 13)
       of ``python -m drylad.spread``. Each cell runs with mismatch on and its bias lines
       held at the voltages of one shared gmbias. The 4/20 um tail is predicted at 0.212%,
       and 80 cells (seed 11) gave 0.228%, 400 cells (seed 13) 0.218%. The pair's own
       mismatch is left out, because it moves g only in second order.
     - tests/test_spread.py (80 cells within 15% of the prediction, the rppd term against
       a hand value); the 40-sample yield row is not built yet.
   * - R29
     - high
     - A draw at one phase with nominal capacitors hides the corners, where the errors
       between resonators set the ripple.
     - The draw runs 400 fixed-seed samples at each corner with its cmim ratio, predicted
       integrator phase and z input, each cell's g spread by the sizing's sigma between
       cells (0.212% with the 4/20 um tail, R27) and the tuning resonator's two cells as a
       common error. A sample passes when it holds the ripple and the stopband. The search
       prefers the best worst-corner share, then the wider centre window under tolerance,
       and ``drylad size`` stops below 95%. The chosen prototype gave 100% at all three
       corners in the run of ``make size`` (99.75%, 99.0% and 98.75% at 0.355% with the
       8/10 um tail).
     - tests/test_margins.py (the draw repeats, tracks the corner without spread and falls
       as the spread grows), tests/test_size.py (the stop below 95% naming the corner in
       every order, the spread against a hand calculation). The 40-sample yield row is not
       built yet.
   * - S1
     - medium
     - The tables kept only the magnitude of every capacitance but cgg, cgs, cgd and
       cdd, while PSP gives cds below zero in saturation. The cell model's drain rows
       then took dQd/dVs with the wrong sign, 0.017 degree of the phase error at tt.
     - Every capacitance of the tables keeps the model's sign (drylad/gmid.py).
     - tests/test_cellmodel.py, cds of the pair, sink and cascode against ngspice.
   * - S2
     - low
     - The tables sweep one finger, and the kit's NMOS overlap capacitance per width falls
       with the number of fingers (0.388 fF/um at ng 1, 0.271 at ng 20). The model's
       overlap capacitance of the sinks and NMOS cascodes comes out 30 to 43% high.
     - ``make tables`` also runs one tt deck of every device at 1 to 48 fingers and keeps
       the ratio of cgsol, cgdol, cjs and cjd per width to one finger's
       (build/gmid/fingers.json). The cell model scales the four by that ratio at each
       device's finger count. The model's excess phase at tt then agrees with ngspice
       within 0.001 degree, against 0.031 degree before S1 and S2.
     - tests/test_cellmodel.py, the four capacitances of the pair, sink and NMOS cascode
       against ngspice within 5%, and the phase within 0.03 degree.
   * - S3
     - medium
     - The tail mirror's spread moves each resonator's centre. Within the tables' 10 um
       of length the best tail (14/10 um at Cu 1.5 pF) gives 0.36% at one sigma, against its share of
       half the narrower side of the centre window at three sigma, 0.25%.
     - The tables reach 15, 20 and 30 um, and the look-up holds ids and gm within 1.4% of
       ngspice operating points at 12.5, 25 and 30 um. The spread between cells is one
       tail device against the shared itune diode, with the degeneration resistor beside
       it (R27). The tail grows to 4/20 um at gm/ID 6.7, 0.212% of g per cell and 0.150%
       of a resonator's centre, against a share of 0.152% of the tolerant prototype's
       window.
     - tests/test_size.py (the share, now a plain test), tests/test_gmid.py at the new
       lengths, tests/test_spread.py. The ripple yield row is not built yet.
   * - S4
     - high
     - The schematic runs the kit's devices with pre_layout=1, whose overlap length holds
       an allowance for wiring. The layout ratios of ``make tables`` put the PMOS overlap at
       about 3.2 times that of pre_layout=0, the NMOS overlap at 1.7 times, and the PMOS
       intrinsic charges 12% up at 1 um. The extracted devices run with pre_layout=0 next
       to their real wiring. With Cf centred on the schematic alone (Cu 1.75 pF),
       ``signoff sim signoff/bpf400k.toml gm --corner C`` put the extracted cell 0.030 to
       0.060 degree ahead of it, and ff_m40c read +0.075 degree against the +0.05 limit.
     - ``make tables`` keeps the ratio of every capacitance at pre_layout=0 to the table's,
       and the cell model also predicts the laid-out cell. Cf is centred on the phases of
       both at every corner, and Cu is accepted only when both fit the window with 0.01
       degree to spare. This moved Cu from 1.75 to 1.5 pF. The laid-out prediction leaves
       out the wiring, which adds lag. In the layout at 1.5 pF the wiring took back about
       what the overlaps gave, and the extracted phases are -0.051, -0.091 and -0.032
       degree at tt, ss_85c and ff_m40c against -0.054, -0.086 and -0.040 on the
       schematic.
     - gm bench row gm_fc_phase on the schematic and after extraction, at three corners.
   * - S5
     - high
     - The layout split each tail into twice its finger count of units, so a tail of 9
       fingers of 2 um was drawn as 18 fingers of 1 um. LVS compares total widths and
       passed. In the CI sign-off run of commit 1586350, at the narrower fingers the
       extracted tails drew 6% more current than the 2 um bias replica (0.9% more supply
       current), and g came out 4.8% above the prediction.
     - The layout script splits a device only into units of whole fingers, and it stops
       when the fingers do not divide into the units. The tail splits by its finger count.
     - tests/test_layout_units.py, and the gm bench row gm_fc_g_prediction after extraction.
   * - S6
     - high
     - The laid-out prediction left the wiring out. With the integrator phase it read about
       0.14 degree ahead of the schematic at Cu 1.5 pF, while the extracted gm bench sat
       within 0.03 degree of the schematic, so no Cu held the six phases in the window.
     - ``make wiring`` keeps the routing capacitance of ``signoff extract`` in
       cells/gm_fc.wiring.toml, which the laid-out prediction adds. Cf is centred on the
       laid-out cell, with 0.02 degree of guard, and the sizing repeats until the layout's
       wiring and the sizes stop moving. The schematic, with the kit's pre-layout overlaps,
       is printed and reads -0.145 degree at ss_85c (drylad:miss:schematic_phase).
     - tests/test_wiring.py extracts the drawn layout and compares it with the committed
       file. ``signoff sim signoff/bpf400k.toml gm`` on the extracted cell with the 3.46
       um Cf and the 4/20 um tail read -0.027, -0.079 and +0.010 degree at tt, ss_85c and
       ff_m40c against -0.018, -0.079 and +0.027 predicted.
   * - S7
     - high
     - With KLU the extracted Cu 1 pF cell's resonator at ff_m40c jumped by up to 5% in
       frequency between tail currents 0.7% apart, so the tuning search could not settle,
       and a tighter reltol only moved the answer or fell back to a transient operating
       point.
     - The gm and loops benches use ngspice's own sparse solver. The deck of the extracted
       gm bench at ff_m40c, rerun by ngspice alone over six tail currents with each solver,
       gave 385.7 to 418.2 kHz out of order with KLU and a smooth 385.7 to 397.6 kHz over
       0.140 to 0.145 uA without it, in 87 s.
     - The extracted gm bench at ff_m40c, which then tuned in two steps.
   * - S8
     - medium
     - At Cu 1 pF the extracted loops bench read 58.3 degrees of CMFB margin at ff_m40c
       with the heavy 2 pF common-mode load and the 24 um compensation cmim.
     - Open. A 28 um cmim gave 63.7 to 67.8 degrees after extraction, with every gm bench
       row but gm_fc_rz_g met, but it raised the cell's own differential capacitance to
       0.63 pF of the 1 pF Cu, which leaves the resonator 0.37 pF of cmim and the filter's
       V nodes, Cu (1 - sum abs(k)), too little. The neutralised Cu 2 pF cell of S12
       keeps the 24 um cmim and reads 67.3 to 71.8 degrees after extraction in the signoff
       run of 2026-12-24, so the row is met.
     - loops bench row gm_fc_pm_cmfb.
   * - S9
     - high
     - A copy of specs/bpf400k.toml with every frequency scaled to another centre stopped
       ``drylad synth`` with no prototype, because the search's bandwidth grid and steps
       were in hertz, and the sizing and the cell model fixed 400 kHz and the 300 to 530
       kHz tuning span in code.
     - The specification carries ``tuning.span_hz``; the coarse grid and the pattern
       search are relative to the specification's bandwidth, and the centre, the stopband
       edges and the span reach the sizing and the cell model from the specification.
     - tests/test_rerun.py: the whole synthesis of bpf400k scaled to 100 kHz chose 0.1063
       dB, 47.031 dB and 0.111328 of the centre, as bpf400k does, and the sizing at 100,
       200 and 400 kHz is printed against the centre. ``make synth`` and ``make size`` for
       bpf400k gave the same synthesis output and the same committed sizes and figures,
       byte for byte, as before the change.
   * - S10
     - high
     - At a higher centre the sizing takes a smaller Cu, and the input coupling into X2,
       2 abs(k) Cu per side, fell below the kit's smallest legal cmim (MIM.a 1.14 um and
       MIM.f 1.30 um2, 2.15 fF at tt): 1.84 fF at 1 MHz in the review run.
     - ``drylad size`` stops when the smallest coupling capacitor is below the kit's
       smallest cmim, naming both.
     - tests/test_size.py (just past in both orders, no coupling, the rule values read
       from the kit's DRC deck, the least cmim by hand from the kit's cmim model) and
       tests/test_rerun.py, where bpf400k scaled to 700 kHz is refused at 0.53 fF.
   * - S11
     - medium
     - The z input's series R grows about as f squared (244, 385 and 613 ohm at 310.7, 400
       and 515 kHz at tt in the review run), and the block held it only as R || L fitted
       at the centre.
     - Each Cu of the sizing's search is also held on the laid-out cell's R g at both
       stopband edges and every corner, against the factor on the corner's fitted z input
       with which the block still holds both rows at nominal capacitors, and the search
       steps down when it misses. The fit's real part at the edges is checked by hand and
       the cell model's against ngspice at the edges of bpf400k (within 6%).
     - tests/test_size.py and tests/test_margins.py (the limit just past, its two ends,
       the search stepping down past a miss). No scaled specification tried reached this
       refusal first: the phase spread or the smallest coupling stopped it before.
   * - S12
     - high
     - The first bpf400k schematic read 0.60 to 0.86 dB of ripple at the three corners,
       against 0.26 dB with ideal cells. Each regulating gate is held only by its 0.05 uA
       amplifier, so the output reaches it through the cascode's gate-drain capacitance and
       zp follows the output as j omega tau with tau = 9.45 ns at tt. In a V cell that is
       part of the integrator phase, but in an X cell the z voltage also drives the coupling
       capacitors back into the nodes they come from, a path of omega^2 tau Ck that no ideal
       model held (0.5% of g per 211 fF).
     - A cmim from each regulating gate to the other output (xneutp gp to outn, xneutn gn
       to outp), bisected by ``drylad size`` until the cell model's zp stops following the
       output at the centre, and Cf centred again with it. A six-port admittance of the cell
       measured in ngspice and put into a nodal model of the block reproduced the transistor
       ripple within 0.001 dB, and zeroing the output-to-z term alone took it to 0.21 dB.
       The neutralised cell's phase spread over the corners is smaller, so the sizing now
       takes Cu 2 pF.
     - ``signoff sim signoff/bpf400k.toml ac`` and the ac rows of the signoff run;
       tests/test_cellmodel.py holds the model's z following against ngspice.
   * - R32
     - high
     - A clean-clone CI run took about 12 minutes to build, 8 min 25 s of serial pytest and
       most of its 36 minutes in the 120 Monte Carlo samples of the ac bench, each a tuning
       search of 241-point sweeps and a 3,302-point final sweep. On a quiet machine one
       sample took 41 to 45 s of CPU, of which about 7 s went to each of its four operating
       points (two reorders of 12,379 equations and 57 to 172 Newton steps) and about 11 s
       to its AC points. The tune, distortion and noise benches and the extracted filter
       cannot fit beside it.
     - Each tuning step reads the resonator alone at three points and takes its frequency
       from B = a f - b / f. The filter alone is swept at 50 points a decade from 10 kHz to
       20 MHz and at 1000 a decade over one octave either side of 400 kHz, on the points of
       the old dense sweep, and the supply current comes from that sweep's operating point
       (keepopinfo). Nodesets at the tt operating point of every cell net cut the Newton
       steps to 13 to 53, and reltol 1e-4 (S13) keeps the result independent of them. A
       sample now takes about 13 s of CPU. pytest runs on four workers and the synthesis
       scores its prototypes on four processes, and ``make test`` prints each stage's
       wall time.
     - tests/test_ac_sweep.py runs the old dense deck (tests/cases/ac_dense.sp) and the
       bench at the nominal sample of each corner on the extracted cells and holds f0 and
       fres within 10 Hz, ripple within 0.002 dB, stopband within 0.02 dB and the same
       pass or fail. ``make cost`` (benches/cost.py) reruns one Monte Carlo sample of each
       corner on one thread and prints its CPU time and AC points. The README's Budgets
       section gives the figures and the run of all 120 samples against the old deck.
   * - S13
     - high
     - Two solver settings that speed the operating point gave wrong figures. KLU solved
       the extracted filter's operating point about six times faster, but on the schematic
       at tt every operating point fell through gmin and source stepping to a transient
       operating point and the search read the resonator between 359 and 439 kHz out of
       order, as S7 found on the gm bench. With nodesets near the solution and ngspice's
       reltol of 1e-3, Newton stopped within a millivolt on the cascode gates, and f0 of
       tt Monte Carlo samples moved by up to 0.1% (ripple 0.048 dB) with the start point,
       because the filter's resonators have no DC path but the cells.
     - The ac bench keeps ngspice's own solver and sets reltol 1e-4, at which two sets of
       nodesets gave the same f0 within 0.5 Hz on the sample that had moved by 380 Hz.
     - The rerun of all 120 Monte Carlo samples of the clean-clone CI run of 2026-12-24
       with the bench against their dense-deck figures (README, Budgets).
   * - S14
     - low
     - The README called ``signoff/pending`` complete; the missed output noise stretch row
       was not on it.
     - README opening and Open items name both stretch rows and narrow the list to binding
       rows.
     - No test; no noise bench yet.
