LIZFA folder core DC sweep
* ----------------------------------------------------------------------------
* core_dc.sp  folder core DC sweep, crossings and spacing
* ----------------------------------------------------------------------------

.include $ROOT/cells/core.spice
.include $ROOT/cells/lizfa.spice

* ============================================================================
* Supplies and references
* ============================================================================
vsupply  supply  0       dc {vdd} ac 0
rsupply  supply  vlead   0.5
lsupply  vlead   vdda    1n

vrefhi   refhi   0       1.400
rrefhi   refhi   vrefh   20
vreflo   reflo   0       0.800
rreflo   reflo   vrefl   20

* ============================================================================
* Input
* ============================================================================
* vx holds the input position in LSB. The differential input is
* -0.4 V + 12.5 mV * x about 1.10 V, driven through 50 ohm a side.
vx       xpos    0       dc 0 ac 0
bdrivep  drivep  0       v = 1.1 + (-0.4 + 0.0125 * v(xpos)) / 2
bdriven  driven  0       v = 1.1 - (-0.4 + 0.0125 * v(xpos)) / 2
rdrivep  drivep  vinp    50
rdriven  driven  vinn    50

* ============================================================================
* Clock held low
* ============================================================================
vclock   clock   0       dc 0
rclock   clock   clk     50

* ============================================================================
* Converter, calibration off and trims at zero
* ============================================================================
xdut     vinp vinn vrefh vrefl clk 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13
+ nbias vdda 0 lizfa

* ============================================================================
* Sweep
* ============================================================================
* With the clock low the comparator tail and trim nodes float, their switches
* off. A shunt of 100 Mohm on every node lets each sweep point converge
* without gmin stepping, and draws nothing that the figures can see.
.options rshunt=1e8

* With the clock low every comparator output latch holds its state. These
* nodesets pick one, so that no sweep starts on the balance point of a latch.
.nodeset
+ v(xdut.xcomp0.q)=0 v(xdut.xcomp0.qn)={vdd}
+ v(xdut.xcomp1.q)=0 v(xdut.xcomp1.qn)={vdd}
+ v(xdut.xcomp2.q)=0 v(xdut.xcomp2.qn)={vdd}
+ v(xdut.xcomp3.q)=0 v(xdut.xcomp3.qn)={vdd}
+ v(xdut.xcomp4.q)=0 v(xdut.xcomp4.qn)={vdd}
+ v(xdut.xcomp5.q)=0 v(xdut.xcomp5.qn)={vdd}
+ v(xdut.xcomp6.q)=0 v(xdut.xcomp6.qn)={vdd}
+ v(xdut.xcomp7.q)=0 v(xdut.xcomp7.qn)={vdd}
+ v(xdut.xcomp8.q)=0 v(xdut.xcomp8.qn)={vdd}
+ v(xdut.xcomp9.q)=0 v(xdut.xcomp9.qn)={vdd}
+ v(xdut.xcomp10.q)=0 v(xdut.xcomp10.qn)={vdd}
+ v(xdut.xcomp11.q)=0 v(xdut.xcomp11.qn)={vdd}
+ v(xdut.xcomp12.q)=0 v(xdut.xcomp12.qn)={vdd}
+ v(xdut.xcomp13.q)=0 v(xdut.xcomp13.qn)={vdd}

.control
* KLU and more Newton iterations cut the gmin stepping at each sweep point
option klu itl1=500 itl2=500
dc vx -20 84 1

let fb0  = v(xdut.fb0p) - v(xdut.fb0n)
let fb1  = v(xdut.fb1p) - v(xdut.fb1n)
let fb2  = v(xdut.fb2p) - v(xdut.fb2n)
let fb3  = v(xdut.fb3p) - v(xdut.fb3n)
let tdpa = v(xdut.xcore.dap) - v(xdut.xcore.dan)
let tdpb = v(xdut.xcore.dbp) - v(xdut.xcore.dbn)
let fine0 = v(xdut.t0) - v(xdut.t8)
let fine1 = v(xdut.t1) - v(xdut.t9)
let fine2 = v(xdut.t2) - v(xdut.t10)
let fine3 = v(xdut.t3) - v(xdut.t11)
let fine4 = v(xdut.t4) - v(xdut.t12)
let fine5 = v(xdut.t5) - v(xdut.t13)
let fine6 = v(xdut.t6) - v(xdut.t14)
let fine7 = v(xdut.t7) - v(xdut.t15)

set wr_vecnames
set wr_singlescale
wrdata core_dc.txt fb0 fb1 fb2 fb3 tdpa tdpb fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
.endc

.end
