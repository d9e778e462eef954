* adc_startup: vdd and iref up from 0 in 10 ns, rst_n released twait later, then calibration
.param tper=100n xfirst=0 xstep=0 xamp=0 fin=1 nstart=30 tshift=0 tsup=10n twait=20u
.param rst_cycles={(tsup + twait)/tper}
.csparam c_vdd={vdd}
.csparam c_tsup={tsup}
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/adc_fixture.inc
* the fixture's supply and reference ramped from 0, so the transient starts from everything off
.control
alter @vdd[pwl] = [ 0 0 $&c_tsup $&c_vdd ]
alter @vbg[pwl] = [ 0 0 $&c_tsup 1.2 ]
.endc
* the transient stops where cal_done rises
.tran 1n {tsup + twait + 3.2u}
.include $ROOT/benches/adc_startup_run.inc
.end
