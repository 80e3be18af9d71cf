* comparator trim bench
* ----------------------------------------------------------------------------
* trim_bench.sp  One comparator, driven as in the converter
* ----------------------------------------------------------------------------
* scripts/trim_search.py fills in the includes and drives every source
* below by alter between transient runs.

.include "$header"
.include "$netlist"
$bias_include

* Decisions within a few mV of the trip point were numerically noisy at the
* default reltol, so the whole bench runs tighter. KLU is the faster solver
* for this deck.
.options reltol=1e-4 klu

* ============================================================================
* Supplies
* ============================================================================

vsupply  supply  0      {vdd}
rsupply  supply  sl     0.5
lsupply  sl      vdda   1n
xdamp    vdda    dm     0      sky130_fd_pr__res_high_po w=40 l=0.5
xdecap   dm      0      sky130_fd_pr__cap_mim_m3_1 w=70 l=70
vlogic   logic   0      {vddd}
xbias    nbias   pbias  vdda   0      bias

* ============================================================================
* Inputs
* ============================================================================
* Outer sources through 50 Ohm, then ring-tap resistors of about 1 kOhm.
* The calibration common mode comes from a divider across the outer nodes,
* 20 kOhm a side as in the interpolation ring.

vinp     sp      0      0.6
vinn     sn      0      0.6
rinp     sp      ap     50
rinn     sn      an     50
xtapp    ap      tp     0      sky130_fd_pr__res_high_po w=1 l=2.2
xtapn    an      tn     0      sky130_fd_pr__res_high_po w=1 l=2.2
xcmp     ap      cm     0      sky130_fd_pr__res_high_po w=0.69 l=41.4
xcmn     an      cm     0      sky130_fd_pr__res_high_po w=0.69 l=41.4
cwirep   tp      0      10f    ; est. wire
cwiren   tn      0      10f    ; est. wire

* ============================================================================
* Clock, cal and trim
* ============================================================================
* First rising clock edge at 5 ns. Cal and trim run from the logic supply
* and step once, at $step_time, from their first to their second value.

vclk     sclk    0      pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk     sclk    clk    50
cwirec   clk     0      20f    ; est. wire
vcal     scal    0      pulse(0 0 $step_time 100p 100p 1 2)
rcal     scal    cal    50
vtrim0   st0     0      pulse(0 0 $step_time 100p 100p 1 2)
vtrim1   st1     0      pulse(0 0 $step_time 100p 100p 1 2)
vtrim2   st2     0      pulse(0 0 $step_time 100p 100p 1 2)
vtrim3   st3     0      pulse(0 0 $step_time 100p 100p 1 2)
vtrim4   st4     0      pulse(0 0 $step_time 100p 100p 1 2)
rtrim0   st0     trim0  50
rtrim1   st1     trim1  50
rtrim2   st2     trim2  50
rtrim3   st3     trim3  50
rtrim4   st4     trim4  50

* ============================================================================
* Comparator and its load
* ============================================================================

xdut     tp tn cm clk cal trim0 trim1 trim2 trim3 trim4 out nbias vdda 0 comparator
cwireo   out     0      20f    ; est. wire
xloadp   outb    out    logic  logic  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadn   outb    out    0      0      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.end
