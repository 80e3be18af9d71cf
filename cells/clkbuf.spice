* ----------------------------------------------------------------------------
* clkbuf.spice  comparator clock drivers
* ----------------------------------------------------------------------------
* All three comparator clocks leave the input stage through one inverter
* each, so every comparator samples within about 0.1 ns of the others. A fine
* clock delayed by 2.2 ns (to follow the fine path) moved the fine
* comparators' conversion offset 35 mV away from their calibrated offset, so
* skew compensation waits for better kickback isolation.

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
* Sync clock, one comparator
* ============================================================================
xs1p  clks   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n  clks   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* est. wire: clks to the sync comparator
cws   clks   vssa   20f

* ============================================================================
* Fine clock, eight comparators
* ============================================================================
xf1p  clkf   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf1n  clkf   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* est. wire: clkf to eight comparators
cwf   clkf   vssa   100f

.ends clkbuf
