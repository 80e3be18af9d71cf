* ----------------------------------------------------------------------------
* bias.spice  constant-gm bias reference with start-up
* ----------------------------------------------------------------------------
* nbias sets every tail and sink: a unit sink (nfet_01v8 w=4 l=1) carries
* about 10 uA at tt, and gm*R of the unit stays flat over corners.

.subckt bias nbias pbias vdda vssa

* ============================================================================
* Core, 10 uA a branch
* ============================================================================
* unit diode, same size as every sink it sets
xm1   ncore  ncore  vssa  vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4, four matched units so gm1 = 1/rs
xm2a  pcore  ncore  nrs   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b  pcore  ncore  nrs   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c  pcore  ncore  nrs   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d  pcore  ncore  nrs   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rs about 6.7 kOhm sets 10 uA
xrs   nrs    vssa   vssa  sky130_fd_pr__res_high_po w=1 l=20
* wide PMOS mirror keeps vsg near 1.2 V for headroom at 1.71 V
xm3   ncore  pcore  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4   pcore  pcore  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* Output branch, 40 uA into four unit diodes
* ============================================================================
* Four times the core current charges the sinks' gates (about 12 pF) fast.
xm5a  nbias  pcore  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b  nbias  pcore  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5c  nbias  pcore  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5d  nbias  pcore  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6a  nbias  nbias  vssa  vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6b  nbias  nbias  vssa  vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6c  nbias  nbias  vssa  vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6d  nbias  nbias  vssa  vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* PMOS source bias, 40 uA
* ============================================================================
* The sink copies a fold1 tail and the diode is half a fold1 source with the
* same degeneration, so every source carries two tail units on all corners.
xm7   pbias  nbias  nsrs  vssa  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.28 pd=132.64 ps=132.64
xrm7  nsrs   vssa   vssa  sky130_fd_pr__res_high_po w=2 l=10
xm8   pbias  pbias  hbias vdda  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32
xrm8a hbias  hmid   vssa  sky130_fd_pr__res_high_po w=2 l=11.25
xrm8b hmid   vdda   vssa  sky130_fd_pr__res_high_po w=2 l=11.25

* ============================================================================
* Start-up
* ============================================================================
* With the core off, the weak pull-up holds kick high and xs3 draws current
* through the PMOS diode. Once ncore rises, xs2 pulls kick to ground.
* about 0.4 uA, far below what xs2 sinks
xs1   kick   vssa   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* quarter unit, 2.5 uA at the operating point
xs2   kick   ncore  vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3   pcore  kick   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
