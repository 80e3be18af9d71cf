adc_ripple: whole converter with 33 MHz supply ripple
* ----------------------------------------------------------------------------
* adc_ripple.sp  converter with 40 mVpp of 33 MHz on the supply
* ----------------------------------------------------------------------------

.param tmax = 0

.include $ROOT/benches/include/adc_common.inc
.include $ROOT/benches/include/adc_stimulus.inc

* 40 mVpp of 33 MHz on the supply source
vsupply vsup    0       sin({vdd} 0.02 33meg)

.include $ROOT/benches/include/adc_control.inc
.end
