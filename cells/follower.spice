* ----------------------------------------------------------------------------
* follower.spice  NMOS source follower with a unit-sink load
* ----------------------------------------------------------------------------

* units scales the follower and its sink together, so every follower has the
* same gate-source voltage (one unit is 10 uA). An lvt unit of 6 um takes
* 1.25 V at the gate to 0.60 V at the source at tt. Each device is one
* transistor of units fingers, not m copies, so its mismatch is drawn for its
* whole area.
.subckt follower in out nbias vdda vssa units=5

xfollow  vdda   in     out    vssa  sky130_fd_pr__nfet_01v8_lvt w={6*units} l=0.5 nf={units}
+ ad={1.74*units} as={1.74*units} pd={12.58*units} ps={12.58*units}
xsink    out    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w={4*units} l=1 nf={units}
+ ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}

.ends follower
