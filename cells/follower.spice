* ----------------------------------------------------------------------------
* follower.spice  NMOS source follower with a unit-sink load
* ----------------------------------------------------------------------------

* units scales the follower and its sink together, so every follower has the
* same gate-source voltage (one unit is 10 uA). An lvt unit of 6 um takes
* 1.25 V at the gate to 0.60 V at the source at tt.
.subckt follower in out nbias vdda vssa units=5

xfollow  vdda   in     out    vssa  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 m={units}
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink    out    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 m={units}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends follower
