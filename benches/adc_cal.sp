* adc_cal: calibration with the engine co-simulated, then a 64-conversion ramp at 1 LSB steps
* from 0.5 LSB above -400 mV, at 10 MS/s. ramp_report (post) reads ramp.dat and prints the figures.
.param tper=100n xfirst={-0.4 + 0.5*12.5m} xstep={1*12.5m} xamp=0 fin=1 nstart=30
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/adc_fixture.inc
.tran 1n 9.950u
.include $ROOT/benches/adc_ramp_run.inc
.end
