* adc_sine: calibration, then 64 conversions of a coherent 1.09375 MHz sine at 10 MS/s
.param tper=100n xfirst=0 xstep=0 xamp=0 fin=1 nstart=30 rst_cycles=3.2 tshift=0
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/adc_fixture.inc
* the transient stops where cal_done rises; the post converts the sine in segments
.tran 1n 4.5u
.include $ROOT/benches/adc_cal_run.inc
.end
