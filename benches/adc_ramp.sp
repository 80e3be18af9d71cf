adc_ramp: converter sampling full-slope ramps through the coarse thresholds
* ----------------------------------------------------------------------------
* adc_ramp.sp  full-slope ramps through the coarse thresholds
* ----------------------------------------------------------------------------

* Calibration at slow needs the step limit of the trim search.
.param tmax = 20p

.include $ROOT/benches/include/adc_common.inc
.include $ROOT/benches/include/ramp_stimulus.inc

* clean supply
vsupply vsup    0       {vdd}

.include $ROOT/benches/include/adc_control.inc
.end
