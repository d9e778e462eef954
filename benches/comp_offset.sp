Fritfold comp_offset: comparators over the stage outputs' common modes, the detector alone at stage 1's pre-fold level

.param tper=100n          $ 10 MS/s
.param tclk0=50n          $ first rising edge of the clock source starts here (1 ns edges)
.param ncyc=14            $ coarse ramp: -13 to +13 mV
.param cm_sign=1.1 cm_low=0.68 cm_mid=0.98 cm_high=1.28
.param x0_sign=-13m x0_low=-13m x0_mid=-13m x0_high=-13m x0_det=-13m
.param step_sign=2m step_low=2m step_mid=2m step_high=2m step_det=2m
.param tstop={tclk0 + ncyc*tper}
.param tmid={tclk0 + 0.5n}   $ 50% point of the first source edge: x(tmid + k*tper) = x0 + k*step
* the same numbers as vectors for the control section
.csparam c_vdd={vdd}
.csparam c_tper={tper}
.csparam c_tmid={tmid}
.csparam c_ncyc={ncyc}
.csparam c_tstop={tstop}
.csparam c_cm_low={cm_low}
.csparam c_cm_mid={cm_mid}
.csparam c_cm_high={cm_high}
.csparam c_cm_det={cm_det}
.csparam c_x0_sign={x0_sign}
.csparam c_x0_low={x0_low}
.csparam c_x0_mid={x0_mid}
.csparam c_x0_high={x0_high}
.csparam c_x0_det={x0_det}
.csparam c_step_sign={step_sign}
.csparam c_step_low={step_low}
.csparam c_step_mid={step_mid}
.csparam c_step_high={step_high}
.csparam c_step_det={step_det}

* supplies: the sign comparator has its own, for its average current
Vdd   vdd  0 {vdd}
Vdds  vdds 0 {vdd}
Vss   vss  0 0

* the comparators' tail bias: iref as the converter benches make it, into the bias tree
Vbg   vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vdd iref Visense 1
xbias iref vbn vbnc vbp vbpc vdd vss bias_tree

* clock: a source with 1 ns edges into a kit buffer, as the strobe line's tap buffers drive it
Vck  ck0 0 PULSE(0 {vdd} {tclk0} 1n 1n {tper/2 - 1n} {tper})
Xbck ck0 vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* sign comparator: differential ramp about 1.1 V through 50 ohm a leg
Vsp  xp_sign 0 PWL(0 {cm_sign + 0.5*(x0_sign - step_sign*tmid/tper)} {tstop} {cm_sign + 0.5*(x0_sign + step_sign*(tstop - tmid)/tper)})
Vsn  xn_sign 0 PWL(0 {cm_sign - 0.5*(x0_sign - step_sign*tmid/tper)} {tstop} {cm_sign - 0.5*(x0_sign + step_sign*(tstop - tmid)/tper)})
Rsp  xp_sign sinp 50
Rsn  xn_sign sinn 50
Xs   sinp sinn clk vbn q_sign qb_sign vdds vss comparator
* each output drives one kit cell input, as in the core
Xsl1 q_sign  vss vss vdd vdd sql  sky130_fd_sc_hd__inv_1
Xsl2 qb_sign vss vss vdd vdd sqbl sky130_fd_sc_hd__inv_1

* bit comparators at the low, middle and high common mode, driven alike
Vlp  xp_low 0 PWL(0 {cm_low + 0.5*(x0_low - step_low*tmid/tper)} {tstop} {cm_low + 0.5*(x0_low + step_low*(tstop - tmid)/tper)})
Vln  xn_low 0 PWL(0 {cm_low - 0.5*(x0_low - step_low*tmid/tper)} {tstop} {cm_low - 0.5*(x0_low + step_low*(tstop - tmid)/tper)})
Rlp  xp_low linp 50
Rln  xn_low linn 50
Xl   linp linn clk vbn q_low qb_low vdd vss comparator
Xll1 q_low  vss vss vdd vdd lql  sky130_fd_sc_hd__inv_1
Xll2 qb_low vss vss vdd vdd lqbl sky130_fd_sc_hd__inv_1

Vmp  xp_mid 0 PWL(0 {cm_mid + 0.5*(x0_mid - step_mid*tmid/tper)} {tstop} {cm_mid + 0.5*(x0_mid + step_mid*(tstop - tmid)/tper)})
Vmn  xn_mid 0 PWL(0 {cm_mid - 0.5*(x0_mid - step_mid*tmid/tper)} {tstop} {cm_mid - 0.5*(x0_mid + step_mid*(tstop - tmid)/tper)})
Rmp  xp_mid minp 50
Rmn  xn_mid minn 50
Xm   minp minn clk vbn q_mid qb_mid vdd vss comparator
Xml1 q_mid  vss vss vdd vdd mql  sky130_fd_sc_hd__inv_1
Xml2 qb_mid vss vss vdd vdd mqbl sky130_fd_sc_hd__inv_1

Vhp  xp_high 0 PWL(0 {cm_high + 0.5*(x0_high - step_high*tmid/tper)} {tstop} {cm_high + 0.5*(x0_high + step_high*(tstop - tmid)/tper)})
Vhn  xn_high 0 PWL(0 {cm_high - 0.5*(x0_high - step_high*tmid/tper)} {tstop} {cm_high - 0.5*(x0_high + step_high*(tstop - tmid)/tper)})
Rhp  xp_high hinp 50
Rhn  xn_high hinn 50
Xh   hinp hinn clk vbn q_high qb_high vdd vss comparator
Xhl1 q_high  vss vss vdd vdd hql  sky130_fd_sc_hd__inv_1
Xhl2 qb_high vss vss vdd vdd hqbl sky130_fd_sc_hd__inv_1

* detector alone: differential ramp about stage 1's pre-fold mean (cm_det) through 50 ohm a leg,
* without the calibration switch and stage 1 of benches/detector_offset.sp
Vdp  xp_det 0 PWL(0 {cm_det + 0.5*(x0_det - step_det*tmid/tper)} {tstop} {cm_det + 0.5*(x0_det + step_det*(tstop - tmid)/tper)})
Vdn  xn_det 0 PWL(0 {cm_det - 0.5*(x0_det - step_det*tmid/tper)} {tstop} {cm_det - 0.5*(x0_det + step_det*(tstop - tmid)/tper)})
Rdp  xp_det dinp 50
Rdn  xn_det dinn 50
Xd   dinp dinn clk q_det qb_det vdd vss detector
Xdl1 q_det  vss vss vdd vdd dql  sky130_fd_sc_hd__inv_1
Xdl2 qb_det vss vss vdd vdd dqbl sky130_fd_sc_hd__inv_1

* kickback: a comparator fed as a bit comparator is, through 50 ohm and a stage's output
* resistance (res_high_po W=1 L=10, about 3.3 kohm), at 1.1 V and 2 mV differential
Vkp  kp0 0 {cm_sign + 1m}
Vkn  kn0 0 {cm_sign - 1m}
Rkp  kp0 kp1 50
Rkn  kn0 kn1 50
XRkp kp1 kinp vss sky130_fd_pr__res_high_po W=1 L=10
XRkn kn1 kinn vss sky130_fd_pr__res_high_po W=1 L=10
Xk   kinp kinn clk vbn kq kqb vdd vss comparator
Xkl1 kq  vss vss vdd vdd kql  sky130_fd_sc_hd__inv_1
Xkl2 kqb vss vss vdd vdd kqbl sky130_fd_sc_hd__inv_1

* reltol 1e-4 because the decision rests on sub-millivolt differences against 1.8 V swings: at the
* default 1e-3 a zero-mismatch detector read -8.6 mV, and 1e-5 gave the same figures as 1e-4
.option reltol=1e-4

.control
set num_threads=1
let vh = c_vdd/2
let tper = c_tper
let tmid = c_tmid
set bad = 0
set void_comparators = ""
foreach c sign low mid high det
  let void_$c = 0
end
save clk q_sign q_low q_mid q_high q_det kinp kinn i(Vdds)
+ xp_sign xn_sign xp_low xn_low xp_mid xn_mid xp_high xn_high xp_det xn_det

* pass 0 the coarse ramp, pass 1 the fine one; the fine window reaches further down and its
* first three reads do not count: the first reads after a transient's start, and the coarse
* ramp's larger overdrive, put a comparator's first 1 late (0.68 V, tt and ff, 2 of 30)
let pass = 0
while pass < 2
  if pass gt 0
    alterparam ncyc = 26
    reset
  end
  let ncyc = 14 + 12*pass
  let kfirst = 3*pass
  let tstop = tmid + ncyc*tper
  tran 1n $&tstop 0 5n
  let tread0 = tmid + 50n
  let tfirst = tread0 + kfirst*tper
  let tlast = tmid + (ncyc - 1)*tper + 50n

  if pass eq 0
* sign comparator's average supply current over whole cycles of the coarse ramp
    let s_iavg = 999
    let t_a = tmid + 2*tper
    let t_b = tmid + 12*tper
    meas tran s_iavg AVG i(Vdds) FROM=$&t_a TO=$&t_b
    if s_iavg > 900
      echo "ERROR: sign comparator supply current measure failed"
      set bad = 1
    end
    let sign_supply_ua = -1e6*s_iavg
    echo "sign_supply_ua = $&sign_supply_ua"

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
      set bad = 1
    end
    let sign_kickback_mv = 1000*max(abs(kp_b - kp_a), abs(kn_b - kn_a))
    echo "sign_kickback_mv = $&sign_kickback_mv"
  end

* read each decision at its cycle's falling edge, as the engine does: q may glitch high while the
* latch resolves, so its first rising edge is not the first 1
  foreach c sign low mid high det
    if void_$c eq 0
      let k = kfirst
      let kq = -1
      let q_first = -999
      let q_last = -999
      meas tran q_first FIND v(q_$c) AT=$&tfirst
      meas tran q_last FIND v(q_$c) AT=$&tlast
      if q_first < -900 or q_last < -900
        echo "ERROR: a measure of comparator $c failed"
        set bad = 1
      end
      while k < ncyc
        let tr = tread0 + k*tper
        let qk = -999
        meas tran qk FIND v(q_$c) AT=$&tr
        if qk < -900
          echo "ERROR: a read of comparator $c failed"
          set bad = 1
        end
        if qk > vh and kq < 0
          let kq = k
        end
        let k = k + 1
      end
      if q_first > vh
        echo "VOID: comparator $c read 1 at the first step: the ramp starts above its threshold"
        let void_$c = 1
      end
      if q_last < vh or kq < 0
        echo "VOID: comparator $c still reads 0 at the last step: the ramp never crossed its threshold"
        let void_$c = 1
      end
    end
    if void_$c eq 0
* the input at the strobes before and after the first 1, from the ramp's own source
      let ta = tmid + (kq - 1)*tper
      let tb = tmid + kq*tper
      let pa = -999
      let na = -999
      let pb = -999
      let nb = -999
      meas tran pa FIND v(xp_$c) AT=$&ta
      meas tran na FIND v(xn_$c) AT=$&ta
      meas tran pb FIND v(xp_$c) AT=$&tb
      meas tran nb FIND v(xn_$c) AT=$&tb
      if pa < -900 or na < -900 or pb < -900 or nb < -900
        echo "ERROR: the ramp of comparator $c was not read"
        set bad = 1
      end
      let offset_mv = 500*(pa - na + pb - nb)
      set off_$c = "$&offset_mv"
      if pass eq 0
        let newx0 = offset_mv/1000 - 3.2m
        alterparam x0_$c = $&newx0
        alterparam step_$c = 0.2m
      else
        let newx0 = offset_mv/1000 - 5m
        alterparam x0_$c = $&newx0
        alterparam step_$c = 2m
      end
    end
  end
  let pass = pass + 1
end

foreach c sign low mid high det
  if void_$c gt 0
    set void_comparators = "$void_comparators $c"
  end
end
if $bad gt 0
  echo "ERROR: comp_offset run void"
  quit 1
end
echo "low_cm_v = $&c_cm_low"
echo "mid_cm_v = $&c_cm_mid"
echo "high_cm_v = $&c_cm_high"
echo "void_comparators:$void_comparators"
if void_sign eq 0
  echo "sign_offset_mv = $off_sign"
end
if void_det eq 0
  echo "detector_alone_offset_mv = $off_det"
end
if void_low eq 0
  echo "low_offset_mv = $off_low"
end
if void_mid eq 0
  echo "mid_offset_mv = $off_mid"
end
if void_high eq 0
  echo "high_offset_mv = $off_high"
end

* decision times: strobes at offset - 5, - 3, - 1 and + 1 mV, the last one timed
* the first two keep the comparator busy as in the converter: a first decision after start-up has
* its tail node still creeping up from the operating point, with another offset
alterparam ncyc = 5
reset
tran 0.05n 550n 0 0.2n
let tck1 = -999
meas tran tck1 WHEN v(clk)=$&vh RISE=4
let t0r = tmid + 2*tper + 50n
let t1s = tmid + 3*tper - 10n
let t1r = tmid + 3*tper + 50n
foreach c sign low mid high det
  let q0 = -999
  let q1 = -999
  let tq1 = -999
  set late_$c = 1
  set dec_$c = 0
  if void_$c eq 0
    meas tran q0 FIND v(q_$c) AT=$&t0r
    meas tran q1 FIND v(q_$c) AT=$&t1r
    if q0 < -900 or q1 < -900 or tck1 < -900
      echo "ERROR: a decision-time measure of comparator $c failed"
      set bad = 1
    end
    if q0 > vh
      echo "ERROR: at 1 mV below its offset comparator $c read 1"
      set bad = 1
    end
  end
  if void_$c eq 0 and q1 > vh
    meas tran tq1 WHEN v(q_$c)=$&vh RISE=LAST FROM=$&t1s TO=$&t1r
    if tq1 < -900
      echo "ERROR: the decision of comparator $c was not timed"
      set bad = 1
    end
    let decision_ns = 1e9*(tq1 - tck1)
    set late_$c = 0
    set dec_$c = "$&decision_ns"
  end
end
if $bad gt 0
  echo "ERROR: comp_offset decision times void"
  quit 1
end
* a comparator still at 0 when the engine would read it, half a period after the strobe at 1 mV
* above its offset, is late: its flag is printed, and no time
if void_sign eq 0
  echo "sign_late_1mv = $late_sign"
  if $late_sign eq 0
    echo "sign_decision_ns = $dec_sign"
  end
end
if void_det eq 0
  echo "detector_alone_late_1mv = $late_det"
  if $late_det eq 0
    echo "detector_alone_decision_ns = $dec_det"
  end
end
if void_low eq 0
  echo "low_late_1mv = $late_low"
  if $late_low eq 0
    echo "low_decision_ns = $dec_low"
  end
end
if void_mid eq 0
  echo "mid_late_1mv = $late_mid"
  if $late_mid eq 0
    echo "mid_decision_ns = $dec_mid"
  end
end
if void_high eq 0
  echo "high_late_1mv = $late_high"
  if $late_high eq 0
    echo "high_decision_ns = $dec_high"
  end
end
.endc
.end
