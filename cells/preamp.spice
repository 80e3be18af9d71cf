* ----------------------------------------------------------------------------
* preamp.spice  coarse and range preamplifier, one folding cell
* ----------------------------------------------------------------------------

.subckt preamp vinp vinn refp refn outp outn nbias vdda vssa

* loads, 22.6 kohm for a 1.28 V output common mode
* The smaller drop also swings less over corners, which keeps the coarse and
* range common modes with the fine ones at fast.
xloadp   outp   vdda   vssa   sky130_fd_pr__res_high_po w=0.35 l=24.7
xloadn   outn   vdda   vssa   sky130_fd_pr__res_high_po w=0.35 l=24.7

* swing limit
* A fully steered cell would pull one output down by 1.1 V and take its
* follower out of the comparator window. 15 kohm across the outputs holds the
* swing near 0.12 V a side without moving the common mode.
xlimit   outp   outn   vssa   sky130_fd_pr__res_high_po w=0.35 l=14.4

* pairs
* Small devices are enough here because the comparator trim takes out their
* offset. outp rises when vinp - vinn exceeds refp - refn.
xip      outn   vinp   tp     vssa  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp      outp   refp   tp     vssa  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xin      outp   vinn   tn     vssa  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn      outn   refn   tn     vssa  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails, two unit sinks each as one two-finger device
xtp      tp     nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xtn      tn     nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16

.ends preamp
