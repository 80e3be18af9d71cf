* ----------------------------------------------------------------------------
* clkbuf.spice  staggered comparator clock drivers
* ----------------------------------------------------------------------------

.subckt clkbuf clkin clkc clks clkf vdda vssa

* ============================================================================
* Input stage
* ============================================================================
xi1p  early  clkin  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n  early  clkin  vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Coarse and range clock, five comparators
* ============================================================================
xc1p  clkc   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1n  clkc   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* est. wire: clkc to five comparators
cwc   clkc   vssa   60f

* ============================================================================
* Delay stages
* ============================================================================
* The sync and fine clocks are delayed by res_high_po into MIM capacitors.
* The analog paths lag by resistor-loaded poles, so the delays use the same
* resistor. Retune xrs and xrf whenever a path lag changes.

* sync delay
xdsp  dlys   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsn  dlys   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs   dlys   rcs    vssa  sky130_fd_pr__res_high_po w=1.41 l=50
xcs   rcs    vssa   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs1p  sb     rcs    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n  sb     rcs    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine delay
xdfp  dlyf   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfn  dlyf   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrf   dlyf   rcf    vssa  sky130_fd_pr__res_high_po w=1.41 l=53
xcf   rcf    vssa   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xf1p  fb     rcf    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1n  fb     rcf    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ============================================================================
* Sync clock, one comparator
* ============================================================================
xs2p  clks   sb     vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n  clks   sb     vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* est. wire: clks to the sync comparator
cws   clks   vssa   20f

* ============================================================================
* Fine clock, eight comparators
* ============================================================================
xf2p  clkf   fb     vdda  vdda  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf2n  clkf   fb     vssa  vssa  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* est. wire: clkf to eight comparators
cwf   clkf   vssa   100f

.ends clkbuf
