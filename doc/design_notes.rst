.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures, causes and fixes
.. ---------------------------------------------------------------------------

====================
LIZFA design notes
====================

1. Comparator
=============

Noisy decisions near the trip point
   Decisions scattered by about 4 mV at the default reltol, which was
   numerical error. The trim bench runs at reltol = 1e-4.

Hysteresis from the SR latch
   A NOR latch hung directly on the StrongARM outputs loaded them
   differently with the stored state, giving about 6 mV of hysteresis.
   Inverters now sit between the StrongARM and a NAND latch.

Floating trim capacitors
   PMOS switches to vdda left the capacitor plates floating, and the well
   diode clamped them on the first decision. NMOS switches to vssa, driven
   through two inverters, replaced them.

Trim step too large
   A 1 um x 1 um MIM unit (2.6 fF) gave steps of 11 to 19 mV and a strongly
   nonlinear trim. The unit is now a series pair (about 1.3 fF), whose off
   halves also add about 20 fF of linearizing load.

Slow tail
   With the clocked switch above the mirror, the mirror gate was kicked and
   the tail rose slowly. The mirror now sits on top and the switch below.

Slow latch
   Latch PMOS with their bodies on vdda had a high threshold. The wells of
   the latch PMOS and of the input pair are tied to their sources.

Trim step varying with common mode
   NMOS-only input switches let the kickback recover slowly, so the step ran
   from 2.0 mV at fast and 0.8 V to 3.5 mV. Transmission gates fixed it.

Calibration and conversion offsets disagreeing
   A 0.4 to 0.6 V kick on the input gates, combined with switch and resistor
   mismatch, left residuals of 7 to 14 mV in half of the samples. The
   integrating nodes are now held at ground for about 0.6 ns after the edge,
   each side has its own 1.1 kOhm shunt resistor to cm, cm carries 1 pF, and
   the switches are wide transmission gates.

Mismatch draws follow instance order
   A deck with a different instance list is a different mismatch sample, so
   variants are compared only with identical instance lists.

2. Folder and signal chain
==========================

Fold only 6 mV, end crossings 4 LSB inward
   Each fold1 pair sees half of (vd - vr), so a cell's transition is as wide
   as the 100 mV between cells. The pairs now run in weak inversion
   (W/L = 52), the end cells are lighter with their refp tap one step
   inwards, and each centring pair carries one unit.

Interior crossings off by 0.6 LSB
   Channel-length modulation of the tails moved the small fold with the
   input. The tails sit under lvt cascodes whose gates are on nbias.

Followers at 10 uA instead of 250 uA
   A subcircuit parameter named mult clashed with the kit model's own mult,
   so the multiplier was ignored. It is named units.

Coarse follower outputs at 0.12 V
   A fully steered preamp dropped one output by 1.1 V. A 15 kOhm resistor
   across the preamp outputs limits the swing.

Fine comparators crossing at -n + 8m
   The ring ran in the wrong direction. bp and bn were swapped on the ring.

Gaps alternating 0.8 and 1.13 LSB
   Equal ring segments interpolate sine-shaped folds unevenly. The segments
   of each quarter are split 0.293, 0.207, 0.207, 0.293.

TDP slope too small
   Folds of 180 mV kept the TDP in its square-law region. The fold1 output
   common mode was lowered to 1.15 V, the TDP pairs enlarged and RD/RT set
   near 1.

DC sweeps of the top level step gmin at many points
   With the clock low the comparators' tail and trim-capacitor nodes float
   and their output latches hold a state. The core decks add a 100 MOhm
   shunt on every node and nodesets on the latches. Some mismatch samples
   still converge slowly, so a run is bounded in minutes.

3. Converter
============

Fine comparators calibrated 20 mV off their conversion offset
   With the fine comparators clocked 2.2 ns after the coarse ones, every
   fine comparator ended calibration at trim +6 and then read 1 at -35 mV
   during conversion, so eight of twenty levels were one code high or low.
   An ideal supply did not change this, while clocking the fine comparators
   together with the coarse ones did (trims of +4 that held in conversion).
   The likely path, not yet proven, is the coarse comparators' kickback
   reaching the fine path through the followers, preamps and ladder while
   the fine comparators sample, which cannot happen while their inputs sit
   on cm. All comparators now sample
   on one edge, and skew compensation stays open until the coarse kickback
   is isolated.

Codes one off at tt after calibration (tt_code_errors, unmet)
   Fine comparators read 1 with -22 to -33 mV at their inputs after
   calibration, while the DC crossings of the folder lie within 0.25 LSB
   (about 12 mV) of ideal. The attempts, each a whole adc run at tt:

   1. Fine comparators clocked 2.2 ns after the coarse ones: 8 of 23
      levels wrong, every fine trim at +6.
   2. Every comparator on one clock edge: 2 of 23 levels wrong (comparators
      5 and 6).
   3. Levels changed 1.5 ns after a rising edge instead of at the falling
      edge, so each level settles 4.5 ns longer: 4 of 23 wrong (comparators
      2, 3, 5 and 6). Settling of the fine path is therefore not the cause.
   4. Interpolation ring at half its resistance, to halve the kickback that
      the ring passes between neighbouring comparators: 3 of 23 wrong. The
      ring was put back.

   The same comparator and search leave under 3 mV of residual offset in
   the comparator_trim bench, whose inputs come from 1.1 kOhm taps with one
   comparator. In the converter eight comparators share the ring and the cm
   node, and the likely cause, not yet proven, is that their kickback at the
   sampling edge differs between calibration (inputs on cm) and conversion
   (inputs on the ring). Reducing the kickback
   in the comparator (an input preamplifier or isolation between the pair
   and the ring) is the next step. adc_ripple at slow, with the staircase of
   attempt 2, gave every code right.

4. Logic and co-simulation
==========================

Wide co-simulation port
   A single 78-bit output port hung ngspice with Icarus, whose shim keeps
   one 32-bit word a port. The wrapper declares three 26-bit ports in order.

Missing image not fatal
   ngspice only warns when the Icarus image is missing and runs on. The
   logic deck's figures come from guarded measures, and the test runner
   fails on any error line or missing figure.

Garbled test vectors accepted
   Icarus reads x and z digits with %h. The testbench checks every vector
   with $isunknown and stops.

5. Simulation time
==================

XSPICE time step
   Any XSPICE device makes ngspice cut trtol from 7 to 1, which doubled the
   time points of the converter run. The converter decks set xtrtol = 7 and
   use KLU.

Converter run too long
   The first converter run (1.1 us, 20 ps maximum step, 1,492 MOSFETs of
   which 1,036 are in the comparators) had not finished after 60 CPU
   minutes. The staircase now starts right after calibration (1.0 us in
   all) and the step limit was lifted to 0.1 ns.

Measured CPU time
   One comparator_trim sample at slow (three common modes, search and
   bisections) took 66 s, and one adc_ripple run at slow took 11.5 minutes
   (1.0 us of 1,492 MOSFETs, 133 res_high_po and 240 MIM capacitors, with
   the logic in d_cosim). At tt under load a
   trim sample took 59 to 112 s.

Supply rejection run cut
   Every AC run redoes the operating point of the whole top level (about
   30 s), so core_psrr evaluates the four crossings from x = 28 to 31 (one
   for each of fine comparators 4 to 7), not all 64.

Core sweeps cut for CI time
   Under mismatch a core_dc sample still ran after 5 minutes in CI, where
   30 samples of each core bench would not fit the 120 minutes. Both core
   benches sweep x in 1 LSB steps instead of 0.5 LSB, and signoff stops a
   run after 6 minutes, so a slower sample fails its row.
