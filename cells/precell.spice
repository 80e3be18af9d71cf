* ----------------------------------------------------------------------------
* precell.spice  averaged preamplifier array cell
* ----------------------------------------------------------------------------

.subckt precell vinp vinn refp refn outp outn nbias vdda vssa wip=13 wrp=13 win=13 wrn=13

* ============================================================================
* Loads, about 17.5 kohm
* ============================================================================
xloadp   outp   vdda   vssa   sky130_fd_pr__res_high_po w=1.41 l=72
xloadn   outn   vdda   vssa   sky130_fd_pr__res_high_po w=1.41 l=72

* ============================================================================
* Pairs
* ============================================================================
* outp rises when vinp - vinn exceeds refp - refn. Each pair sees half of that
* difference, so the cell offset is the difference of the two pair offsets.
xip      outn   vinp   tp     vssa  sky130_fd_pr__nfet_01v8_lvt w={wip} l=1
+ ad={wip*0.29} as={wip*0.29} pd={2*wip+0.58} ps={2*wip+0.58}
xrp      outp   refp   tp     vssa  sky130_fd_pr__nfet_01v8_lvt w={wrp} l=1
+ ad={wrp*0.29} as={wrp*0.29} pd={2*wrp+0.58} ps={2*wrp+0.58}
xin      outp   vinn   tn     vssa  sky130_fd_pr__nfet_01v8_lvt w={win} l=1
+ ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58}
xrn      outn   refn   tn     vssa  sky130_fd_pr__nfet_01v8_lvt w={wrn} l=1
+ ad={wrn*0.29} as={wrn*0.29} pd={2*wrn+0.58} ps={2*wrn+0.58}

* ============================================================================
* Swing clamp
* ============================================================================
* A steered cell would leave one output at vdda with every device on it off,
* and from there Newton fails at every operating point away from the ends of
* the input range. These diodes conduct only beyond about 0.6 V of output,
* some 15 LSB from the crossing, and hold both outputs off the rail.
xclampp  outp   outp   outn   vssa  sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampn  outn   outn   outp   vssa  sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Tails, two unit sinks each
* ============================================================================
xtp      tp     nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xtn      tn     nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16

.ends precell
