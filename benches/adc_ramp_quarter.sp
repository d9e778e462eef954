* adc_ramp_quarter: calibration with the engine co-simulated, then a 256-conversion ramp at 0.25 LSB steps from 0.125 LSB above -400 mV at 10 MS/s
* this deck runs the calibration; its post, fritfold/ramp_segments.py, converts the ramp in
* segments with the codes found loaded and prints the figures
.param tper=100n xfirst={-0.4 + 0.125*12.5m} xstep={0.25*12.5m} xamp=0 fin=1 nstart=30 rst_cycles=3.2 tshift=0
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/adc_fixture.inc
.tran 1n 4.5u
.include $ROOT/benches/adc_cal_run.inc
.end
