Fritfold comp_offset: sign comparator at 1.1 V and calibration detector at the pre-fold mode, slow ramps
* Each comparator is driven differentially through 50 ohm a leg from a ramp that moves by one step a
* clock cycle, so strobe k sees x0 + k*step. The input at which q first reads 1 (read on clk's falling
* edge, as the engine does) is the offset, interpolated halfway between the last 0 and the first 1.
* A ramp whose first decision is not 0, or that never flips, or whose last decision is not 1, voids
* the run (no bound is printed in place of a figure).
* A second, short run on the same sign comparator (same mismatch draw) puts 1 mV overdrive about its
* measured offset for the decision time. A third comparator, fed through 50 ohm plus a 3.3 kohm
* res_high_po a leg (a stage's output impedance), gives the kickback 5 ns after its strobe.
* Detector common mode 0.5 V: the middle of the pre-fold swing (0.1 to 0.9 V) where the pre-fold pair
* crosses at a fold point, and the top of its 0.4 to 0.5 V mid level, where the PMOS pair has least
* gate drive, so the least favourable point of that mid level.

.param tper=100n          $ 10 MS/s
.param tclk0=50n          $ first rising edge of the clock source starts here (1 ns edges)
.param ncyc=100           $ ramp length in cycles: -10 to +10 mV
.param cms=1.1            $ sign comparator common mode
.param cmd=0.5            $ detector common mode
.param sx0=-10m sstep=0.2m   $ sign ramp: first strobe sees -10 mV, +0.2 mV a cycle (5 sigma reach)
.param dx0=-10m dstep=0.2m   $ detector ramp: the same
.param tstop={tclk0 + ncyc*tper}
.param tmid={tclk0 + 0.5n}   $ 50% point of the first source edge: x(tmid + k*tper) = x0 + k*step
* the same numbers as vectors for the control section
.csparam c_vdd={vdd}
.csparam c_tper={tper}
.csparam c_tmid={tmid}
.csparam c_ncyc={ncyc}
.csparam c_tstop={tstop}
.csparam c_sx0={sx0}
.csparam c_sstep={sstep}
.csparam c_dx0={dx0}
.csparam c_dstep={dstep}

* supplies: the sign comparator has its own, for its average current
Vdd   vdd  0 {vdd}
Vdds  vdds 0 {vdd}
Vss   vss  0 0

* clock: a source with 1 ns edges into a kit buffer, as the strobe line's tap buffers drive it
Vck  ck0 0 PULSE(0 {vdd} {tclk0} 1n 1n {tper/2 - 1n} {tper})
Xbck ck0 vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* sign comparator: differential ramp about 1.1 V through 50 ohm a leg
Vsp  sp0 0 PWL(0 {cms + 0.5*(sx0 - sstep*tmid/tper)} {tstop} {cms + 0.5*(sx0 + sstep*(tstop - tmid)/tper)})
Vsn  sn0 0 PWL(0 {cms - 0.5*(sx0 - sstep*tmid/tper)} {tstop} {cms - 0.5*(sx0 + sstep*(tstop - tmid)/tper)})
Rsp  sp0 sinp 50
Rsn  sn0 sinn 50
Xs   sinp sinn clk sq sqb vdds vss comparator
* each output drives one kit cell input, as in the core
Xsl1 sq  vss vss vdd vdd sql  sky130_fd_sc_hd__inv_1
Xsl2 sqb vss vss vdd vdd sqbl sky130_fd_sc_hd__inv_1

* detector: differential ramp about the pre-fold mode through 50 ohm a leg
Vdp  dp0 0 PWL(0 {cmd + 0.5*(dx0 - dstep*tmid/tper)} {tstop} {cmd + 0.5*(dx0 + dstep*(tstop - tmid)/tper)})
Vdn  dn0 0 PWL(0 {cmd - 0.5*(dx0 - dstep*tmid/tper)} {tstop} {cmd - 0.5*(dx0 + dstep*(tstop - tmid)/tper)})
Rdp  dp0 dinp 50
Rdn  dn0 dinn 50
Xd   dinp dinn clk dq dqb vdd vss detector
Xdl1 dq  vss vss vdd vdd dql  sky130_fd_sc_hd__inv_1
Xdl2 dqb vss vss vdd vdd dqbl sky130_fd_sc_hd__inv_1

* kickback: a comparator fed as a bit comparator is, through 50 ohm and a stage's output
* resistance (res_high_po W=1 L=10, about 3.3 kohm), at 1.1 V and 2 mV differential
Vkp  kp0 0 {cms + 1m}
Vkn  kn0 0 {cms - 1m}
Rkp  kp0 kp1 50
Rkn  kn0 kn1 50
XRkp kp1 kinp vss sky130_fd_pr__res_high_po W=1 L=10
XRkn kn1 kinn vss sky130_fd_pr__res_high_po W=1 L=10
Xk   kinp kinn clk kq kqb vdd vss comparator
Xkl1 kq  vss vss vdd vdd kql  sky130_fd_sc_hd__inv_1
Xkl2 kqb vss vss vdd vdd kqbl sky130_fd_sc_hd__inv_1

* The decision rests on sub-millivolt differences against 1.8 V swings: the default reltol (1e-3)
* let the integration error pick the winner (a zero-mismatch detector read -8.6 mV); 1e-4 and 1e-5
* gave the same figures to the ramp step on a mismatch sample.
.option reltol=1e-4

.control
set num_threads=1
let vh = c_vdd/2
let tper = c_tper
let tmid = c_tmid
let ncyc = c_ncyc
let tstop = c_tstop
save clk sq sqb dq dqb kinp kinn i(Vdds)
tran 1n $&tstop

* --- decisions are read on clk's falling edge: first read 50 ns after the first strobe
let tread0 = tmid + 50n
let tlast = tmid + (ncyc - 1)*tper + 50n
let bad = 0

* Each decision is read at its cycle's falling clock edge (as the engine reads it), cycle by cycle:
* q may glitch high while the latch resolves, so its first rising edge is not the first 1.
* sign comparator
let k = 0
let ks = -1
let s_first = -999
let s_last = -999
meas tran s_first FIND v(sq) AT=$&tread0
meas tran s_last FIND v(sq) AT=$&tlast
if s_first < -900 or s_last < -900
  echo "ERROR: a sign comparator measure failed"
  let bad = 1
end
while k < ncyc
  let tr = tread0 + k*tper
  let qk = -999
  meas tran qk FIND v(sq) AT=$&tr
  if qk < -900
    echo "ERROR: a sign comparator read failed"
    let bad = 1
  end
  if qk > vh and ks < 0
    let ks = k
  end
  let k = k + 1
end
if s_first > vh
  echo "ERROR: sign comparator read 1 at the first step: the ramp starts above its threshold"
  let bad = 1
end
if s_last < vh or ks < 0
  echo "ERROR: sign comparator still reads 0 at the last step: the ramp never crossed its threshold"
  let bad = 1
end
let sign_offset_mv = 1000*(c_sx0 + (ks - 0.5)*c_sstep)

* detector
let k = 0
let kd = -1
let d_first = -999
let d_last = -999
meas tran d_first FIND v(dq) AT=$&tread0
meas tran d_last FIND v(dq) AT=$&tlast
if d_first < -900 or d_last < -900
  echo "ERROR: a detector measure failed"
  let bad = 1
end
while k < ncyc
  let tr = tread0 + k*tper
  let qk = -999
  meas tran qk FIND v(dq) AT=$&tr
  if qk < -900
    echo "ERROR: a detector read failed"
    let bad = 1
  end
  if qk > vh and kd < 0
    let kd = k
  end
  let k = k + 1
end
if d_first > vh
  echo "ERROR: detector read 1 at the first step: the ramp starts above its threshold"
  let bad = 1
end
if d_last < vh or kd < 0
  echo "ERROR: detector still reads 0 at the last step: the ramp never crossed its threshold"
  let bad = 1
end
let detector_offset_mv = 1000*(c_dx0 + (kd - 0.5)*c_dstep)

* sign comparator's average supply current over whole cycles of the ramp
let s_iavg = 999
let t_a = tmid + 10*tper
let t_b = tmid + 90*tper
meas tran s_iavg AVG i(Vdds) FROM=$&t_a TO=$&t_b
if s_iavg > 900
  echo "ERROR: sign comparator supply current measure failed"
  let bad = 1
end
let sign_supply_ua = -1e6*s_iavg

* kickback: the input legs 5 ns after the 11th strobe against 1 ns before it
let t_k0 = tmid + 10*tper - 1n
let t_k5 = tmid + 10*tper + 5n
let kp_a = -999
let kp_b = -999
let kn_a = -999
let kn_b = -999
meas tran kp_a FIND v(kinp) AT=$&t_k0
meas tran kp_b FIND v(kinp) AT=$&t_k5
meas tran kn_a FIND v(kinn) AT=$&t_k0
meas tran kn_b FIND v(kinn) AT=$&t_k5
if kp_a < -900 or kp_b < -900 or kn_a < -900 or kn_b < -900
  echo "ERROR: a kickback measure failed"
  let bad = 1
end
let sign_kickback_mv = 1000*max(abs(kp_b - kp_a), abs(kn_b - kn_a))

if bad > 0
  echo "ERROR: comp_offset run void"
  quit 1
end
echo "sign_offset_mv = $&sign_offset_mv"
echo "detector_offset_mv = $&detector_offset_mv"
echo "sign_supply_ua = $&sign_supply_ua"
echo "sign_kickback_mv = $&sign_kickback_mv"

* --- decision time: the same sign comparator clocked as in the converter, two strobes at
* offset - 5 and - 3 mV first (the comparator is never idle in the converter: the first decision
* after start-up has its tail node still creeping up from the operating point and another offset,
* doc/comparator.md), then strobe 2 at offset - 1 mV and strobe 3 at offset + 1 mV, timed
let newx0 = sign_offset_mv/1000 - 5m
alterparam sx0 = $&newx0
alterparam sstep = 2m
alterparam ncyc = 5
reset
tran 0.01n 550n
let tck1 = -999
let tq1 = -999
let q0 = -999
let t0r = tmid + 2*tper + 50n
let t1s = tmid + 3*tper - 10n
meas tran q0 FIND v(sq) AT=$&t0r
meas tran tck1 WHEN v(clk)=$&vh RISE=4
let t1r = tmid + 3*tper + 50n
let q1 = -999
meas tran q1 FIND v(sq) AT=$&t1r
meas tran tq1 WHEN v(sq)=$&vh RISE=LAST FROM=$&t1s TO=$&t1r
if q0 < -900 or q1 < -900 or tck1 < -900 or tq1 < -900
  echo "ERROR: a decision-time measure failed"
  quit 1
end
if q0 > vh or q1 < vh
  echo "ERROR: at 1 mV below (above) its offset the sign comparator read 1 (0)"
  quit 1
end
let sign_decision_ns = 1e9*(tq1 - tck1)
echo "sign_decision_ns = $&sign_decision_ns"
.endc
.end
