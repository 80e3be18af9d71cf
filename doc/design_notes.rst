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

2. Logic and co-simulation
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

3. Simulation time
==================

XSPICE time step
   Any XSPICE device makes ngspice cut trtol from 7 to 1, which doubled the
   time points of the converter run. The converter decks set xtrtol = 7 and
   use KLU.

Converter run too long
   The first converter run (1.1 us, 20 ps maximum step, 1,400 MOSFETs of
   which 1,040 are in the comparators) had not finished after 60 CPU
   minutes. The staircase now starts right after calibration (1.0 us in
   all) and the step limit was lifted to 0.1 ns.
