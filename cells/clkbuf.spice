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
* The sync and fine clocks are delayed by res_high_po into nfet_01v8 gate
* capacitors. A MIM capacitor, which moves with the resistor over corners,
* spread the delay by +27 and -20 percent against the paths' +9 and -5 percent.
* Each delay is split into two sections so that every section settles within
* the 5 ns half period at slow. Retune xrs and xrf when a path lag changes.
*
* Delays from clkc at rising edges, against the paths' lags at 62 MHz:
*   clks  2.35 / 2.83 / 2.11 ns   (sync lag  2.46 / 2.60 / 2.34 ns)
*   clkf  2.86 / 3.37 / 2.62 ns   (fine lag  2.87 / 3.15 / 2.81 ns)
* at tt / slow / fast.

* sync delay
* Each section is 6.8 kohm into a 6 x 4 um gate (about 0.2 pF in inversion),
* and each 2/1 um inverter squares the slow edge for the next section.
xdsp  dlys   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsn  dlys   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs   dlys   rcs    vssa  sky130_fd_pr__res_high_po w=1.41 l=30
xcs   vssa   rcs    vssa  vssa  sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1p  sb     rcs    vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n  sb     rcs    vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2  sb     rcs2   vssa  sky130_fd_pr__res_high_po w=1.41 l=30
xcs2  vssa   rcs2   vssa  vssa  sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3p  sc     rcs2   vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n  sc     rcs2   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p  sd     sc     vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n  sd     sc     vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine delay, 9.3 kohm a section
xdfp  dlyf   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfn  dlyf   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrf   dlyf   rcf    vssa  sky130_fd_pr__res_high_po w=1.41 l=41
xcf   vssa   rcf    vssa  vssa  sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf1p  fb     rcf    vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1n  fb     rcf    vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf2  fb     rcf2   vssa  sky130_fd_pr__res_high_po w=1.41 l=41
xcf2  vssa   rcf2   vssa  vssa  sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf3p  fc     rcf2   vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3n  fc     rcf2   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/2 um drives the 12/6 um output stage
xf4p  fd     fc     vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf4n  fd     fc     vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Sync clock, one comparator
* ============================================================================
xs2p  clks   sd     vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n  clks   sd     vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* est. wire: clks to the sync comparator
cws   clks   vssa   20f

* ============================================================================
* Fine clock, eight comparators
* ============================================================================
* 12/6 um for eight comparators and the 100 fF route
xf2p  clkf   fd     vdda  vdda  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xf2n  clkf   fd     vssa  vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* est. wire: clkf to eight comparators
cwf   clkf   vssa   100f

.ends clkbuf
