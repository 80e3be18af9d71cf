* ----------------------------------------------------------------------------
* tdp.spice  transistor-differential-pair folder
* ----------------------------------------------------------------------------

.subckt tdp ap an bp bn outp outn vdda vssa

* ============================================================================
* Drain loads, about 10 kohm
* ============================================================================
* The pair A current flows in outn and the pair B current in outp, so the
* output is RD/RT times the difference of the two source voltages.
xloadn   outn   vdda   vssa   sky130_fd_pr__res_high_po w=2.85 l=86
xloadp   outp   vdda   vssa   sky130_fd_pr__res_high_po w=2.85 l=86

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
* Source resistors, 12.8 kohm
* ============================================================================
* Wide and long to hold RD/RT between the halves near 0.1 percent.
xtaila   sa     vssa   vssa   sky130_fd_pr__res_high_po w=2.85 l=111
xtailb   sb     vssa   vssa   sky130_fd_pr__res_high_po w=2.85 l=111

.ends tdp
