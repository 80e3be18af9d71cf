* ----------------------------------------------------------------------------
* amp.spice  post-folder amplifier, resistor loads and tail
* ----------------------------------------------------------------------------

.subckt amp inp inn outp outn vdda vssa lload=24.6 wpair=12 lpair=0.5 ltail=13.4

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
* common mode over corners as the sync path's followers do.
xtail    tail   vssa   vssa   sky130_fd_pr__res_high_po w=1.41 l={ltail}

.ends amp
