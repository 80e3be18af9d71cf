* ----------------------------------------------------------------------------
* fold1.spice  first-stage folding block, six cells
* ----------------------------------------------------------------------------

.subckt fold1 vinp vinn
+ rp0 rp1 rp2 rp3 rp4 rp5 rn0 rn1 rn2 rn3 rn4 rn5
+ rpc rnc outp outn nbias vdda vssa

* ============================================================================
* Loads
* ============================================================================
* 6.2 kohm for a 1.15 V output common mode
xloadp   outp   vdda   vssa   sky130_fd_pr__res_high_po w=1.41 l=25.7
xloadn   outn   vdda   vssa   sky130_fd_pr__res_high_po w=1.41 l=25.7

* ============================================================================
* Cells
* ============================================================================
* Each pair sees half of (vd - vr). Devices of 13 um2 hold the cell offset near
* 3 mV at the input, and W/L = 52 keeps them in weak inversion for the
* steepest fold. Odd cells swap their drains to alternate the fold.
*
* Every tail is one or two separate unit sinks under an lvt cascode whose gate
* also sits on nbias. The fold is a small difference of large steered
* currents, so without the cascode the tail modulation with the input moves
* every crossing by about half an LSB. For the same reason tail mismatch is
* the largest error source, and the units are drawn as separate instances.
*
* The end cells (0 and 5) have only one neighbour inside the block, which pulls
* their crossings about 4 LSB inwards. Their rp pair therefore runs on one unit
* and the parent places its tap one step inwards, while the rn pair keeps two
* units. Both end crossings and their neighbours then land within 0.4 LSB at
* tt, 27 C.

* cell 0
xi0p     outn   vinp   t0p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr0p     outp   rp0    t0p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xi0n     outp   vinn   t0n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr0n     outn   rn0    t0n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xk0p     t0p    nbias  k0p    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0p     k0p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xk0n     t0n    nbias  k0n    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0na    k0n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0nb    k0n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cell 1
xi1p     outp   vinp   t1p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr1p     outn   rp1    t1p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xi1n     outn   vinn   t1n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr1n     outp   rn1    t1n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xk1p     t1p    nbias  k1p    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1pa    k1p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pb    k1p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1n     t1n    nbias  k1n    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1na    k1n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1nb    k1n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cell 2
xi2p     outn   vinp   t2p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr2p     outp   rp2    t2p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xi2n     outp   vinn   t2n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr2n     outn   rn2    t2n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xk2p     t2p    nbias  k2p    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2pa    k2p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pb    k2p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2n     t2n    nbias  k2n    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2na    k2n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2nb    k2n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cell 3
xi3p     outp   vinp   t3p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr3p     outn   rp3    t3p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xi3n     outn   vinn   t3n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr3n     outp   rn3    t3n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xk3p     t3p    nbias  k3p    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3pa    k3p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3pb    k3p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3n     t3n    nbias  k3n    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3na    k3n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3nb    k3n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cell 4
xi4p     outn   vinp   t4p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr4p     outp   rp4    t4p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xi4n     outp   vinn   t4n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr4n     outn   rn4    t4n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xk4p     t4p    nbias  k4p    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4pa    k4p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4pb    k4p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4n     t4n    nbias  k4n    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4na    k4n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4nb    k4n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cell 5
xi5p     outp   vinp   t5p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr5p     outn   rp5    t5p    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xi5n     outn   vinn   t5n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xr5n     outp   rn5    t5n    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xk5p     t5p    nbias  k5p    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5p     k5p    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xk5n     t5n    nbias  k5n    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5na    k5n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5nb    k5n    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Centring unit
* ============================================================================
* Both pairs stay fully steered onto outp. One unit each offsets the
* alternating sum, with its lighter end cells, to swing about zero.
xicp     outp   rpc    tcp    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xrcp     outn   rnc    tcp    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xicn     outp   rpc    tcn    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xrcn     outn   rnc    tcn    vssa  sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5
+ ad=7.54 as=7.54 pd=52.58 ps=52.58
xkcp     tcp    nbias  kcp    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xscp     kcp    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xkcn     tcn    nbias  kcn    vssa  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xscn     kcn    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends fold1
