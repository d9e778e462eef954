* adc_power: supply power while converting a full-scale sine at 10 MS/s after calibration
.param tper=100n xfirst=0 xstep=0 xamp=0.39 fin=0.98e6 nstart=30 rst_cycles=3.2 tshift=0
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/adc_fixture.inc
.save i(Vdd) v(vdd) v(cal_done)
.tran 1n 5.4u
.control
set num_threads=1
run
* power window: 20 cycles from the first strobe
* tper and nstart (30) repeat the .param line: change them together
let tper = 100e-9
let t_a = tper/2 + (2 + 30)*tper
let t_b = t_a + 20*tper
meas tran tdone WHEN v(cal_done)=0.5 RISE=1
if tdone > t_a
  echo "adc_power: calibration not done when the power window opens"
  quit 1
end
meas tran iavg AVG i(Vdd) FROM=$&t_a TO=$&t_b
meas tran vavg AVG v(vdd) FROM=$&t_a TO=$&t_b
let power_mw = -iavg*vavg*1e3
if power_mw <= 0
  echo "adc_power: no supply current measured"
  quit 1
end
echo "power_mw = $&power_mw"
.endc
.end
