* ----------------------------------------------------------------------------
* decap.spice  analog supply decoupling with damping
* ----------------------------------------------------------------------------

.subckt decap vdda vssa

* ============================================================================
* MIM, undamped
* ============================================================================
* 2 x 30 um x 30 um, about 3.6 pF for the comparator kick at the clock edge
xcm1  vdda  vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2  vdda  vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ============================================================================
* MOS, damped
* ============================================================================
* Twelve 20 um x 10 um gates, about 20 pF. The series resistor, near
* sqrt(1 nH / 20 pF), damps the resonance with the supply inductance.
xrd   vdda  ntop  vssa  sky130_fd_pr__res_high_po w=40 l=0.5
xmc1  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc2  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc3  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc4  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc5  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc6  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc7  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc8  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc9  vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc10 vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc11 vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc12 vssa  ntop  vssa  vssa  sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends decap
