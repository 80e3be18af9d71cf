adc: whole converter at typical, clean supply
* ----------------------------------------------------------------------------
* adc.sp  converter calibration, staircase and power
* ----------------------------------------------------------------------------

.param tmax = 0

.include $ROOT/benches/include/adc_common.inc
.include $ROOT/benches/include/adc_stimulus.inc

* clean supply
vsupply vsup    0       {vdd}

.include $ROOT/benches/include/adc_control.inc
.end
