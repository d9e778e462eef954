* adc_ramp: calibration, then a 128-conversion ramp of 0.5 LSB steps at 10 MS/s
.param tper=100n xfirst={-0.4 + 0.25*12.5m} xstep={0.5*12.5m} xamp=0 fin=1 nstart=30 rst_cycles=3.2 tshift=0
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/adc_fixture.inc
* the transient stops where cal_done rises; the post converts the ramp in segments
.tran 1n 4.5u
.include $ROOT/benches/adc_cal_run.inc
.end
