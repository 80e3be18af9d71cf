* ----------------------------------------------------------------------------
* adc_control.inc  converter bench analysis and figures
* ----------------------------------------------------------------------------
* Needs .param tmax in the deck and the timing from its stimulus include.

* Comparator decisions scatter by some 25 mV at the default reltol, which
* reads as a converter fault. tmax is the largest internal step; 0 leaves
* ngspice's default of one output step.
.options reltol=1e-4 klu
.csparam tmax = {tmax}

.control
set num_threads=1
* XSPICE would cut trtol to 1 and double the time points; 7 is the usual default
set xtrtol=7
save v(done) v(cal) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(comp0) v(comp1) v(comp2) v(comp3) v(comp4) v(comp5) v(comp6) v(comp7) v(comp8) v(comp9) v(comp10) v(comp11) v(comp12) v(comp13)
save i(vsupply) i(vrefhs) i(vrefls) v(vsup) v(refhs) v(refls) v(xdut.q10n) v(xdut.q10p) v(xdut.q12n) v(xdut.q12p) v(xdut.q13n) v(xdut.q13p) v(xdut.q8n) v(xdut.q8p) v(xdut.q9n) v(xdut.q9p) v(xdut.syncn) v(xdut.syncp) v(xdut.t0) v(xdut.t1) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9)
tran 0.1n $&const.tstop 0 $&const.tmax

* comparator input common modes before reset release
* A measure that fails keeps its last value, so each starts from 0 V, which
* shows as a spread of some 600 mV.
set pside = ( t0 t1 t2 t3 t4 t5 t6 t7 q8p q9p q10p syncn q12p q13p )
set nside = ( t8 t9 t10 t11 t12 t13 t14 t15 q8n q9n q10n syncp q12n q13n )
let cm_all = vector(14)
let k = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let word = k + 1
  let cmwave = (v(xdut.$pside[$&word]) + v(xdut.$nside[$&word])) / 2
  let cmavg = 0
  meas tran cmavg avg cmwave from=$&const.cmfrom to=$&const.cmto
  let cm_all[k] = cmavg
  let cm_mv = cmavg * 1000
  echo "cm_comp{$n}_mv = $&cm_mv"
  let k = k + 1
end
let cm_spread_mv = (vecmax(cm_all) - vecmin(cm_all)) * 1000
echo "cm_spread_mv = $&cm_spread_mv"

* supply and reference power while converting
* A failed measure reads as 1 W.
let pdelivered = -(v(vsup) * i(vsupply) + v(refhs) * i(vrefhs) + v(refls) * i(vrefls))
let pavg = 1
meas tran pavg avg pdelivered from=$&const.powerfrom to=$&const.powerto
let power_mw = pavg * 1000
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata adc_wave.txt v(done) v(cal) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(comp0) v(comp1) v(comp2) v(comp3) v(comp4) v(comp5) v(comp6) v(comp7) v(comp8) v(comp9) v(comp10) v(comp11) v(comp12) v(comp13)
.endc
