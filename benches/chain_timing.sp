* chain_timing: stage delays down the loaded chain and the strobe taps' delays
.include $ROOT/spice/adc_core.spice
Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vdd iref Visense 1
Vclk clkg 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clkg clk 50
* a 1 mV step at +212 mV keeps every stage on one arm: the folds lie on multiples of 25 mV at x
Vx xi 0 PWL(0 0.212 105n 0.212 106n 0.213)
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p
Vhi hi 0 {vdd}
xadc inp inn iref clk g1 g2 g3 g4 g5 g6 det
+ 0 0 0 hi 0 0 0 hi 0 0 0 hi
+ 0 0 0 0 0 0 vdd 0 adc_core
.save v(vdd) v(inp) v(inn) v(xadc.o1) v(xadc.f1) v(xadc.o2) v(xadc.f2) v(xadc.o3) v(xadc.f3)
+ v(xadc.o4) v(xadc.f4) v(xadc.o5) v(xadc.f5) v(xadc.s1) v(xadc.s2) v(xadc.s3) v(xadc.s4)
+ v(xadc.s5) v(xadc.s6)
.tran 0.02n 200n
.control
set num_threads=1
run
let vh = v(vdd)[0]/2
* taps after clk's rising edge at 150 ns
meas tran ts1 WHEN v(xadc.s1)=$&vh RISE=1 FROM=140n
meas tran ts2 WHEN v(xadc.s2)=$&vh RISE=1 FROM=140n
meas tran ts3 WHEN v(xadc.s3)=$&vh RISE=1 FROM=140n
meas tran ts4 WHEN v(xadc.s4)=$&vh RISE=1 FROM=140n
meas tran ts5 WHEN v(xadc.s5)=$&vh RISE=1 FROM=140n
meas tran ts6 WHEN v(xadc.s6)=$&vh RISE=1 FROM=140n
let tap_ns_2 = (ts2 - ts1)*1e9
let tap_ns_3 = (ts3 - ts1)*1e9
let tap_ns_4 = (ts4 - ts1)*1e9
let tap_ns_5 = (ts5 - ts1)*1e9
let tap_ns_6 = (ts6 - ts1)*1e9
echo "tap_ns_2 = $&tap_ns_2"
set tap2 = "$&tap_ns_2"
echo "tap_ns_3 = $&tap_ns_3"
set tap3 = "$&tap_ns_3"
echo "tap_ns_4 = $&tap_ns_4"
set tap4 = "$&tap_ns_4"
echo "tap_ns_5 = $&tap_ns_5"
set tap5 = "$&tap_ns_5"
echo "tap_ns_6 = $&tap_ns_6"
set tap6 = "$&tap_ns_6"
* stage delays: the same step with the clock held low to keep every kick out of the measurement
* (the taps are kept in shell variables because the new run makes a new current plot)
alter @Vclk[pulse] = [ 0 0 50n 0.5n 0.5n 49.5n 100n ]
run
let vh = v(vdd)[0]/2
let d0 = v(inp) - v(inn)
let d1 = v(xadc.o1) - v(xadc.f1)
let d2 = v(xadc.o2) - v(xadc.f2)
let d3 = v(xadc.o3) - v(xadc.f3)
let d4 = v(xadc.o4) - v(xadc.f4)
let d5 = v(xadc.o5) - v(xadc.f5)
* the 50% point of each node's move, from its value before the step and after it settles
foreach n 0 1 2 3 4 5
  meas tran a$n FIND d$n AT=104n
  meas tran b$n FIND d$n AT=195n
  let mid$n = (a$n + b$n)/2
end
meas tran t0 WHEN d0=$&mid0 CROSS=1 FROM=105n
meas tran t1 WHEN d1=$&mid1 CROSS=1 FROM=105n
meas tran t2 WHEN d2=$&mid2 CROSS=1 FROM=105n
meas tran t3 WHEN d3=$&mid3 CROSS=1 FROM=105n
meas tran t4 WHEN d4=$&mid4 CROSS=1 FROM=105n
meas tran t5 WHEN d5=$&mid5 CROSS=1 FROM=105n
let stage_delay_ns_1 = (t1 - t0)*1e9
let stage_delay_ns_2 = (t2 - t1)*1e9
let stage_delay_ns_3 = (t3 - t2)*1e9
let stage_delay_ns_4 = (t4 - t3)*1e9
let stage_delay_ns_5 = (t5 - t4)*1e9
echo "stage_delay_ns_1 = $&stage_delay_ns_1"
echo "stage_delay_ns_2 = $&stage_delay_ns_2"
echo "stage_delay_ns_3 = $&stage_delay_ns_3"
echo "stage_delay_ns_4 = $&stage_delay_ns_4"
echo "stage_delay_ns_5 = $&stage_delay_ns_5"
let sk2 = abs($tap2 - stage_delay_ns_1)
let sk3 = abs($tap3 - stage_delay_ns_1 - stage_delay_ns_2)
let sk4 = abs($tap4 - stage_delay_ns_1 - stage_delay_ns_2 - stage_delay_ns_3)
let sk5 = abs($tap5 - stage_delay_ns_1 - stage_delay_ns_2 - stage_delay_ns_3 - stage_delay_ns_4)
let sk6 = abs($tap6 - stage_delay_ns_1 - stage_delay_ns_2 - stage_delay_ns_3 - stage_delay_ns_4 - stage_delay_ns_5)
compose skv values $&sk2 $&sk3 $&sk4 $&sk5 $&sk6
let skew_max_ns = vecmax(skv)
echo "skew_max_ns = $&skew_max_ns"
.endc
.end
