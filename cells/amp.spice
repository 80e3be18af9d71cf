* ----------------------------------------------------------------------------
* amp.spice  resistor-loaded NMOS differential amplifier
* ----------------------------------------------------------------------------

* lload sets the load and so the output common mode, wpair and lpair the pair.
.subckt amp inp inn outp outn nbias vdda vssa lload=46.5 wpair=60 lpair=0.5

* ============================================================================
* Loads
* ============================================================================
* 11 kohm by default, 1.25 V output common mode at 50 uA a side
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
* Tail, 100 uA
* ============================================================================
* Ten separate unit sinks, because the output common mode follows the tail and
* the folder after this stage passes common-mode differences straight on.
xtail0   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail9   tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends amp
