.. ---------------------------------------------------------------------------
.. design_review.rst  plan review findings and their coverage
.. ---------------------------------------------------------------------------

=========================
LIZFA plan review
=========================

1. Findings
===========

The plan was reviewed before any circuit was drawn. Every finding below was
accepted and its fix is part of the design. The table gives the failing case,
its severity, the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Six alternately wired cells sum to a fold between 0 and twice the cell
       current, so the folds never change sign. A cell built from an input
       pair and a reference pair loses the input term.
     - blocking
     - Each cell pairs vinp with refp and vinn with refn, drains crossed. One
       fully steered centring unit a block.
     - core_dc prints each fold's worst crossing error against the threshold
       table at every corner.
   * - R2
     - A current-source TDP tail holds the pair current constant, so the
       drain loads see almost no fold.
     - blocking
     - res_high_po tail RT and drain loads RD, fold gain RD/RT.
     - core_dc prints each TDP output's slope and offset at its crossings.
   * - R3
     - Folds of 28 to 80 mV at the TDP gates give 1 to 8 mV per LSB, so TDP,
       tail and common-mode offsets move crossings by 0.5 LSB sigma.
     - blocking
     - Planned as four fold amplifiers; built instead as the averaged
       preamplifier array ahead of the folding blocks, which raises each fold
       to 138 to 185 mV a gate (core_dc, P4).
     - core_dc at tt with 10 samples, TDP slope and offset.
   * - R4
     - The calibration short ties two ring taps that the followers still
       drive, so the search trims in the held input.
     - blocking
     - Series switches open during cal, shunt switches tie both comparator
       inputs to the comparator's own common-mode node.
     - adc and adc_ripple hold x = 8 (fine comparator 4 at full swing) during
       cal. comparator_trim applies 100 mV across the outer inputs during the
       search.
   * - R5
     - A binary search ends at the bottom of a step, and the step scales with
       the PMOS overdrive over corners.
     - blocking
     - Half-unit trial capacitor during cal, current-limited StrongARM tail
       from the constant-gm bias.
     - comparator_trim prints trim_step_mv at each corner. tests/test_logic.py
       runs a 0.95-step offset that must end within half a step.
   * - R6
     - Coarse and sync followers on 1.45 V nodes put four comparators near
       0.80 V, outside the fine comparators' window.
     - major
     - Every comparator input within 50 mV of the others.
     - adc prints each comparator's input common mode before reset release
       and their spread (cm_spread_mv).
   * - R7
     - The fine path lags the coarse path by 1.5 to 2.3 ns at slow.
     - major
     - Comparator clocks skewed to match the paths (see S1).
     - Group delays measured at tt (ring taps 5.27 ns, coarse followers
       0.34 ns, sync followers 5.30 ns). clkbuf skews the clocks (S1, F4);
       make ramp runs at slow outside CI; the model's use of the delays is
       open (model_benches in signoff/pending).
   * - R8
     - FB2 alone carries the sync followers, so supply ripple reaches FB0 and
       FB2 differently and the TDP passes the difference.
     - blocking
     - Equal follower loads on all four fold outputs.
     - core_psrr runs the top level with the sync followers on FB2 and dummy
       followers on FB0, FB1 and FB3.
   * - R9
     - Clock-by-clock trim searches and a 1,300-device converter exceed the
       CI time.
     - major
     - Short bisections, CPU budgeted as runs times circuit time times speed.
     - CPU times of one comparator_trim sample and one adc_ripple run at slow
       in doc/design_notes.rst.
   * - R10
     - Beyond the range the fold continues, so a deep droop reads as
       mid-range.
     - major
     - Range comparators at x = -2 and 66 force 0 and 63.
     - adc and adc_ripple apply x = -6, 70 and 78 after the staircase.

2. Second reading
=================

A second reading of the plan and the specification gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The delayed clock went to the coarse, range and sync comparators,
       which sample earlier in the signal's history already, so the skew
       doubled instead of cancelling.
     - major
     - The order is coarse and range first, then sync and fine. The
       measured lags are 4.9 ns for both sync and fine. clkbuf now delays
       clks and clkf by the sync and fine path lags (F4).
     - adc and adc_ripple run the staggered clocks in CI; make ramp (2 LSB/ns
       through the coarse thresholds at slow) and path_ac outside CI, as no
       row uses them.
   * - S2
     - At 100 C neighbouring fold1 cells overlap, which raises the effective
       cell mismatch and can push crossing gaps outside 0.5 to 1.5 LSB.
     - major
     - To be decided from core_dc at the fast corner with mismatch.
     - core_dc at fast with 10 samples.
   * - S3
     - The trim code was undefined between logic and comparator, and nominal
       devices round every search to zero, so a sign or bus error passes.
     - major
     - The trim code is two's complement, t = -16 trim4 + 8 trim3 + 4 trim2
       + 2 trim1 + trim0, and a larger t makes a 1 more likely.
     - tests/test_logic.py runs fourteen unequal offsets of both signs. The
       transistor run with known comparator offsets is open (pending).
   * - S4
     - Comparator outputs had no capture contract, so fine and coarse bits of
       two samples could mix.
     - major
     - The logic captures every comparator on the next rising clock edge, a
       whole period after the coarse decision. The earliest and latest
       output changes are to be given in the datasheet (pending) for the
       flow's input delays.
     - adc and adc_ripple. The flow's input delays are open with the flow
       (pending).

3. Review of the first cut
==========================

The first cut of the whole converter was measured at review. The following
table gives the findings, their fixes and what covers each now. Rows marked
open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At the default reltol a comparator decision scatters by about 25 mV,
       so 4 of 23 levels read one code off at tt.
     - blocking
     - reltol = 1e-4 in every deck with comparators (adc_control.inc, the
       trim bench, core_dc, core_psrr).
     - adc and adc_ripple in CI; one run of each converter deck with a
       20 ps step limit at every corner, in doc/design_notes.rst.
   * - F2
     - Every mismatch sample misses the crossing spacing, with gaps of 0.04
       to 4.6 LSB, because the fold1 pairs see half of (vd - vr).
     - blocking
     - Averaged preamplifier array ahead of fold1 cells of single pairs.
     - core_dc, ten samples at every corner on the extracted core in CI
       (0.74 to 1.28 LSB over the 30 samples).
   * - F3
     - At fast the weak-inversion folds collapse (19 of 23 levels wrong with
       ripple, 24.3 dB rejection).
     - blocking
     - Folds set by the array gain, full end cells.
     - core_dc, core_psrr and adc_ripple at fast in CI (gaps 0.94 to
       1.03 LSB without mismatch, 0 of 23 levels wrong with ripple).
   * - F4
     - The fine path lags by 4.8 to 6.1 ns with poles at 28 to 36 MHz, while
       all comparators sample on one edge.
     - blocking
     - Fine-path poles raised, clkc, clks and clkf staggered by the path
       delays.
     - path_ac at every corner by signoff sim, outside CI as no row uses it;
       clkbuf delays within 0.31 ns of the path lags (doc/design_notes.rst);
       make ramp. model_sndr is open.
   * - F5
     - The core benches swept x with DC sweeps, which time out under
       signoff's compatibility mode.
     - major
     - Crossings from a 100 us input ramp, rejection by AC at all 64
       crossings with noopiter.
     - core_dc and core_psrr at every corner and sample in CI, CPU time in
       doc/design_notes.rst.
   * - F6
     - Followers, preamp tails and the comparator tail were m copies that
       share one mismatch draw.
     - major
     - One device of several fingers (nf) in each place.
     - core_dc and comparator_trim samples in CI.
   * - F7
     - interp tied its resistor bodies to global ground.
     - major
     - interp has its own vssa pin.
     - LVS of the drawn core in signoff/core.toml.
   * - F8
     - The test command failed on a fresh clone without pytest.
     - major
     - make test and make adc install requirements.txt first.
     - make test in a fresh clone with an empty HOME, in
       doc/design_notes.rst.
   * - F9
     - CI took 70 of its 120 minutes with the core benches at their limit.
     - major
     - F5 and a CPU budget for each bench.
     - CPU time of each bench and of each CI run in doc/design_notes.rst.
   * - F10
     - 4 of 90 trim samples end above 3 mV, from numerical scatter of the
       decisions at slow and fast.
     - major
     - 20 ps step limit in the trim search's transients at every corner,
       since a tt search also ended two codes off without it.
     - comparator_trim, 30 samples at every corner in CI. Offset-binary
       trim steering, the binary trim cells and the mixed votes are in
       doc/design_notes.rst. Every local step at fast is under 5 mV (at
       most 4.79 mV without mismatch).

4. Review of the revised plan
=============================

The revised plan (averaged array, fold1 of single pairs, bandwidth budget
and staggered clocks) was reviewed and checked by rough builds that were not
kept. The following table gives what covers each fix in the built design.
Rows still open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Four 13 um2 lvt devices give 3.0 mV per array cell, not 2.1 mV.
     - blocking
     - Averaging of 3 or more, budgeted from 3.0 mV.
     - make sensitivity at tt and slow (0.022 and 0.024 LSB against
       0.02); core_dc samples in CI.
   * - P2
     - fold1 loads carrying 3.5 units move every zero by 28 d LSB.
     - blocking
     - PMOS sources carry the DC, loads one to two units.
     - make sensitivity (loads 0.011 LSB, tails and sources 0.041 and
       0.045 LSB); core_dc samples in CI.
   * - P3
     - A gain of 4 and a 300 MHz pole cannot both hold in an array cell.
     - blocking
     - Pole targets from the SNDR row.
     - path_ac by signoff sim, outside CI (in no row). model_sndr is open.
   * - P4
     - 40 um TDP pairs load the fold node to 96 MHz and 73 mV a gate.
     - major
     - TDP pairs of about 10 um by 1 um.
     - path_ac by signoff sim, outside CI (in no row); fold amplitude 138 to
       185 mV a gate in core_dc.
   * - P5
     - The plan's CPU figures exceed 30 minutes of CI on 8 cores.
     - minor
     - Short bisections, faults on short benches, sweeps as make targets.
     - CI time in doc/design_notes.rst.
   * - P6
     - A bias mirror in each fold1 block shifts the fold common modes.
     - blocking
     - One shared pbias for every block's PMOS sources.
     - make sensitivity (0.015 and 0.017 LSB against 0.03); core_dc
       samples in CI.
   * - P7
     - The array's end cells lose their crossings.
     - major
     - Dummy cells or a termination at both ends.
     - core_dc nominal at every corner, gaps at both range ends.
   * - P8
     - The post-TDP amplifier holds the fine path at 57 MHz at slow.
     - major
     - Fold nodes at 90 MHz, stages after the TDP at 150 MHz or more.
     - path_ac at slow by signoff sim, outside CI (in no row). At slow the
       fold node reaches 97.5 MHz, the TDP drains 161 MHz and the amplifier
       outputs 182 MHz.
   * - P9
     - The half-period encoder path misses setup by 1.77 ns at slow.
     - major
     - A whole period for the encoder, latency of four clocks.
     - Capture on the rising edge, latency of four clocks, in the logic
       tests. Flow slack is open.
   * - P10
     - The post-TDP amplifier's output common mode sits 70 to 140 mV below
       the sync comparator's.
     - major
     - res_high_po tail in the post-TDP amplifier.
     - adc and adc_ripple print every comparator's input common mode
       (spread 35 mV at tt, 37 mV at fast).
   * - P11
     - Only 18.6 mV per LSB at the fine comparator inputs at fast.
     - minor
     - At least 25 mV per LSB, fast sets the TDP bias.
     - core_dc prints fine_slope_mv at every corner and sample (at least
       53.7 mV per LSB). model_fit is open.

5. Review of the built converter
================================

Rows still open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Under mismatch most samples place some interpolated crossing over
       0.5 LSB off; the gap rows don't bound it.
     - major
     - None tried yet.
     - known_offsets (adc, tt, two samples) in
       signoff/lizfa_mismatch.toml, open in signoff/pending.
