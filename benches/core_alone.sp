LIZFA drawn folder core alone on a slow input ramp
* ----------------------------------------------------------------------------
* core_alone.sp  drawn core gaps with bench folds
* ----------------------------------------------------------------------------

.include $ROOT/cells/bias.spice
.include $ROOT/cells/comparator.spice

* ============================================================================
* Folds from the front end
* ============================================================================
* Block k crosses zero at x = 4k - 16 + 16m, m = 0..5. Amplitude and common
* mode are those of fold1 in core_dc at each corner, looked up by supply
* because the corners differ in supply alone within this deck. The source is
* fold1's 7.2 kohm load.
.param fold_peak   = {vdd < 1.75 ? 0.138 : (vdd > 1.85 ? 0.183 : 0.153)}
.param fold_cm     = {vdd < 1.75 ? 1.24 : (vdd > 1.85 ? 1.23 : 1.27)}
.param fold_edge   = 5.2
.param fold_source = 7.2k

* One alternating sum of tanh steps per block, less the centring unit. Each
* gate swings fold_peak either side of fold_cm, so the differential fold
* peaks at twice fold_peak. fold_edge is the half-width of a step in LSB.
.func step(x, c) {tanh((x - c) / fold_edge)}
.func fold(x, k) {2 * fold_peak * (step(x, 4*k - 16) - step(x, 4*k) + step(x, 4*k + 16)
+ - step(x, 4*k + 32) + step(x, 4*k + 48) - step(x, 4*k + 64) - 1)}

* ============================================================================
* Supply and bias
* ============================================================================
vsupply  supply  0       dc {vdd}
rsupply  supply  vlead   0.5
lsupply  vlead   vdda    1n

xbias    nbias   pbias   vdda    0       bias

* ============================================================================
* Input position
* ============================================================================
* x holds at -20 for 2 us, then rises at 1 LSB/us to 84.
vx       xpos    0       dc -20 pwl(0 -20 2u -20 106u 84)

* ============================================================================
* Fold drivers
* ============================================================================
bfold0p  f0p     0       v = fold_cm + fold(v(xpos), 0) / 2
bfold0n  f0n     0       v = fold_cm - fold(v(xpos), 0) / 2
bfold1p  f1p     0       v = fold_cm + fold(v(xpos), 1) / 2
bfold1n  f1n     0       v = fold_cm - fold(v(xpos), 1) / 2
bfold2p  f2p     0       v = fold_cm + fold(v(xpos), 2) / 2
bfold2n  f2n     0       v = fold_cm - fold(v(xpos), 2) / 2
bfold3p  f3p     0       v = fold_cm + fold(v(xpos), 3) / 2
bfold3n  f3n     0       v = fold_cm - fold(v(xpos), 3) / 2

rfold0p  f0p     fb0p    {fold_source}
rfold0n  f0n     fb0n    {fold_source}
rfold1p  f1p     fb1p    {fold_source}
rfold1n  f1n     fb1n    {fold_source}
rfold2p  f2p     fb2p    {fold_source}
rfold2n  f2n     fb2n    {fold_source}
rfold3p  f3p     fb3p    {fold_source}
rfold3n  f3n     fb3n    {fold_source}

* ============================================================================
* Core
* ============================================================================
xdut     fb0p fb0n fb1p fb1n fb2p fb2n fb3p fb3n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cm nbias vdda 0 core

* ============================================================================
* Fine comparators, clock low, trims at zero
* ============================================================================
vclock   clock   0       dc 0
rclock   clock   clk     50

* est. wire: ring taps to the fine comparators
cwt0     t0      0       30f
cwt1     t1      0       30f
cwt2     t2      0       30f
cwt3     t3      0       30f
cwt4     t4      0       30f
cwt5     t5      0       30f
cwt6     t6      0       30f
cwt7     t7      0       30f
cwt8     t8      0       30f
cwt9     t9      0       30f
cwt10    t10     0       30f
cwt11    t11     0       30f
cwt12    t12     0       30f
cwt13    t13     0       30f
cwt14    t14     0       30f
cwt15    t15     0       30f

xcomp0   t0 t8  cm clk 0 0 0 0 0 0 out0 nbias vdda 0 comparator
xcomp1   t1 t9  cm clk 0 0 0 0 0 0 out1 nbias vdda 0 comparator
xcomp2   t2 t10 cm clk 0 0 0 0 0 0 out2 nbias vdda 0 comparator
xcomp3   t3 t11 cm clk 0 0 0 0 0 0 out3 nbias vdda 0 comparator
xcomp4   t4 t12 cm clk 0 0 0 0 0 0 out4 nbias vdda 0 comparator
xcomp5   t5 t13 cm clk 0 0 0 0 0 0 out5 nbias vdda 0 comparator
xcomp6   t6 t14 cm clk 0 0 0 0 0 0 out6 nbias vdda 0 comparator
xcomp7   t7 t15 cm clk 0 0 0 0 0 0 out7 nbias vdda 0 comparator

* ============================================================================
* Operating point
* ============================================================================
* With the clock low the comparator tail and trim nodes float. A shunt of
* 100 Mohm on every node gives them a DC path that no figure can see.
.options rshunt=1e8
.nodeset v(nbias)=0.72

* ============================================================================
* Ramp
* ============================================================================
.control
option klu reltol=1e-4
save xpos t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* The ramp lags the DC transfer by the path delay, alike at every crossing,
* so the gaps match a DC sweep.
tran 0.25u 106u 2u 0.25u

linearize
let x = v(xpos)
setscale x

let fine0 = v(t0) - v(t8)
let fine1 = v(t1) - v(t9)
let fine2 = v(t2) - v(t10)
let fine3 = v(t3) - v(t11)
let fine4 = v(t4) - v(t12)
let fine5 = v(t5) - v(t13)
let fine6 = v(t6) - v(t14)
let fine7 = v(t7) - v(t15)

set wr_vecnames
set wr_singlescale
wrdata core_alone.txt fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
.endc

.end
