* ----------------------------------------------------------------------------
* amp.spice  post-folder amplifier, resistor loads and tail
* ----------------------------------------------------------------------------

.subckt amp inp inn outp outn vdda vssa lload=24.6 wpair=12 lpair=0.5 ltail=10.8

* ============================================================================
* Loads, about 5.8 kohm
* ============================================================================
xloadp   outp   vdda   vssa   sky130_fd_pr__res_high_po w=1.41 l={lload}
xloadn   outn   vdda   vssa   sky130_fd_pr__res_high_po w=1.41 l={lload}

* ============================================================================
* Pair
* ============================================================================
xinp     outn   inp    tail   vssa  sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair}
+ ad={wpair*0.29} as={wpair*0.29} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xinn     outp   inn    tail   vssa  sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair}
+ ad={wpair*0.29} as={wpair*0.29} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}

* ============================================================================
* Tail resistor
* ============================================================================
* A resistor rather than a sink, so the output common mode follows the input
* common mode over corners as the sync path's followers do. At 2.45 kohm
* against the 5.6 kohm loads, each output drops by 1.14 times the tail voltage.
* With the earlier 3.0 kohm the fine common mode rose 30 mV at fast while the
* coarse one fell 35 mV.
xtail    tail   vssa   vssa   sky130_fd_pr__res_high_po w=1.41 l={ltail}

.ends amp
