* adc_sine: calibration with the engine co-simulated, then a coherent 64-conversion full-scale sine of 1.09375 MHz at 10 MS/s
* this deck runs the calibration; its post, fritfold/ramp_segments.py, converts the sine in
* segments with the codes found loaded and compares the codes with an ideal quantizer's on the
* same instants
.param tper=100n xfirst=0 xstep=0 xamp=0 fin=1 nstart=30 rst_cycles=3.2 tshift=0
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/adc_fixture.inc
.tran 1n 4.5u
.include $ROOT/benches/adc_cal_run.inc
.end
