* ----------------------------------------------------------------------------
* clkbuf.spice  comparator clocks, skewed to match the signal paths
* ----------------------------------------------------------------------------
* clkc leads. clks lags it by about one fold amp delay and clkf by the fine
* path's extra delay (fold amp, TDP, second amp), so that every comparator
* samples the same instant of the input. The delay stages are long-L
* inverters, so their delay tracks process and supply the way the analog
* paths do.

.subckt clkbuf clkin clkc clks clkf vdda vssa ld_sync=0.5 ld_fine=1.0

* ============================================================================
* Input stage
* ============================================================================
xi1p  early  clkin  vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n  early  clkin  vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Coarse and range clock, five comparators
* ============================================================================
xc1p  clkc   early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1n  clkc   early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* est. wire: clkc to five comparators
cwc   clkc   vssa   60f

* ============================================================================
* Sync delay and driver
* ============================================================================
xs1p  sd1    early  vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l={ld_sync} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n  sd1    early  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l={ld_sync} ad=0.15 as=0.15 pd=1.58 ps=1.58
xs2p  sd2    sd1    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l={ld_sync} ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n  sd2    sd1    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l={ld_sync} ad=0.15 as=0.15 pd=1.58 ps=1.58
xs3p  clks   sd2    vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n  clks   sd2    vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* est. wire: clks to the sync comparator
cws   clks   vssa   20f

* ============================================================================
* Fine delay and driver
* ============================================================================
xf1p  fd1    sd2    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l={ld_fine} ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1n  fd1    sd2    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l={ld_fine} ad=0.15 as=0.15 pd=1.58 ps=1.58
xf2p  fd2    fd1    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l={ld_fine} ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2n  fd2    fd1    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l={ld_fine} ad=0.15 as=0.15 pd=1.58 ps=1.58
xf3p  fd3    fd2    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l={ld_fine} ad=0.29 as=0.29 pd=2.58 ps=2.58
xf3n  fd3    fd2    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.5 l={ld_fine} ad=0.15 as=0.15 pd=1.58 ps=1.58
xf4p  fd4    fd3    vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4n  fd4    fd3    vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf5p  clkf   fd4    vdda  vdda  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf5n  clkf   fd4    vssa  vssa  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* est. wire: clkf to eight comparators
cwf   clkf   vssa   100f

.ends clkbuf
