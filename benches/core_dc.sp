LIZFA folder core crossings on a slow input ramp
* ----------------------------------------------------------------------------
* core_dc.sp  folder core crossings and spacing on an input ramp
* ----------------------------------------------------------------------------

.include $ROOT/cells/core.spice
.include $ROOT/cells/prearray.spice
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
* The ramp holds x at -20 for 2 us, then rises at 1 LSB/us to 84.
vx       xpos    0       dc -20 pwl(0 -20 2u -20 106u 84)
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
* Operating point
* ============================================================================
* With the clock low the comparator tail and trim nodes float, their switches
* off. A shunt of 100 Mohm on every node gives them a DC path and draws
* nothing that the figures can see. The output latches settle on their
* balance point, which loads no ring tap.
.options rshunt=1e8

* From scratch the Newton solve of the top level fails, and ngspice then steps
* gmin for some 400 iterations. These hints on the bias lines, the array
* outputs and the fold outputs, all as they stand at x = -20, let it converge
* directly.
.nodeset v(nbias)=0.72 v(xdut.pbias)=0.40
+ v(xdut.a0p)=1.10 v(xdut.a0n)=1.80 v(xdut.a1p)=1.10 v(xdut.a1n)=1.80 v(xdut.a2p)=1.10 v(xdut.a2n)=1.80
+ v(xdut.a3p)=1.10 v(xdut.a3n)=1.80 v(xdut.a4p)=1.10 v(xdut.a4n)=1.80 v(xdut.a5p)=1.10 v(xdut.a5n)=1.80
+ v(xdut.a6p)=1.10 v(xdut.a6n)=1.80 v(xdut.a7p)=1.10 v(xdut.a7n)=1.80 v(xdut.a8p)=1.10 v(xdut.a8n)=1.80
+ v(xdut.a9p)=1.10 v(xdut.a9n)=1.80 v(xdut.a10p)=1.10 v(xdut.a10n)=1.80 v(xdut.a11p)=1.10 v(xdut.a11n)=1.80
+ v(xdut.a12p)=1.10 v(xdut.a12n)=1.80 v(xdut.a13p)=1.10 v(xdut.a13n)=1.80 v(xdut.a14p)=1.10 v(xdut.a14n)=1.80
+ v(xdut.a15p)=1.10 v(xdut.a15n)=1.80 v(xdut.a16p)=1.10 v(xdut.a16n)=1.80 v(xdut.a17p)=1.10 v(xdut.a17n)=1.80
+ v(xdut.a18p)=1.10 v(xdut.a18n)=1.80 v(xdut.a19p)=1.10 v(xdut.a19n)=1.80 v(xdut.a20p)=1.10 v(xdut.a20n)=1.80
+ v(xdut.a21p)=1.10 v(xdut.a21n)=1.80 v(xdut.a22p)=1.10 v(xdut.a22n)=1.80 v(xdut.a23p)=1.10 v(xdut.a23n)=1.80
+ v(xdut.fb0p)=1.12 v(xdut.fb0n)=1.42 v(xdut.fb1p)=1.12 v(xdut.fb1n)=1.42
+ v(xdut.fb2p)=1.12 v(xdut.fb2n)=1.42 v(xdut.fb3p)=1.12 v(xdut.fb3n)=1.42

* ============================================================================
* Ramp
* ============================================================================
.control
option klu reltol=1e-4
save xpos
+ xdut.fb0p xdut.fb0n xdut.fb1p xdut.fb1n xdut.fb2p xdut.fb2n xdut.fb3p xdut.fb3n
+ xdut.xcore.dap xdut.xcore.dan xdut.xcore.dbp xdut.xcore.dbn
+ xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7
+ xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15

* The ramp lags the DC transfer by the path delay, about 0.005 LSB alike at
* every crossing, so the gaps match a DC sweep.
tran 0.25u 106u 2u 0.25u

* uniform steps of 0.25 LSB, x as the sweep
linearize
let x = v(xpos)
setscale x

let fb0   = v(xdut.fb0p) - v(xdut.fb0n)
let fb1   = v(xdut.fb1p) - v(xdut.fb1n)
let fb2   = v(xdut.fb2p) - v(xdut.fb2n)
let fb3   = v(xdut.fb3p) - v(xdut.fb3n)
let tdpa  = v(xdut.xcore.dap) - v(xdut.xcore.dan)
let tdpb  = v(xdut.xcore.dbp) - v(xdut.xcore.dbn)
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
