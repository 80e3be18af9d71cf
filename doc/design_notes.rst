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

Trim searches ending codes off
   At reltol = 1e-4 the trim bench's decisions at slow and fast still
   scattered by up to 9 mV from one clock to the next, so 4 of 90 samples
   ended 3.2 to 4.2 mV off. The search's transients took a 20 ps step limit
   at slow and fast. A later tt run without it then ended one sample two codes
   off (6.3 mV at 0.65 V, seed 19), so every corner takes the limit, at about
   twice the CPU time.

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

Uneven trim step across the sign change
   Bits 0 to 3 loaded da and the sign bit loaded db, so the total trim load
   ran from none at code 0 to 31 units at code -1. At fast (0.80 V, one
   mismatch sample) the step from code 0 to 1 was 5.1 mV and from -1 to 0
   6.4 mV, above the 5 mV that keeps the rounded residual at 2.5 mV. Every
   bit now steers its capacitance between da and db (offset binary, the sign
   bit driven inverted), and a fixed half unit on db re-centres code 0. The
   same sample then stepped 4.0 to 4.5 mV from code -3 to 3 at fast and 2.8
   to 3.1 mV from -2 to 2 at slow (0.48 V). Ten samples gave mean steps of
   4.05 to 4.16 mV at fast and 2.66 to 2.78 mV at slow, with trim ranges of
   at least 60.3 and 39.5 mV and residuals of at most 2.02 and 1.45 mV.

Trim step above 5 mV at the lowest fast common mode
   With the comparators' common modes at 0.47 to 0.56 V the trim bench's fast
   common modes moved to 0.475 to 0.575 V, where the PMOS pair's overdrive and
   so the step are larger. At 0.475 V the step from code -1 to 0 was 5.21 mV
   against 4.23 to 4.88 mV elsewhere. Bit 1 was one MIM over one MIM behind a
   minimum switch, so the switch's junction took about Cj/2C off its weight
   where the other bits lost about Cj/4C, and the sign change collected the
   shortfall of the four lower bits. Two fixed loads on da and db (1 um and
   1.5 um square MIMs) brought the step to 4.95 and 4.73 mV but cut the slow
   range by 4 to 9 % and were not kept. Every bit is now built from cells of
   four MIMs behind one minimum switch (a quarter cell of one MIM over three,
   a full cell of two over two), bit 0 one quarter cell a side, bit 1 two,
   bit 2 one full cell, bit 3 two and bit 4 four, all separate instances. The
   step at the sign change became 4.37 mV, and the local steps at fast 4.27 to
   4.88 mV. Read in descending order the same codes gave 4.04 to 4.70 mV, so
   single steps carry about 0.25 mV of read scatter and the outliers come in
   pairs that sum to two normal steps.

Trim reach lost to the binary cells
   The added cells put 5 % more capacitance on da and db and cut the step by
   4 to 5 %, so the slow range fell to 37.4 mV at worst over ten samples and
   the reach at ss with low resistors and capacitors to 34.1 mV. The MIMs are
   now 1.1 um square (unit about 1.6 fF). Without mismatch the local steps at
   fast are 4.51 to 4.79 mV at 0.475 V, 4.37 to 4.79 mV at 0.525 V and 4.23
   to 4.74 mV at 0.575 V, and 2.96 to 3.05 mV at slow (0.44 V). da and db
   carry 59.4 fF at tt, 72.6 fF at slow and 48.6 fF at fast, against 49.7,
   60.6 and 40.8 fF before, and the decision at slow (1 mV, 0.49 V) takes
   2.39 ns against 2.20 ns. Ten samples a corner gave residuals of at most
   1.92, 1.55 and 2.39 mV and ranges of at least 48.1, 38.6 and 65.4 mV (tt,
   slow, fast). The fast step and the reach at ss with low capacitors both
   follow the MIM corner, and their ratio stays near 1.94, so no unit leaves
   a margin on both the 36 mV reach and the 5 mV step at the crossed corners
   (see Crossed corners).

Mixed votes at one search step
   With the 20 ps step limit, 3 of 450 search steps at fast (30 samples of
   the earlier trim) voted a mixed pattern, one of them 1010101. Eight
   decisions in a row at fixed inputs near the trip point (fast, 0.80 V)
   read all 0 at 0.2 mV below it, 10101010 at 0.02 mV below it and all 1 at
   0.02 mV above it. Each decision leaves a memory of about 0.05 mV against
   the next, so a trial level within about 0.1 mV of the trip point
   alternates. The majority then decides that step by its first votes, which
   costs at most about 0.1 mV of residual. With the new trim, 10 samples at
   fast and at slow gave 2 and 1 mixed steps of 150 each (0111011, 0000001
   and 1110000), and the residuals stayed at 2.02 mV or less.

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

Core benches timing out under signoff
   signoff runs ngspice in its compatibility mode, which solves every DC
   sweep point as a new operating point, and the analog top needed gmin
   stepping (some 400 iterations) at each, so every core_dc and core_psrr run
   hit its limit. The crossings now come from a 100 us input ramp (x from -20
   to 84 at 1 LSB/us), which pays for one operating point. Nodesets on nbias
   and the fold outputs let each operating point converge in about 35 Newton
   iterations, and the old nodesets on the comparator latches went, because
   they do not hold in that mode. At tt in plain ngspice the ramp's gaps
   differ from a DC sweep in 0.25 LSB steps by 0.00066 LSB at most, with every
   crossing 0.005 LSB late. core_psrr now takes all crossings from the same
   ramp and runs AC at each, with the plots destroyed between levels. With
   option noopiter each AC operating point stepped gmin again and the run
   passed 6 minutes after 50 of 64 crossings, so the option is not used.

Followers and tails drawn as copies
   The followers (units of 6 um, up to 25 of them), the preamp tails and the
   comparator tail were single devices with m copies, which share one
   mismatch draw, so a fine follower had the spread of one 6 um unit. Each is
   now one device with as many fingers (nf), whose mismatch is drawn for its
   whole area. The MIM trim units keep their copies, because their mismatch
   (0.47 % for a 1 um square) is far below a trim step.

Ring resistors on global ground
   interp tied its resistor bodies to node 0, which no port of the drawn core
   can match. It has its own vssa pin.

Revised front end
-----------------

The notes above up to the ring resistors concern the first front end, whose
fold1 cells took the input directly. The notes below concern the averaged
preamplifier array, fold1 of single pairs and the faster stages after the
TDP.

Sinusoidal folds
   The first fold1 of single pairs (5 um / 2 um pairs, 24 uA tails, 10 kOhm
   loads) spread each transition over about 12 LSB a side, so the folds were
   near sine waves of 89 mV a gate, the TDP swing was 12 to 16 mV and the
   gaps ran from 0.31 to 1.64 LSB. Pairs of 10 um / 1 um, 40 uA tails and
   8.1 kOhm loads give transitions of 4.6 to 5.6 LSB a side and 138 to
   185 mV a gate.

Array end cells 0.21 LSB off
   Plain copies of the array's end cells left cell 3 0.21 LSB off. Each end
   now has an extra cell with doubled devices that crosses about 4 LSB
   beyond the range, and cells 3 and 4 land within 0.05 LSB. The remaining
   0.27 LSB at x = 0 comes from the benches' 20 Ohm reference sources, which
   compress the ladder.

pbias in triode at slow
   The PMOS sources needed 1.4 V of gate drive at ss and 0 C, which left the
   pbias sink in triode at 0.16 V. The sources now have W/L = 64 and pbias
   sits at 0.33 V at slow.

Fold node at 66.6 MHz at slow
   11 kOhm loads at 30 uA, and multi-finger devices with single-finger
   perimeters, held the fold node to 66.6 MHz. 8.1 kOhm at 40 uA with the
   right perimeters gives 89.6 MHz, still 0.4 MHz short of the 90 MHz aimed
   at. At slow the fold node carries about 209 fF, of which the PMOS source
   (74 fF, near triode with 0.2 V across it) and the estimated FB wire
   (50 fF) are the largest parts, the fold1 drains 49 fF and the TDP gates
   20 fF. fold1 now runs every current at 9/8 and every resistor at 8/9
   (loads 7.2 kOhm at 45 uA), with the resistor lengths scaled including
   their 160 ohm heads, and the fold node reaches 97.5 MHz at slow. Scaling
   the lengths alone left the currents 1 to 1.5 % short and the slow fold
   peak at 137.3 mV, and wider pairs (11.25 um) cost 2.7 MHz for 0.8 mV of
   peak, so the pairs are unchanged. The fold peaks are 153, 138 and 183 mV
   at tt, slow and fast.

TDP drains at 118 MHz at slow
   Each TDP drain carries about 110 fF at slow: the post-TDP amplifier's
   gate and Miller capacitance (52 fF), the drawn wiring (32 fF), the RD
   body (13.5 fF) and the pair junctions (12 fF). With 11.2 kOhm that gave
   118 MHz. RD is now 7.4 kOhm (l = 64.5 um) and the drains reach 161 MHz at
   slow. Shortening RT by the same factor left the fine taps 9.7 mV low at
   slow, because the lvt pair's gate-source voltage rises with its current,
   so RT went to 0.72 of its length (9.2 kOhm, l = 80 um), and the fold1
   loads 0.15 um shorter brought the fold and sync common modes back within
   2 mV. The fine slope fell from about 66 to 60 mV/LSB without mismatch,
   and the fine delay's change from 10 to 125 MHz grew by about 0.1 ns at
   tt and slow (to 1.17 and 1.56 ns), a cause not separated.

Operating points stepping gmin
   A fully steered array cell leaves one output near vdda with every device
   on it off, and Newton failed at every input level inside the range, so
   core_psrr passed its limit. Anti-parallel nfet_01v8 clamps across each
   cell's outputs, which conduct only far from the cell's crossing, let tt
   converge directly. Nodesets on the array outputs from the x = -20 state
   helped core_dc's single operating point but made every AC level of
   core_psrr step gmin again, so core_psrr keeps only the bias and fold
   nodesets.

Rejection runs passing their limit at fast
   With the clock low the comparators' StrongARM and SR latches are
   bistable. At fast Newton failed at every AC level, and the solution was
   not unique (gmin stepping found the balance point, Newton either latched
   state), which moved the ring's common mode by 0.4 mV. core_psrr now loads
   the ring with each comparator's input stage (switches, pair, tail, reset
   and trim network, generated from the cells by scripts/make_psrr_top.py).
   At tt, without mismatch, this moved no crossing by more than 0.0001 LSB
   and psrr_db by 0.006 dB (44.180 against 44.174 dB), and cut the run from
   113 to 75 s. At fast the levels within about 5 LSB of either range end
   still step gmin with no comparators at all, where most array cells are
   steered hard, so a fast sample takes about 170 s.

Rejection samples that time out
   Before the common-mode alignment, slow mismatch sample 9 stepped gmin at
   every AC level and passed the bench's 6 minutes after 62 of 72 crossings.
   Removing the comparators' clock, cal and trim inverters all together let
   it converge in 18 iterations, and removing any one group did not. Nodesets
   on the inverter outputs fixed 3 of 5 levels and more nodesets made it
   worse. gminfactor = 1000 stopped at a wrong point (0.16 mV off), an
   operating point by transient returned an unsettled one (t0 at 0.707 V
   against 0.595 V), and itl1, noopiter and looser tolerances did not help.
   After the alignment the same sample converged (36.2 dB) in the clean-clone
   CI run, but three fast samples, at about 170 s of CPU alone, passed the
   6 minutes on the loaded machine.

Trim cells slowing the rejection bench
   The binary trim cells put 14 comparators' worth of MIM cells and switches
   into core_psrr's input-stage top, and a tt run rose from 133 to 175 s of
   CPU. With the clock low the reset holds da and db at ground, so the trim
   network carries no signal to the ring, and make_psrr_top.py now drops it
   with the latches. At tt without mismatch the crossings moved by at most
   1e-5 LSB, the gains by at most 7e-5 relative and psrr_db not at all
   (39.96 dB), and the run took 52 s of wall time against 119 s.

Supply node missed by Newton
   At fast every AC level of core_psrr stepped gmin, about 390 iterations a
   level, and the run passed its 6 minutes. vdda sits behind the bench's
   0.5 ohm and 1 nH feed, and Newton's first iterate lost it. A nodeset of
   vdda at the supply value brought x = 32 to 21 iterations. Near the range
   ends the first iterate then threw the tails of the array cells next to
   the crossing to -10 to -21 V, and nodesets on the two end cells' outputs,
   set between their two states and following vdd so that they stay below
   the slow supply, cut the levels that still step at fast from 32 to about
   22. tt and slow now step gmin nowhere, and the crossing table and psrr_db
   did not move (gains within 5e-6 relative). Ten samples a corner gave at
   worst 37.9 dB at tt, 34.8 dB at slow and 42.1 dB at fast, at 93 to 120 s,
   83 to 106 s and 157 to 219 s of CPU a sample on a machine at load 7 to 9,
   with 16 to 31 operating points still stepping gmin in each fast sample.
   Nodesets cost time, because ngspice visits every node for each hint on
   the first iteration (780 hints took 0.24 s an iteration against 6 ms for
   15). One operating point for both AC runs was not found: ac always solves
   its own, noise does not run with KLU, and an sp analysis with ports
   stepped gmin at 3 of 4 trial levels. Source stepping took 343 to 490
   iterations a point against 355 to 410 for gmin stepping.

Post-TDP amplifier outside the window
   With an 8 um / 1 um pair and a 4.2 kOhm tail the fine taps sat 118 to
   160 mV above the sync comparator's inputs (0.883 V at fast, above the
   window) and the fine slope at fast was 18.3 mV/LSB. A 12 um / 0.5 um pair
   and a 3.0 kOhm tail bring the fine taps within 38 mV of the sync path and
   36 mV/LSB at fast with folds from the bench.

False TDP drain pole
   The ratio of the drain to the fold response gave 2.8 GHz at slow, because
   a pair away from its crossing passes its gate signal through its
   capacitances. path_ac reads each node's pole from a probe-current
   impedance instead.

Shared clock driver
   With one inverter driving both RC delay branches, shortening a resistor
   from 57 to 48 um moved the delay by 0.08 ns. clks and clkf each have their
   own driver.

Staircase read one code high
   With the fine clock delayed, levels that changed 1.5 ns after the edge
   reached the ring before clkf sampled, and adc at tt read 14 of 20 levels
   one code high. Levels now change 5 ns after the edge.

Path benches missing the array
   path_ac did not include cells/prearray.spice and could not load the merged
   top level. It does now.

Clock delays drifting with the resistor
   A res_high_po into a MIM capacitor drifted with the resistor over corners
   (+27 % and -20 % against the paths' +9 % and -5 %), so the old clkbuf
   landed up to 1.3 ns early at fast, and one section long enough for 3 ns
   did not settle within the half period at slow. Each delay is now two
   sections of res_high_po into an nfet_01v8 gate, which spread by +18 % and
   -9 %. At 62 MHz clks lands within 0.23 ns of the sync lag and clkf within
   0.22 ns of the fine lag at every corner. After the faster fold node and
   TDP drains the fine lag is about 0.1 ns shorter, and clkf lands +0.07,
   +0.31 and -0.09 ns from it and clks -0.08, +0.25 and -0.20 ns from the
   sync lag (tt, slow, fast), still within 0.5 ns.

Comparator common modes 150 mV apart
   The amplifier's resistor tail made the fine common mode rise about 30 mV
   at fast while the coarse one, set by nbias-fed drops, fell 35 mV, so no
   level shift alone put all fourteen inside 50 mV. The amplifier's load to
   tail ratio was raised (tail 2.45 kOhm), the followers use narrower fingers
   whose gate-source voltage rises with temperature, and the preamp loads
   are 22.6 kOhm. The spread is 35 mV at tt and 37 mV at fast in the
   converter, and about 40 mV at slow from an operating point.

Drawn core
----------

Ring links failing Magic's rules
   The generator draws a 0.50 um res_high_po with a 0.34 um body, which fails
   Magic's poly.1a rule while the KLayout deck passes it. The links are
   0.52 um in the schematic and the layout.

Magic errors passing the build
   On a Tcl error Magic exits 0 and waits at its prompt. make layout deletes
   the old GDS first, closes Magic's input and fails when no GDS is written.

Unequal wiring on the TDP halves
   With every jumper at the channel end and every column on the left, the
   TDP A drains carried 50 fF against 28 fF on TDP B. Local jumpers and
   columns on the nearer side bring them to 26 and 21 fF.

Ring gaps with sharp bench folds
   core_alone with tanh fold steps of 2.5 LSB half-width left the odd taps
   0.3 LSB off, because the ring's 0.293, 0.207 split assumes sine-like TDP
   outputs. The bench uses fold1's measured transitions (5 LSB) and
   amplitude, and gives 0.02 to 0.03 LSB without mismatch.

RD and RT matching
   In core_alone at tt a 1 % change of one RD moved the worst gap by
   0.18 LSB and of one RT by 0.16 LSB, against 0.01 to 0.04 LSB for 2 mV at a
   TDP, amplifier or follower gate. RD and RT are each drawn as interleaved
   segments with dummies. The shorter RD and RT of the faster drains raise
   the body mismatch from 0.132 to 0.152 % (RD) and from 0.116 to 0.136 %
   (RT), and core_alone's worst gap error over 30 samples from 0.284 to
   0.329 LSB (slow sample 3, limit 0.5). A wider and longer RT would win this
   back without loading the drain, but needs a new floorplan in core.tcl and
   was not tried.

3. Converter
============

Codes one off at tt after calibration
   The first converter decks ran at the default reltol (1e-3), where a
   StrongARM decision in the converter scatters by about 25 mV. In
   calibration all eight fine comparators shared the same numerical error
   and ended near trim +2, and in conversion comparator 4 then read 1 at
   -22.8 mV, so 4 of 23 levels read one code off. Four attempts on the
   circuit (a fine clock delayed by 2.2 ns, one clock edge for all
   comparators, levels changed 1.5 ns after the edge, the ring at half its
   resistance) and the kickback explanation that came with them were all made
   at the default reltol. They prove nothing and were not repeated. Every deck
   with comparators now runs at reltol = 1e-4 (benches/include/adc_control.inc
   for the converter decks), and adc at tt reads 0 of 23 levels wrong with
   the same cells.

Known-offset sample reading one code low
   In the second mismatch sample of known_offsets (adc at tt) the level at
   x = 10.5 reads 10 as 9, because fine comparator 2 decides 0. A copy of
   the deck with the ring taps and trim lines written out (same instance
   list, under signoff's hsa mode, so the same draw) gives two causes that
   add. The settled input of comparator 2 is only +3.4 mV, against -63 and
   +69 mV at its neighbours, so its crossing sits at x = 10.45, 0.45 LSB from
   its ideal place. Calibration left it at trim code 0, within half a step
   (about 1.7 mV) of its offset with shorted inputs, yet in conversion it
   reads 0 at +3.4 mV, so its conversion offset differs from the calibrated
   one by at least 1.7 mV. The same sample moves the coarse and range common
   modes up by about 33 mV against nominal (580 to 590 mV against 526 to
   534 mV for the fine ones, power 9.06 mW against 9.38 mW), the sign of a
   lower bias current. With the binary trim cells the comparators' instance
   list changed, so both samples are new draws. Each reads one level wrong:
   sample 1 reads x = 56.5 as 57 (fine comparator 1 early) and sample 2
   x = 23.5 as 22 (fine comparator 7 late), with common modes spread by 77
   and 59 mV against 35 mV without mismatch. Written out the same way, the
   settled input of comparator 1 in sample 1 is -3.2 mV at x = 56.5 (its
   neighbours -77 and +48 mV), and that of comparator 7 in sample 2 is
   -2.0 mV at x = 23.5 (comparator 6 at +55 mV). Both crossings sit about
   0.45 LSB from their places, both comparators decide the sign of their
   input right, and the trim codes after calibration are small (-3 to +4).
   In these draws the miss is the placement of the interpolated crossings
   under mismatch, which the accuracy budget (a gap sigma) does not bound.
   The miss stays open in signoff/pending.

Ramp through the coarse thresholds
   make ramp drives the calibrated converter at slow with a 2 LSB/ns ramp
   through x = 16, 32 and 48 and compares each of 15 sampled codes with the
   input at its clock edge. On the built design (binary trim cells, faster
   fold node and TDP drains) every code reads 1 or 2 high and none is a
   period (16 codes) off, so the coarse, sync and fine decisions of each
   sample agree. At 2 LSB/ns that is an aperture delay of 0.5 to 1 ns
   after the edge, the same for every path.

Tighter simulation check of the converter decks
   Each converter figure that a decision sets was checked once with a 20 ps
   step limit (tmax = 20p in the deck) against the 0.1 ns default, at tt
   (adc), slow and fast (adc_ripple). Every level's code and every
   comparator's state at each sampling edge came out the same at all three
   corners, the input common modes moved by 0.04 mV or less and power by
   0.002 mW. The decks keep the default step. The limit costs about 1.9
   times the CPU time (1,746 s against 922 s for adc at tt).

Codes wrong at the top of the range at fast
   adc_ripple at fast reads levels 53.5, 56.5, 60.5 and 63.5 wrong (52, 55, 61
   and 54), with every other level and the range clamps right, and the same
   with a 20 ps step limit. The wrong codes come from the fine comparators
   (the coarse, sync and range bits are right at each of these levels).
   core_dc at fast without mismatch gives fold crossings 3.3 to 3.5 LSB off,
   a TDP swing of 35 mV and a smallest crossing gap of 0.05 LSB, which is
   finding F3 of doc/design_review.rst. The averaged preamplifier array of
   the revised front end answered it: adc_ripple at fast reads every level
   right.

Crossed corners
   Each block's shortest bench was run once without mismatch at six corners
   that the specification's ranges allow beyond the three locked ones:
   ss at 100 C and 1.71 V, ss at 0 C and 1.89 V, ff at 100 C and 1.71 V, ff
   at 0 C and 1.71 V, ss with low resistors and capacitors (0 C, 1.71 V) and
   ff with high ones (100 C, 1.89 V). They ran from scratch configurations
   outside the repository, the trim bench at the slow or fast common modes of
   its process. The following table gives the results.

   ==================  ==============  ============  ============  ============  ============
   Corner              bias_startup    core_dc       core_alone    trim range    trim step
                       (ns)            gaps (LSB)    gap error     (mV)          (mV, mean)
   ==================  ==============  ============  ============  ============  ============
   ss, 100 C, 1.71     252             0.95-1.03     0.028         54.4          3.66
   ss, 0 C, 1.89       252             0.91-1.08     0.054         50.3          3.36
   ff, 100 C, 1.71     190             0.95-1.01     0.020         60.0          4.03
   ff, 0 C, 1.71       204             0.95-1.03     0.022         45.3          3.04
   ss, low R and C     212             0.95-1.03     0.024         35.5          2.39
   ff, high R and C    227             0.96-1.02     0.033         72.6          4.85
   ==================  ==============  ============  ============  ============  ============

   Every block kept working. The trim range misses 36 mV with ss transistors
   and low capacitors (35.5 mV), because the low MIM corner shrinks the unit
   against the fixed transistor capacitance of da and db, and the mean step
   with ff transistors and high capacitors (4.85 mV) leaves no room under
   5 mV for the local steps. The step follows the PMOS overdrive and the
   capacitor corner together, about a factor of 2 from one crossed corner to
   the other, which the 2.4 to 5 mV window just spans. With the binary trim
   cells and 1.1 um MIMs (Trim reach lost to the binary cells) the trim bench
   was rerun at the two corners that limit it. With ss transistors and low
   resistors and capacitors the reach is 36.16 mV (the bench prints 36.0 mV,
   met without margin) and the mean step 2.42 mV. With ff transistors and
   high ones the mean step is 4.68 mV and the local steps at 0.475 V are 4.65
   to 4.88 mV, under 5 mV. path_ac ran at the same corners. The
   converter decks, the only benches of clkbuf, decap and the logic, were not
   run at the crossed corners, for their CPU time.

   After the faster fold node and TDP drains, bias_startup, core_dc,
   core_alone and path_ac were run again at the six corners. The following
   table gives the results.

   ==================  ==============  ============  ============  ============  ============
   Corner              bias_startup    core_dc       core_alone    fold node     TDP drains
                       (ns)            gaps (LSB)    gap error     (MHz)         (MHz)
   ==================  ==============  ============  ============  ============  ============
   ss, 100 C, 1.71     252             0.95-1.01     0.018         79.7          157.5
   ss, 0 C, 1.89       252             0.96-1.03     0.025         98.1          158.4
   ff, 100 C, 1.71     190             0.93-1.04     0.014         100.0         216.3
   ff, 0 C, 1.71       204             0.94-1.02     0.019         133.4         221.1
   ss, low R and C     212             0.94-1.02     0.018         129.9         226.0
   ff, high R and C    227             0.94-1.02     0.017         83.7          152.0
   ==================  ==============  ============  ============  ============  ============

   The fold node falls below the 90 MHz that the slow corner is held to at
   the two hot corners with high resistors and capacitors (79.7 and
   83.7 MHz), because the loads and the PMOS sources slow down with heat.
   Every gap and gap error stays inside its limits, and the TDP drains stay
   above 150 MHz. The fold node at the hot corners is listed (crossed_fold)
   in signoff/pending.

4. Logic and co-simulation
==========================

Wide co-simulation port
   A single 78-bit output port hung ngspice with Icarus, whose shim keeps
   one 32-bit word a port. The wrapper declares three 26-bit ports in order.

Missing image not fatal
   ngspice only warns when the Icarus image is missing and runs on. The
   logic deck's figures come from guarded measures, and the test runner
   fails on any error line or missing figure.

Missing image hangs ngspice
   In a CI run the test that runs the co-simulation deck without its image
   hit the runner's 600 s time-out. With the image missing, ngspice's Icarus
   shim can stop with both threads waiting on each other (seen in one run
   of four on two cores; gdb showed run_vvp and cr_yield_to_sim each in
   pthread_cond_wait). With the image present, ten runs on two cores each
   ended in 6 to 9 s. The test runner now fails before starting ngspice when
   the image is missing.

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

Charge tolerance
   Over the first 150 ns of the adc deck at tt, ngspice's rusage gave 4,626
   accepted and 1,761 rejected time points and 300 s of analysis; three
   quarters of the CPU time is device loading, and the 0.1 ns step limit
   binds at few points (0.25 and 0.5 ns cut the time by under 2 %). gear
   integration was slower. itl4 = 40 changed nothing, so no point was
   rejected for want of Newton iterations. chgtol = 1e-13 C (default
   1e-14 C) gave 2,485 and 667 points and 184 s. Whole runs with it, with
   ten runs on eight cores, took 1,920 to 2,020 s against more than 2,700 s at
   the default, but calibration went wrong without mismatch: adc at tt
   read 3 levels wrong (trims -4 for 13 of the 14 comparators), adc_ripple
   5 at tt and 15 at fast (trims 12 for the eight fine comparators), 0 at
   slow; both known_offsets samples read 2 and 3 levels wrong. At the
   default every one of these reads no level wrong but the known_offsets
   samples' one each, and every trim without mismatch is 0 at tt, slow and
   fast (CI run below). chgtol stays at its default, and the deck prints each
   comparator's trim code (trim_comp0 to trim_comp13) so that a run can be
   compared with another.

Measured CPU time
   The following table gives the ngspice CPU time of one run of each bench
   of the built design, measured with signoff sim on this 8-core machine
   while four to eight other runs shared it. The converter decks run 1.0 us
   of the whole converter with the logic in d_cosim.

   ==================  =======  ===================  ==========================
   Bench               Corner   CPU time a run       Note
   ==================  =======  ===================  ==========================
   adc                 tt       about 2,900 s        ten runs on eight cores
                                                     in the last CI run
                                                     (3,858 s wall); 2,559 s
                                                     with three runs; about
                                                     2,050 s on the faster
                                                     machine
   adc, known_offsets  tt       about 3,000 s        the same CI run, samples
                                                     1 and 2 (4,012 and
                                                     4,058 s wall)
   adc_ripple          all      2,560 to 2,850 s     the same CI run (3,361 to
                                                     3,778 s wall)
   adc_ramp            slow     about 2,050 s        make ramp, outside CI
   comparator_trim     tt       158 to 183 s         binary trim cells, ten
                                a sample             samples, before the
                                                     four-vote stop
   comparator_trim     slow     138 to 157 s         the same
   comparator_trim     fast     122 to 162 s         the same
   core_dc             all      17 to 26 s a sample
   core_psrr           tt       93 to 120 s          no point steps gmin
   core_psrr           slow     83 to 106 s          no point steps gmin
   core_psrr           fast     157 to 219 s         16 to 31 of 145 points
                                                     step gmin
   core_alone          all      7 to 10 s
   path_ac             all      about 50 to 60 s
   bias_startup        all      about 2 s
   ==================  =======  ===================  ==========================

   The trim bench's 90 samples take about 200 CPU minutes, the largest share
   of CI, the six converter runs (four with ripple or at tt, two under
   mismatch) about 200 (about 290 in the last CI run) and the 93 core runs
   about 90. The rows without a CI run named were measured on a machine
   faster than that of the last CI runs. There a converter run took about
   35 minutes with eight runs on the machine; on the slower one it took 43
   to more than 45 minutes with eight runs, and 56 to 68 minutes with ten
   runs on eight cores, against the benches' time-out of 102 minutes
   (Converter decks past their time-out, below).

Trim search time
   A trim sample costs about 60 ms of CPU a simulated nanosecond in every
   phase, and the 15 search steps take 44 % of it. Each step now simulates
   one settling clock and four votes first, and the full seven votes only
   when those four split, because four equal votes already decide the
   majority. A tt sample went from 155.6 to 129.4 s, and samples 1 to 3 at
   slow and at fast gave the same result tables digit for digit, including a
   fast step that split and ran in full.

CI time
   The first-cut CI took 4,226 s, with the core benches at their limit. With
   the ramp benches and the 20 ps trim limit a whole .ci/run on a clean clone
   took 2,592 s on 8 cores (signoff's spec check 2,573 s of it) and ended
   SIGNOFF OPEN, with only the rows of signoff/pending missed. That is over
   the 30 minutes aimed at, and the trim samples are the part to shorten
   first. With the revised front end, the drawn core in every deck, 30 trim
   samples a corner and known_offsets' two mismatch runs of the converter,
   CI took 4,476 s and passed, with only the rows of signoff/pending missed.
   That is inside the 120 minutes but well over the 30 aimed at. With the
   binary trim cells, the faster fine path and the lighter rejection bench,
   a whole .ci/run on a clean clone took 4,693 s and ended SIGNOFF PASS for
   the core and SIGNOFF OPEN for the converter, with only the rows of
   signoff/pending missed. With every configuration started at once and the
   converter time-out at 85 minutes, a whole .ci/run on a clean clone took
   5,148 s on this slower machine and ended SIGNOFF PASS for the core and
   SIGNOFF OPEN for lizfa.toml (lizfa spec 5,132 s) and lizfa_mismatch.toml
   (4,058 s), with only the rows of signoff/pending missed; the trim samples
   and core benches ran as four of the ten runs on the machine until the
   converter runs ended. With the time-out at 102 minutes, the next whole
   .ci/run on a clean clone took 4,943 s with the same verdicts; its six
   converter runs took 3,232 to 3,852 s, with the same codes wrong as
   before (none but one in each known_offsets sample).
   On a machine whose processor reads AMD EPYC instead of a 2.0 GHz Xeon,
   the whole .ci/run on a clean clone of the next commit took 2,430 s
   (lizfa spec 2,417 s, lizfa_mismatch spec 2,146 s) with the same
   verdicts and codes; its six converter runs took 1,765 to 2,145 s of wall
   time with ten runs on eight cores.

Converter decks past their time-out
   With core_spacing at tt, slow and fast, a whole .ci/run on a clean clone
   took 6,894 s and ended SIGNOFF PASS for the core (worst gap error
   0.329 LSB over 30 samples, slow sample 3) and SIGNOFF FAIL for the
   converter. adc at tt and adc_ripple at tt and slow had not finished after
   their 45 minutes with seven other runs on the machine, nor had the two
   known_offsets samples with one other; adc_ripple at fast finished in
   43 minutes with 0 levels wrong. Every other row gave the figures of the
   run before. On the same machine afterwards, with three runs on it, adc at
   tt took 2,559 s (0 levels wrong, 9.85 mW), known_offsets sample 1 took
   2,660 s (1 level wrong) and sample 2 did not finish in 2,700 s, against
   about 2,050 s with eight runs measured before. A nominal trim search at
   tt took 168 s alone against 129 s before. The machine ran about 1.3 times
   slower than in the earlier runs, and the converter decks' time-out, at
   about 1.3 times their earlier CPU time, did not cover that. Raising the
   time-out to 1.5 times the present CPU time would not end inside CI's
   120 minutes, because the two known_offsets samples start after the trim
   samples. The converter decks need restructuring to a shorter CPU time;
   that has not been done.

   The converter deck's CPU time is set by device loading at the default
   tolerances (Charge tolerance, above). The known_offsets row therefore
   moved to a configuration of its own, signoff/lizfa_mismatch.toml, which
   shares the cells, the drawn core and the adc bench with lizfa.toml
   through signoff/include/lizfa_design.toml, and .ci/run starts every
   configuration at once, so its two converter runs start with the other
   four instead of after the trim samples. Ten runs then share eight cores,
   and a converter run gets about three quarters of a core: in the CI run
   above the six converter runs started 15 s after CI did and took 3,361 s
   (adc_ripple, fast), 3,512 s (adc_ripple, slow), 3,778 s (adc_ripple, tt),
   3,858 s (adc, tt), 4,012 s and 4,058 s (known_offsets samples 1 and 2).
   The converter benches' time-out is 102 minutes, 1.5 times the longest;
   a run that reached it would end 102.5 minutes into CI.

6. Build
========

Test command failing on a fresh clone
   make test stopped at once with "No module named pytest", because only the
   CI script installed the Python packages. make test and make adc now install
   requirements.txt (numpy and pytest) when either is missing. In a fresh
   clone with an empty HOME and a new Python environment holding neither
   package, make test installed both and passed.
