* ----------------------------------------------------------------------------
* adc_control.inc  converter bench analysis and figures
* ----------------------------------------------------------------------------
* Needs .param tmax in the deck and the timing from its stimulus include.

* Comparator decisions scatter by some 25 mV at the default reltol, which
* reads as a converter fault. tmax is the largest internal step; 0 leaves
* ngspice's default of one output step. chgtol stays at its default of
* 1e-14 C: 1e-13 C halved the time points, but calibration then went wrong,
* with 3 levels wrong at tt and 15 at fast with ripple, without mismatch
* (design notes, Charge tolerance).
.options reltol=1e-4 klu
.csparam tmax = {tmax}

.control
set num_threads=1
* XSPICE would cut trtol to 1 and double the time points; 7 is the usual default
set xtrtol=7
save v(done) v(cal) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(comp0) v(comp1) v(comp2) v(comp3) v(comp4) v(comp5) v(comp6) v(comp7) v(comp8) v(comp9) v(comp10) v(comp11) v(comp12) v(comp13)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34)
save v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49) v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59) v(trim60) v(trim61) v(trim62) v(trim63) v(trim64) v(trim65) v(trim66) v(trim67) v(trim68) v(trim69)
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

* trim code of each comparator at the end of the run, two's complement
* trim4..trim0 of comparator n on nodes trim5n+4..trim5n
set tbit0 = ( trim0 trim5 trim10 trim15 trim20 trim25 trim30 trim35 trim40 trim45 trim50 trim55 trim60 trim65 )
set tbit1 = ( trim1 trim6 trim11 trim16 trim21 trim26 trim31 trim36 trim41 trim46 trim51 trim56 trim61 trim66 )
set tbit2 = ( trim2 trim7 trim12 trim17 trim22 trim27 trim32 trim37 trim42 trim47 trim52 trim57 trim62 trim67 )
set tbit3 = ( trim3 trim8 trim13 trim18 trim23 trim28 trim33 trim38 trim43 trim48 trim53 trim58 trim63 trim68 )
set tbit4 = ( trim4 trim9 trim14 trim19 trim24 trim29 trim34 trim39 trim44 trim49 trim54 trim59 trim64 trim69 )
let half_logic = maximum(v(done)) / 2
let k = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let word = k + 1
  let last = length(v(done)) - 1
  let tcode = (v($tbit0[$&word])[last] gt half_logic) + 2 * (v($tbit1[$&word])[last] gt half_logic) + 4 * (v($tbit2[$&word])[last] gt half_logic) + 8 * (v($tbit3[$&word])[last] gt half_logic) - 16 * (v($tbit4[$&word])[last] gt half_logic)
  echo "trim_comp{$n} = $&tcode"
  let k = k + 1
end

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
