adc: whole converter at typical, clean supply
* ----------------------------------------------------------------------------
* adc.sp  converter calibration, staircase and power
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/adc_common.inc

* clean supply
vsupply vsup    0       {vdd}

.control
set num_threads=1
* XSPICE would cut trtol to 1 and double the time points; 7 is the usual default
set xtrtol=7
option klu
save v(done) v(cal) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(comp0) v(comp1) v(comp2) v(comp3) v(comp4) v(comp5) v(comp6) v(comp7) v(comp8) v(comp9) v(comp10) v(comp11) v(comp12) v(comp13)
save i(vsupply) i(vrefhs) i(vrefls) v(vsup) v(refhs) v(refls) v(xdut.q10n) v(xdut.q10p) v(xdut.q12n) v(xdut.q12p) v(xdut.q13n) v(xdut.q13p) v(xdut.q8n) v(xdut.q8p) v(xdut.q9n) v(xdut.q9p) v(xdut.syncn) v(xdut.syncp) v(xdut.t0) v(xdut.t1) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9)
tran 0.1n 997.5n

* comparator input common modes before reset release
let cmwave0 = (v(xdut.t0) + v(xdut.t8)) / 2
meas tran cm0 avg cmwave0 from=20n to=45n
let cmwave1 = (v(xdut.t1) + v(xdut.t9)) / 2
meas tran cm1 avg cmwave1 from=20n to=45n
let cmwave2 = (v(xdut.t2) + v(xdut.t10)) / 2
meas tran cm2 avg cmwave2 from=20n to=45n
let cmwave3 = (v(xdut.t3) + v(xdut.t11)) / 2
meas tran cm3 avg cmwave3 from=20n to=45n
let cmwave4 = (v(xdut.t4) + v(xdut.t12)) / 2
meas tran cm4 avg cmwave4 from=20n to=45n
let cmwave5 = (v(xdut.t5) + v(xdut.t13)) / 2
meas tran cm5 avg cmwave5 from=20n to=45n
let cmwave6 = (v(xdut.t6) + v(xdut.t14)) / 2
meas tran cm6 avg cmwave6 from=20n to=45n
let cmwave7 = (v(xdut.t7) + v(xdut.t15)) / 2
meas tran cm7 avg cmwave7 from=20n to=45n
let cmwave8 = (v(xdut.q8p) + v(xdut.q8n)) / 2
meas tran cm8 avg cmwave8 from=20n to=45n
let cmwave9 = (v(xdut.q9p) + v(xdut.q9n)) / 2
meas tran cm9 avg cmwave9 from=20n to=45n
let cmwave10 = (v(xdut.q10p) + v(xdut.q10n)) / 2
meas tran cm10 avg cmwave10 from=20n to=45n
let cmwave11 = (v(xdut.syncn) + v(xdut.syncp)) / 2
meas tran cm11 avg cmwave11 from=20n to=45n
let cmwave12 = (v(xdut.q12p) + v(xdut.q12n)) / 2
meas tran cm12 avg cmwave12 from=20n to=45n
let cmwave13 = (v(xdut.q13p) + v(xdut.q13n)) / 2
meas tran cm13 avg cmwave13 from=20n to=45n
let cm_mv = cm0 * 1000
echo "cm_comp0_mv = $&cm_mv"
let cm_mv = cm1 * 1000
echo "cm_comp1_mv = $&cm_mv"
let cm_mv = cm2 * 1000
echo "cm_comp2_mv = $&cm_mv"
let cm_mv = cm3 * 1000
echo "cm_comp3_mv = $&cm_mv"
let cm_mv = cm4 * 1000
echo "cm_comp4_mv = $&cm_mv"
let cm_mv = cm5 * 1000
echo "cm_comp5_mv = $&cm_mv"
let cm_mv = cm6 * 1000
echo "cm_comp6_mv = $&cm_mv"
let cm_mv = cm7 * 1000
echo "cm_comp7_mv = $&cm_mv"
let cm_mv = cm8 * 1000
echo "cm_comp8_mv = $&cm_mv"
let cm_mv = cm9 * 1000
echo "cm_comp9_mv = $&cm_mv"
let cm_mv = cm10 * 1000
echo "cm_comp10_mv = $&cm_mv"
let cm_mv = cm11 * 1000
echo "cm_comp11_mv = $&cm_mv"
let cm_mv = cm12 * 1000
echo "cm_comp12_mv = $&cm_mv"
let cm_mv = cm13 * 1000
echo "cm_comp13_mv = $&cm_mv"
let cm_all = vector(14)
let cm_all[0] = cm0
let cm_all[1] = cm1
let cm_all[2] = cm2
let cm_all[3] = cm3
let cm_all[4] = cm4
let cm_all[5] = cm5
let cm_all[6] = cm6
let cm_all[7] = cm7
let cm_all[8] = cm8
let cm_all[9] = cm9
let cm_all[10] = cm10
let cm_all[11] = cm11
let cm_all[12] = cm12
let cm_all[13] = cm13
let cm_spread_mv = (vecmax(cm_all) - vecmin(cm_all)) * 1000
echo "cm_spread_mv = $&cm_spread_mv"

* supply and reference power while converting
let pdelivered = -(v(vsup) * i(vsupply) + v(refhs) * i(vrefhs) + v(refls) * i(vrefls))
meas tran pavg avg pdelivered from=494n to=954n
let power_mw = pavg * 1000
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata adc_wave.txt v(done) v(cal) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(comp0) v(comp1) v(comp2) v(comp3) v(comp4) v(comp5) v(comp6) v(comp7) v(comp8) v(comp9) v(comp10) v(comp11) v(comp12) v(comp13)
.endc
.end
