* ----------------------------------------------------------------------------
* tdp.spice  transistor-differential-pair folder
* ----------------------------------------------------------------------------

.subckt tdp ap an bp bn outp outn vdda vssa

* ============================================================================
* Drain loads, about 7.4 kohm
* ============================================================================
* The pair A current flows in outn and the pair B current in outp, so the
* output is RD/RT times the difference of the two source voltages.
* 10 kohm held the drains to 118 MHz at slow, against some 110 fF of the
* amplifier's gate and Miller load, drawn wiring, pair junctions and the
* resistor's own body. RD and RT are both shorter, RT a little more, because
* the pair's gate-source voltage rises with its current and the drains must
* keep their level.
xloadn   outn   vdda   vssa   sky130_fd_pr__res_high_po w=2.85 l=64.5
xloadp   outp   vdda   vssa   sky130_fd_pr__res_high_po w=2.85 l=64.5

* ============================================================================
* Pairs
* ============================================================================
* Each source follows the larger of its two gates, so it rises with the
* magnitude of its fold. 10 um x 1 um keeps the gate load on the fold node
* small; the pair offset is about 2.4 mV.
xap      outn   ap     sa     vssa  sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xan      outn   an     sa     vssa  sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xbp      outp   bp     sb     vssa  sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xbn      outp   bn     sb     vssa  sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* Source resistors, 9.2 kohm
* ============================================================================
* Wide to hold the body of each resistor near 0.15 percent, one sigma.
xtaila   sa     vssa   vssa   sky130_fd_pr__res_high_po w=2.85 l=80
xtailb   sb     vssa   vssa   sky130_fd_pr__res_high_po w=2.85 l=80

.ends tdp
