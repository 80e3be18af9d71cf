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
     - Four fold amplifiers raise each fold to at least 150 mV peak a gate.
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
       0.34 ns, sync followers 5.30 ns). The skew, the slow corner ramp run
       and the model's use of the delays are open (signoff/pending).
   * - R8
     - FB2 alone carries the sync followers, so supply ripple reaches FB0 and
       FB2 differently and the TDP passes the difference.
     - blocking
     - Equal follower loads on all four fold amplifier outputs.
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
       measured lags are 4.9 ns for both sync and fine. A fine clock delayed
       by 2.2 ns broke the calibration (doc/design_notes.rst), so all
       comparators sample together until the coarse kickback is isolated.
     - Open (clock_skew in signoff/pending), with the ramp run at
       2 LSB/ns through the coarse thresholds.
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
     - The logic captures every comparator on the falling clock edge, half a
       period from the decisions. The earliest and latest output changes are
       given in the datasheet for the flow's input delays.
     - adc and adc_ripple. The flow's input delays are open with the flow
       (pending).
