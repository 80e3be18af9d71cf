* ----------------------------------------------------------------------------
* follower.spice  NMOS source follower with a unit-sink load
* ----------------------------------------------------------------------------

* units scales the follower and its sink together (one unit is 10 uA), and
* width is the follower's finger width. An lvt finger of 6 um takes 1.25 V at
* the gate to 0.60 V at the source at tt. Narrower fingers raise the
* gate-source voltage, and at their higher current density it also rises
* with temperature. Both set the comparator input common modes. Each device is one transistor of
* units fingers, not m copies, so its mismatch is drawn for its whole area.
.subckt follower in out nbias vdda vssa units=5 width=6

xfollow  vdda   in     out    vssa  sky130_fd_pr__nfet_01v8_lvt w={width*units} l=0.5 nf={units}
+ ad={0.29*width*units} as={0.29*width*units} pd={2*(width+0.29)*units} ps={2*(width+0.29)*units}
xsink    out    nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w={4*units} l=1 nf={units}
+ ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}

.ends follower
