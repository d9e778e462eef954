Fritfold tap_delay: the strobe line alone, each tap loaded by its comparator's clock input

.param tper=100n
.param tclk0=20n
.param cm=0.9
.csparam c_vdd={vdd}
.csparam c_tper={tper}

Vdd vdd 0 {vdd}
Vss vss 0 0

* iref as the converter benches make it
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vdd iref Visense 1
xbias iref vbn vbnc vbp vbpc vdd vss bias_tree

Vck ck0 0 PULSE(0 {vdd} {tclk0} 1n 1n {tper/2 - 1n} {tper})
Xbck ck0 vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xdut clk vbn vbp vbpc s1 s2 s3 s4 s5 s6 sdet vdd vss strobe_delay

* loads: the comparators' clock inputs, inputs parked at a mid common mode, plus wire
Vcp cp 0 {cm + 1m}
Vcn cn 0 {cm - 1m}
Vdp dp 0 0.501
Vdn dn 0 0.499
Xc1 cp cn s1 vbn q1 qb1 vdd vss comparator
Xc2 cp cn s2 vbn q2 qb2 vdd vss comparator
Xc3 cp cn s3 vbn q3 qb3 vdd vss comparator
Xc4 cp cn s4 vbn q4 qb4 vdd vss comparator
Xc5 cp cn s5 vbn q5 qb5 vdd vss comparator
Xc6 cp cn s6 vbn q6 qb6 vdd vss comparator
Xdd dp dn sdet dq dqb vdd vss detector
Cw1 s1 0 5f
Cw2 s2 0 5f
Cw3 s3 0 5f
Cw4 s4 0 5f
Cw5 s5 0 5f
Cw6 s6 0 5f
Cwd sdet 0 5f

.option reltol=1e-4
.control
set num_threads=1
save ck0 s1 s2 s3 s4 s5 s6 sdet vbn vbp
let vh = c_vdd/2
let tper = c_tper
tran 0.01n 400n
* third rising edge of the source; every tap edge searched after it
let t_from = 20n + 2*tper
let t_ck = -999
meas tran t_ck WHEN v(ck0)=$&vh RISE=1 FROM=$&t_from
if t_ck < -900
  echo "ERROR: clock source edge not found"
  quit 1
end
let tr = vector(6)
let tf = vector(6)
let i = 1
let bad = 0
while i <= 6
  let tx = -999
  let ty = -999
  meas tran tx WHEN v(s$&i)=$&vh RISE=1 FROM=$&t_ck
  let t_ri = tx
  meas tran ty WHEN v(s$&i)=$&vh FALL=1 FROM=$&t_ri
  if tx < -900 or ty < -900
    echo "ERROR: tap edge not found"
    let bad = 1
  end
  let tr[i-1] = tx
  let tf[i-1] = ty
  let i = i + 1
end
let td = -999
meas tran td WHEN v(sdet)=$&vh RISE=1 FROM=$&t_ck
if td < -900 or bad > 0
  echo "ERROR: tap_delay run void"
  quit 1
end
let sp = vector(5)
let j = 0
while j < 5
  let sp[j] = tr[j+1] - tr[j]
  let j = j + 1
end
let tap_spacing_ns_min = 1e9*vecmin(sp)
let tap_spacing_ns_max = 1e9*vecmax(sp)
let s1_delay_ns = 1e9*(tr[0] - t_ck)
let sdet_skew_ns = 1e9*(td - tr[0])
let s6_delay_ns = 1e9*(tr[5] - tr[0])
let s6_high_ns_10m = 1e9*(tf[5] - tr[5])
let s1_high_ns_10m = 1e9*(tf[0] - tr[0])
print sp
echo "tap_spacing_ns_min = $&tap_spacing_ns_min"
echo "tap_spacing_ns_max = $&tap_spacing_ns_max"
echo "s1_delay_ns = $&s1_delay_ns"
echo "sdet_skew_ns = $&sdet_skew_ns"
echo "s6_after_s1_ns = $&s6_delay_ns"
echo "s1_high_ns_10m = $&s1_high_ns_10m"
echo "s6_high_ns_10m = $&s6_high_ns_10m"
let vbn_v = vbn[length(vbn)-1]
let vbp_v = vbp[length(vbp)-1]
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"

* 20 MS/s: the same line, period 50 ns
alterparam tper=50n
reset
tran 0.01n 250n
let t_from = 20n + 2*50n
let t_ck = -999
let tx = -999
let ty = -999
meas tran t_ck WHEN v(ck0)=$&vh RISE=1 FROM=$&t_from
let t6 = -999
meas tran tx WHEN v(s6)=$&vh RISE=1 FROM=$&t_ck
let t_r6 = tx
meas tran ty WHEN v(s6)=$&vh FALL=1 FROM=$&t_r6
if t_ck < -900 or tx < -900 or ty < -900
  echo "ERROR: 20 MS/s edges not found"
  quit 1
end
let s6_high_ns_20m = 1e9*(ty - tx)
echo "s6_high_ns_20m = $&s6_high_ns_20m"
.endc
.end
