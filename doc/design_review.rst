Design review
=============

The plan was reviewed twice before and during the first cell's design. Each finding
below is kept as a row with its severity, the fix that the design carries, and the test
or run that covers it. A row whose test belongs to a part that is not built yet names
that part and says so. Figures quoted here come from
``signoff sim signoff/bpf400k.toml gm|loops --schematic --corner CORNER`` on the
hand-sized gm_fc (cells/gm_fc.sizes.toml at the commit that adds this table).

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
       input, gm/(2 + n gm R), about 9.9 uS at 1 uA per tail in the schematic run.
     - gm bench row gm_fc_g_prediction (within 10% at tt, ss_85c and ff_m40c), the hand
       check in tests/test_gm_bench.py. The resonator unit test belongs to the
       synthesis and is not built yet.
   * - R2
     - high
     - Coupling capacitors into z inputs written as k Cu per side, or subtracted whole
       from Cu, give 23 to 36 dB of ripple.
     - 2 abs(k) Cu per side, Cu (1 - sum abs(k)) floating on V nodes, error above 0.8.
     - Read-back proof and the two-node case of the synthesis, not built yet.
   * - R3
     - high
     - Scaling every branch with itune takes ss_85c above 40 uA.
     - Only the tails follow itune, the rest runs from ibias. gm_fc draws 4.0 uA at tt.
     - gm bench row gm_fc_current_prediction for the cell. The filter total and the
       38 uA sizing case are not built yet.
   * - R4
     - high
     - A 100 mV internal level gives -20 dBc HD3 per cell at ff_m40c.
     - Level set from the simulated one-cell HD3 at ff_m40c.
     - dist bench and the sizing check, not built yet.
   * - R5
     - high
     - The ripple band is wider than the worked example's passband, so the centre
       window is only -0.71% to +0.46%.
     - Prototype chosen for margin, window printed, sizing fails when the budget does
       not fit.
     - Synthesis window report, not built yet.
   * - R6
     - medium
     - 530 kHz at ss_85c needs about 3 times the typical itune.
     - Sweep itune from 0.3 to 3.5 times, edge measures in may_fail.
     - tune bench and sizing span check, not built yet.
   * - R7
     - high
     - The tuning search undoes faults that act on the shared Cu or cell.
     - The tail mirror fault is judged by the gm bench, which does not tune.
     - [[fault]] tail_mirror against gm_fc_current_prediction. The capacitor fault is
       not built yet.
   * - R8
     - medium
     - Proofs that compare a value with itself pass the factor-2 errors of R1 and R2.
     - Compare the cell's AC short-circuit g with the prediction, and read the ideal
       netlist back from its file.
     - tests/test_gm_bench.py (a doubled g reads as 100% error). The read-back patch
       is not built yet.
   * - R9
     - medium
     - 1.3 pF on a z input leaves the regulating loop with 5 to 10 degrees of margin,
       and the CMFB loop has no common-mode load of its own.
     - Dominant pole at the regulating amplifier output (0.6 pF cmim on gp and gn),
       Miller capacitors of 0.86 pF from each output to the CMFB output, and a CMFB
       pair at w/l of 1/10 to lower its gm. Schematic runs give 74 to 77 degrees for
       the regulating loop and 63 to 67 degrees for the CMFB loop over the three
       corners.
     - loops bench rows gm_fc_pm_reg and gm_fc_pm_cmfb on the extracted cell, with the
       outputs held, lightly loaded (0.76 pF floating, 0.1 pF to ground) and heavily
       loaded (3.8 pF floating, 2 pF to ground).
   * - R10
     - medium
     - Rz g of 0.01 already adds 0.14 dB of ripple.
     - Rz g of 0.005 or less.
     - gm bench row gm_fc_rz_g. It is not met (see C1).
   * - C1
     - high
     - With a dominant-pole regulating loop of 60 degrees or more, the loop gain at
       400 kHz is near 1, so Rz stays near 1/gm of the cascode. The schematic run gives
       zin of 39 kohm at 400 kHz (232 ohm at 1 kHz) and Rz g of 0.39 to 0.48 over
       300 to 530 kHz at the three corners. Rz g of 0.005 needs 0.53 kohm, a
       cascode gm times loop gain of about 1.9 mS at 400 kHz, out of reach at these
       currents.
     - Rz is measured over 300 to 530 kHz, not at low frequency, and rz_g is the
       largest value there. Still open and listed in signoff/pending. The filter
       effect of the real Rz must be taken into the synthesis (or the row reconsidered
       by the specification's owner) before the filter is sized.
     - gm bench row gm_fc_rz_g.
   * - C2
     - high
     - The filter output V3 carries no stated load. A next stage of 1 pF per side
       detunes the last resonator by about 6% and raises the ripple to about 1.2 dB.
     - State the load per side in the filter's port table, subtract it from the V3
       floating capacitor and apply it in every filter bench.
     - Filter benches, not built yet. Listed in signoff/pending.
   * - C3
     - high
     - A stopband row read only at 310.7 and 515.0 kHz can land on a transmission
       zero and miss a prototype whose stopband is only 40 dB elsewhere.
     - The prototype search accepts only prototypes with at least 45 dB at and below
       310.7 kHz and at and above 515.0 kHz, and stopband_db is the least attenuation
       over both ranges.
     - Synthesis search and the ac bench, not built yet. Listed in signoff/pending.
