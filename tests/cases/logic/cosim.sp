LIZFA logic co-simulation with comparator stand-ins

.include $ROOT/benches/include/logic.inc

* ============================================================================
* Sources
* ============================================================================

vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 52n 0 52.1n {vdd})
rreset reset_source rst_n 50

* Input position in LSB, a new level 1 ns after every fourth clock edge
vposition position 0 pwl(0 0.5 496n 0.5 496.1n 0.5 536n 0.5 536.1n 3.5
+ 576n 3.5 576.1n 7.5 616n 7.5 616.1n 8.5 656n 8.5 656.1n 12.5 696n 12.5
+ 696.1n 15.5 736n 15.5 736.1n 16.5 776n 16.5 776.1n 20.5 816n 20.5
+ 816.1n 23.5 856n 23.5 856.1n 24.5 896n 24.5 896.1n 31.5 936n 31.5
+ 936.1n 32.5 976n 32.5 976.1n 39.5 1016n 39.5 1016.1n 40.5 1056n 40.5
+ 1056.1n 47.5 1096n 47.5 1096.1n 48.5 1136n 48.5 1136.1n 55.5 1176n 55.5
+ 1176.1n 56.5 1216n 56.5 1216.1n 63.5 1256n 63.5 1256.1n -6 1296n -6
+ 1296.1n 70 1336n 70 1336.1n 78)

* ============================================================================
* Comparator stand-ins
* ============================================================================

* Each output follows the ideal pattern of the position. While cal is high it
* follows the sign of a fixed offset in trim steps plus the trial trim code,
* less the half-unit trial step of the comparator.
bcomp0 comp0 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(0.95 - 0.5 - 16*u(v(trim4) - {vddd/2}) + 8*u(v(trim3) - {vddd/2})
+ + 4*u(v(trim2) - {vddd/2}) + 2*u(v(trim1) - {vddd/2}) + u(v(trim0) - {vddd/2}))
+ : u(0.5 - ((v(position) - 0)/16 - floor((v(position) - 0)/16))))
bcomp1 comp1 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(-0.95 - 0.5 - 16*u(v(trim9) - {vddd/2}) + 8*u(v(trim8) - {vddd/2})
+ + 4*u(v(trim7) - {vddd/2}) + 2*u(v(trim6) - {vddd/2}) + u(v(trim5) - {vddd/2}))
+ : u(0.5 - ((v(position) - 1)/16 - floor((v(position) - 1)/16))))
bcomp2 comp2 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(3.3 - 0.5 - 16*u(v(trim14) - {vddd/2}) + 8*u(v(trim13) - {vddd/2})
+ + 4*u(v(trim12) - {vddd/2}) + 2*u(v(trim11) - {vddd/2}) + u(v(trim10) - {vddd/2}))
+ : u(0.5 - ((v(position) - 2)/16 - floor((v(position) - 2)/16))))
bcomp3 comp3 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(-7.6 - 0.5 - 16*u(v(trim19) - {vddd/2}) + 8*u(v(trim18) - {vddd/2})
+ + 4*u(v(trim17) - {vddd/2}) + 2*u(v(trim16) - {vddd/2}) + u(v(trim15) - {vddd/2}))
+ : u(0.5 - ((v(position) - 3)/16 - floor((v(position) - 3)/16))))
bcomp4 comp4 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(12.2 - 0.5 - 16*u(v(trim24) - {vddd/2}) + 8*u(v(trim23) - {vddd/2})
+ + 4*u(v(trim22) - {vddd/2}) + 2*u(v(trim21) - {vddd/2}) + u(v(trim20) - {vddd/2}))
+ : u(0.5 - ((v(position) - 4)/16 - floor((v(position) - 4)/16))))
bcomp5 comp5 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(-12.7 - 0.5 - 16*u(v(trim29) - {vddd/2}) + 8*u(v(trim28) - {vddd/2})
+ + 4*u(v(trim27) - {vddd/2}) + 2*u(v(trim26) - {vddd/2}) + u(v(trim25) - {vddd/2}))
+ : u(0.5 - ((v(position) - 5)/16 - floor((v(position) - 5)/16))))
bcomp6 comp6 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(0.2 - 0.5 - 16*u(v(trim34) - {vddd/2}) + 8*u(v(trim33) - {vddd/2})
+ + 4*u(v(trim32) - {vddd/2}) + 2*u(v(trim31) - {vddd/2}) + u(v(trim30) - {vddd/2}))
+ : u(0.5 - ((v(position) - 6)/16 - floor((v(position) - 6)/16))))
bcomp7 comp7 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(-0.4 - 0.5 - 16*u(v(trim39) - {vddd/2}) + 8*u(v(trim38) - {vddd/2})
+ + 4*u(v(trim37) - {vddd/2}) + 2*u(v(trim36) - {vddd/2}) + u(v(trim35) - {vddd/2}))
+ : u(0.5 - ((v(position) - 7)/16 - floor((v(position) - 7)/16))))
bcomp8 comp8 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(5.45 - 0.5 - 16*u(v(trim44) - {vddd/2}) + 8*u(v(trim43) - {vddd/2})
+ + 4*u(v(trim42) - {vddd/2}) + 2*u(v(trim41) - {vddd/2}) + u(v(trim40) - {vddd/2}))
+ : u(v(position) - 16))
bcomp9 comp9 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(-2.05 - 0.5 - 16*u(v(trim49) - {vddd/2}) + 8*u(v(trim48) - {vddd/2})
+ + 4*u(v(trim47) - {vddd/2}) + 2*u(v(trim46) - {vddd/2}) + u(v(trim45) - {vddd/2}))
+ : u(v(position) - 32))
bcomp10 comp10 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(15.3 - 0.5 - 16*u(v(trim54) - {vddd/2}) + 8*u(v(trim53) - {vddd/2})
+ + 4*u(v(trim52) - {vddd/2}) + 2*u(v(trim51) - {vddd/2}) + u(v(trim50) - {vddd/2}))
+ : u(v(position) - 48))
bcomp11 comp11 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(-15.2 - 0.5 - 16*u(v(trim59) - {vddd/2}) + 8*u(v(trim58) - {vddd/2})
+ + 4*u(v(trim57) - {vddd/2}) + 2*u(v(trim56) - {vddd/2}) + u(v(trim55) - {vddd/2}))
+ : u(0.5 - ((v(position) - 8)/32 - floor((v(position) - 8)/32))))
bcomp12 comp12 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(9.8 - 0.5 - 16*u(v(trim64) - {vddd/2}) + 8*u(v(trim63) - {vddd/2})
+ + 4*u(v(trim62) - {vddd/2}) + 2*u(v(trim61) - {vddd/2}) + u(v(trim60) - {vddd/2}))
+ : u(v(position) + 2))
bcomp13 comp13 0 v = {vdd} * (v(cal) > {vddd/2}
+ ? u(-4.6 - 0.5 - 16*u(v(trim69) - {vddd/2}) + 8*u(v(trim68) - {vddd/2})
+ + 4*u(v(trim67) - {vddd/2}) + 2*u(v(trim66) - {vddd/2}) + u(v(trim65) - {vddd/2}))
+ : u(v(position) - 66))

* ============================================================================
* Run and figures
* ============================================================================

.control
save clk rst_n cal done code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69
tran 50p 1.5u

* clocks from reset release to the rising edge that raised done
let half_clock = maximum(v(clk)) / 2
let half_logic = maximum(v(done)) / 2
meas tran release_time when v(rst_n)=$&half_clock rise=1
meas tran first_edge when v(clk)=$&half_clock rise=1 td=$&release_time
meas tran done_time when v(done)=$&half_logic rise=1
let cal_clocks = floor((done_time - first_edge) / 10n + 0.5) + 1
echo cal_clocks = $&cal_clocks

* trims held after calibration
let trim_errors = 0
let trim_code = (v(trim0) gt half_logic) + 2*(v(trim1) gt half_logic) + 4*(v(trim2) gt half_logic)
+ + 8*(v(trim3) gt half_logic) - 16*(v(trim4) gt half_logic)
meas tran trim_0 find trim_code at=1.45u
if trim_0 ne -1
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim5) gt half_logic) + 2*(v(trim6) gt half_logic) + 4*(v(trim7) gt half_logic)
+ + 8*(v(trim8) gt half_logic) - 16*(v(trim9) gt half_logic)
meas tran trim_1 find trim_code at=1.45u
if trim_1 ne 1
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim10) gt half_logic) + 2*(v(trim11) gt half_logic) + 4*(v(trim12) gt half_logic)
+ + 8*(v(trim13) gt half_logic) - 16*(v(trim14) gt half_logic)
meas tran trim_2 find trim_code at=1.45u
if trim_2 ne -3
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim15) gt half_logic) + 2*(v(trim16) gt half_logic) + 4*(v(trim17) gt half_logic)
+ + 8*(v(trim18) gt half_logic) - 16*(v(trim19) gt half_logic)
meas tran trim_3 find trim_code at=1.45u
if trim_3 ne 8
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim20) gt half_logic) + 2*(v(trim21) gt half_logic) + 4*(v(trim22) gt half_logic)
+ + 8*(v(trim23) gt half_logic) - 16*(v(trim24) gt half_logic)
meas tran trim_4 find trim_code at=1.45u
if trim_4 ne -12
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim25) gt half_logic) + 2*(v(trim26) gt half_logic) + 4*(v(trim27) gt half_logic)
+ + 8*(v(trim28) gt half_logic) - 16*(v(trim29) gt half_logic)
meas tran trim_5 find trim_code at=1.45u
if trim_5 ne 13
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim30) gt half_logic) + 2*(v(trim31) gt half_logic) + 4*(v(trim32) gt half_logic)
+ + 8*(v(trim33) gt half_logic) - 16*(v(trim34) gt half_logic)
meas tran trim_6 find trim_code at=1.45u
if trim_6 ne 0
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim35) gt half_logic) + 2*(v(trim36) gt half_logic) + 4*(v(trim37) gt half_logic)
+ + 8*(v(trim38) gt half_logic) - 16*(v(trim39) gt half_logic)
meas tran trim_7 find trim_code at=1.45u
if trim_7 ne 0
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim40) gt half_logic) + 2*(v(trim41) gt half_logic) + 4*(v(trim42) gt half_logic)
+ + 8*(v(trim43) gt half_logic) - 16*(v(trim44) gt half_logic)
meas tran trim_8 find trim_code at=1.45u
if trim_8 ne -5
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim45) gt half_logic) + 2*(v(trim46) gt half_logic) + 4*(v(trim47) gt half_logic)
+ + 8*(v(trim48) gt half_logic) - 16*(v(trim49) gt half_logic)
meas tran trim_9 find trim_code at=1.45u
if trim_9 ne 2
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim50) gt half_logic) + 2*(v(trim51) gt half_logic) + 4*(v(trim52) gt half_logic)
+ + 8*(v(trim53) gt half_logic) - 16*(v(trim54) gt half_logic)
meas tran trim_10 find trim_code at=1.45u
if trim_10 ne -15
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim55) gt half_logic) + 2*(v(trim56) gt half_logic) + 4*(v(trim57) gt half_logic)
+ + 8*(v(trim58) gt half_logic) - 16*(v(trim59) gt half_logic)
meas tran trim_11 find trim_code at=1.45u
if trim_11 ne 15
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim60) gt half_logic) + 2*(v(trim61) gt half_logic) + 4*(v(trim62) gt half_logic)
+ + 8*(v(trim63) gt half_logic) - 16*(v(trim64) gt half_logic)
meas tran trim_12 find trim_code at=1.45u
if trim_12 ne -10
  let trim_errors = trim_errors + 1
end
let trim_code = (v(trim65) gt half_logic) + 2*(v(trim66) gt half_logic) + 4*(v(trim67) gt half_logic)
+ + 8*(v(trim68) gt half_logic) - 16*(v(trim69) gt half_logic)
meas tran trim_13 find trim_code at=1.45u
if trim_13 ne 5
  let trim_errors = trim_errors + 1
end
echo trim_errors = $&trim_errors

* codes near the middle of each level, 4.5 clocks after its first decision
let code_value = (v(code0) gt half_logic) + 2*(v(code1) gt half_logic)
+ + 4*(v(code2) gt half_logic) + 8*(v(code3) gt half_logic)
+ + 16*(v(code4) gt half_logic) + 32*(v(code5) gt half_logic)
compose expected values 0 3 7 8 12 15 16 20 23 24 31 32 39 40 47 48 55 56 63 0 63 63
let code_errors = 0
let level = 0
while level < 22
  let sample_time = 550n + 40n * level
  meas tran level_code find code_value at=$&sample_time
  let wanted = expected[level]
  echo level $&level code $&level_code expected $&wanted
  if level_code ne wanted
    let code_errors = code_errors + 1
  end
  let level = level + 1
end
echo code_errors = $&code_errors
echo levels = $&level
.endc

.end
